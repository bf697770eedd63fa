# ldo_bias: false RDY and late start on a VIN ramp

## 1. Failure

With VIN ramped from 0 to 2.0 V in 10 µs and EN tied to VIN (typical, 27 °C), RDY was high from VIN = 0.91 V to 1.12 V while the core current was still zero. The core itself started only at VIN = 1.20 V.

## 2. Cause

The detector diode node pd lagged VIN, because R2 and the gates of MP6 and MP7 load it to VSS and nothing but the unbiased diode pulled it up. MP7 therefore sourced current into ok with no current in the stack. The start-up node su stayed near 0.07 V, because MP5 (0.3/40 µm) could not charge the gate capacitance on su within the ramp, so the kick MN6 stayed off and MN10 did not hold ok low.

## 3. Fix

Three cap_cmim units were added:

| Instance | Nodes | Size | Purpose |
|---|---|---|---|
| C1 | su to VIN | 4 × 4 µm | su follows a fast ramp, so the kick and the ok clamp act from the start |
| C3 | pd to VIN | 8 × 8 µm | pd follows a fast ramp, so MP7 stays off until the stack conducts |
| C4 | RDY to VSS | 4 × 4 µm | RDY stays low while VIN is below the device thresholds |

A 3 × 3 µm capacitor from ok to VSS was removed, because it delayed the trip by 0.1 to 0.2 V of VIN on the ramp. With these changes, RDY rises at VIN = 1.33 V at typical, 1.34 V at ss −20 °C and 1.35 V at ff 85 °C on the 10 µs ramp, and at 1.27 to 1.29 V on a 200 µs ramp. Below VIN = 0.5 V, RDY stays under 14 mV.
