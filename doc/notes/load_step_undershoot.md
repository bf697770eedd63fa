# load_step: undershoot above 200 mV

## 1. Failure

At tt, 27 C and VIN 1.8 V with the trimmed codes (C_B 3, output 8), a load step from 0.1 mA to 20 mA with a 1 us edge drops VOUT by 208.5 mV against the 200 mV limit. The pass gate swing over the step is 413.7 mV.

The waveform around the step (edge from 5.00 us to 6.00 us) is listed in the table below.

| Time (us) | Load (mA) | VOUT (V) | PG (V) |
|---|---|---|---|
| 5.00 | 0.10 | 1.1976 | 1.284 |
| 5.03 | 0.70 | 1.1188 | 1.255 |
| 5.0675 | 1.44 | 0.9891 (minimum) | 1.160 |
| 5.10 | 2.09 | 1.0287 | 1.131 |
| 5.50 | 10.0 | 1.1281 | 0.979 |
| 6.01 | 20.0 | 1.1694 | 0.870 (minimum) |
| 7.00 | 20.0 | 1.1977 | 0.871 |

## 2. Cause

The minimum comes 68 ns into the edge, when the load has risen by only 1.3 mA. The 100 pF load capacitor alone would have lost about 0.44 V over that time, so the pass device supplied roughly half of the added current. At 0.1 mA the pass device is in weak inversion and PG has moved only 124 mV by the time of the minimum. Once PG has moved, VOUT recovers while the load is still rising, and the later part of the 413.7 mV gate swing costs little. The undershoot is therefore set by how fast PG starts to move at light load, not by the loop crossover or by the full gate swing.

## 3. Attempts

Three changes were tried on the whole regulator at tt, 27 C, VIN 1.8 V, codes 4 and 8, with the same 0.1 to 20 mA step (trial runs of the load step, outside CI). The first line is the design as it stands.

| Attempt | Change | Undershoot (mV) | Side effect |
|---|---|---|---|
| 0 | none (C_F 2 pF, R_Z 13 kOhm, second stage 90 uA) | 208.1 | |
| 1 | C_F 1.5 pF, for a higher crossover | 228.7 | worse, because less of the VOUT dip reaches node a through C_F |
| 2 | second stage 120 uA, for a faster gate slew | 189.2 | the 20 mA gate-loop peak of the loop gain rises from -5.3 dB to -1.6 dB, and low-power ground current rises by about 7.5 uA against 9 uA of margin |
| 3 | R_Z 6.5 kOhm | 303.5 | worse |

Attempt 2 meets the row but takes the gate loop to within 1.6 dB of oscillation at 20 mA, so it was not kept. The row stays open, with its best figure of 208.5 mV from the load_step bench at tt. A fix that meets both needs the second stage to sink more current only while PG moves (a class-AB sink) or a gate-loop damping that does not depend on R_Z. Neither is in the specification's list of blocks yet.

## 4. Fix

C_F was raised from 2 to 3 pF with the OTA tail raised from 2 to 3 uA, so the crossover stays where it was while a larger share of the VOUT dip reaches node a through C_F and PG starts to move sooner (the change of the phase-margin note, stability: phase margin at 50 uA, fast_hot). The load_step bench on the schematic (`signoff sim signoff/ldo.toml load_step --samples 0`, 2026-12-23) then gives 181.6 mV at tt, 177.0 mV at slow_cold and 199.9 mV at fast_hot, so the row is met at every corner with almost no margin at fast_hot.

## Later circuit

After the mode-change filter (R3 with its RDY bypass) and the injector shunt (RSH, CSH) were added, the clean-clone CI run of 2026-12-23 11:47 UTC reads 200.6 mV at fast_hot against the 200 mV limit (183.1 mV at tt, 183.2 mV at slow_cold). It read 199.6 mV before those changes. No attempt has been made on the later circuit, and the row is pending.
