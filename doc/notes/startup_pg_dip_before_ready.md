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

The old bias held its mode node pbm at VIN while disabled and switched it onto the core node pb in full mode. At enable that step ran through every output leg at once, the sinks on node a started before the OTA's PMOS load, and node a fell by 1.37 V in 30 ns, which C_C with R_Z coupled onto PG faster than the 20 um pull-up could hold it.

The startup bench now prints the largest drop of PG below VIN between EN and RDY (pg_drop_before_rdy_mv, row pg_hold). With the same bench on the schematic at tt (`signoff sim` of the startup bench, 2026-12-23), the old bias gives 658 mV, 92 ns after EN, and the present bias 40.6 mV.

## 3. Fix

The MODE switch was moved onto a second mirror diode that feeds the output legs only (the MODE-change note, ldo_bias: MODE change under load), and no node precharged to VIN is connected to pb any more. That removes the dip. A hold device on node a as well was tried and reduced the drop only from 40.6 to 34.5 mV, so it was not kept. Row pg_hold bounds the drop at 200 mV at every corner.
