# startup: PG dips before RDY is asserted

## 1. Failure

No row fails, but the start-up does not follow the intended sequence. PG should stay at VIN until RDY releases the pull-up. At tt, 27 C, VIN 1.8 V, full mode and 50 uA, PG falls from 1.80 V to 1.24 V within 90 ns of the EN edge while RDY is still low.

The waveform after EN rises at 1.00 us is listed in the table below. The pass current is the current of the pass device itself, read in a separate debug run with a sense source in series with it.

| Time (us) | OTA output a (V) | PG (V) | RDY (V) | Pass current (mA) | VIN current (mA) | VOUT (V) | FB (V) |
|---|---|---|---|---|---|---|---|
| 1.00 | 1.787 | 1.800 | 0.000 | 0.000 | 0.000 | 0.000 | 1.000 |
| 1.05 | 1.304 | 1.728 | 0.000 | 0.076 | 0.386 | -0.007 | 0.993 |
| 1.07 | 0.417 | 1.396 | 0.000 | 0.053 | 1.647 | -0.025 | 0.993 |
| 1.09 | 0.650 | 1.244 | 0.000 | 0.290 | 1.717 | -0.003 | 1.004 |
| 1.20 | 1.237 | 1.633 | 0.000 | -0.007 | 0.457 | 0.018 | 1.000 |
| 1.50 | 0.819 | 1.252 | 1.800 | 0.230 | 0.414 | 0.145 | 1.113 |
| 2.00 | 0.907 | 1.320 | 1.800 | 0.051 | 0.171 | 0.050 | 0.920 |
| 3.00 | 0.909 | 1.302 | 1.800 | 0.073 | 0.188 | 0.360 | 0.982 |

The pass current peaks at 0.68 mA at 1.48 us, just after RDY rises. VOUT then jumps to 0.145 V and FB to 1.113 V, then VOUT falls back to 0.05 V before the soft-start ramp takes over. The re-enable after 5 us off and the low-power enable show the same pattern, with pass current peaks of 0.15 mA and 0.20 mA.

## 2. Cause

Not yet confirmed. The PG dip coincides with the OTA output a falling by 1.37 V in 30 ns, and C_C with R_Z couples a to PG. The RDY pull-up (20 um, 0.4 um) does not hold PG against that edge.

## 3. Fix

None is applied. Every start-up row passes (t90 9.8 us, overshoot below 0.01 %), and the pass current stays below 1 mA. The dip should be removed or understood before the layout, because it lets the pass device conduct while the loop is not yet biased.
