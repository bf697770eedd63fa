# ldo_bias: RDY supply threshold drift over corners

## 1. Failure

With the detector resistor R2 drawn in rhigh, the VIN at which RDY rose during the 10 µs ramp was spread far wider than the window allowed. The ramp results are given below for both trial sizes of R2.

| R2 (rhigh, w = 0.5 µm) | ss −20 °C | tt 27 °C | ff 85 °C |
|---|---|---|---|
| l = 265 µm, stack 0.5 µA | 1.39 V | 1.27 V | 1.12 V |
| l = 240 µm, stack 1 µA | 1.67 V | 1.51 V | 1.31 V |

## 2. Cause

The threshold is the V_sg of MP6 plus the drop across R2 at the trip current. The drop was meant to be PTAT, because the trip current is a copy of the core current, which is ΔV/R1 with R1 in rppd. A DC sweep at the trip point showed the drop rising towards the cold and slow corner (0.62 V at ss −20 °C, 0.57 V at tt, 0.49 V at ff 85 °C) while ΔV fell (61.5, 72.6 and 87.3 mV). rhigh does not track rppd over temperature and process, so R2/R1 moved by about 27 % and the drop added to the V_sg drift instead of cancelling it.

## 3. Fix

R2 is drawn in rppd (w = 0.5 µm, l = 1300 µm), so that R2/R1 is fixed and the drop is PTAT. The DC threshold is then 1.27 V at ss −20 °C, 1.27 V at tt and 1.29 V at ff 85 °C. The resistor is long, but it is a single meander of about 650 µm² of rppd.
