# psr: 2.5 MHz rejection lost on the extracted core

## 1. Failure

With ldo_core simulated from its extracted layout, the whole `signoff run` of 2026-12-23 (04:57 UTC) gave psr_2m5 of -3.2 to -8.7 dB against about -14 to -21 dB on the schematic, and the function row failed at slow_cold with 26.0 mV, from 33 to 38 mVpp of 2.5 MHz ripple in its settled windows. The 100 kHz rejection was unchanged (psr_100k -37.4 to -42.6 dB, psr_100k_mismatch met).

## 2. Cause

Trial decks at tt, VIN 1.6 V, 20 mA, C_B code 4, on the extracted netlist, read the 2.5 MHz rejection after one change each. The table below lists them.

| Change to the extracted netlist | 100 kHz (dB) | 2.5 MHz (dB) |
|---|---|---|
| none | -39.0 | -6.8 |
| wiring capacitance of CGS to VSS removed | -39.4 | -7.7 |
| wiring capacitance of d to VSS removed | -39.4 | -7.2 |
| wiring capacitance of a to VSS removed | -38.7 | -6.5 |
| all wiring of a, d and CGS removed | -39.6 | -8.0 |
| 1 pF from IB_CG to VSS | -40.0 | -18.1 |
| 1 pF from IB_INJ to VSS | -38.3 | -6.2 |

The gate of the common gate MCG sits on IB_CG, whose only load is the replica diode MB2 on 400 kOhm of rhigh. At 2.5 MHz that node follows CGS through MCG's gate capacitance and the wiring that the layout adds around it, so MCG stops acting as a common gate and passes less of s C_B VIN.

## 3. Fix

A 1 pF cap_cmim (CDG, 26 um square, top plate on IB_CG, bottom plate on VSS) holds the gate still. It is drawn in the injector's rows of the core layout.
