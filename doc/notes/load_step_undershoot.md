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

## 5. Later circuit

### 5.1 Failure

After the mode-change filter (R3 with its RDY bypass) and the injector shunt (RSH, CSH) were added, the clean-clone CI run of 2026-12-23 11:47 UTC reads 200.6 mV at fast_hot against the 200 mV limit (183.1 mV at tt, 183.2 mV at slow_cold). It read 199.6 mV before those changes. The load_step bench on the unchanged circuit (`signoff sim signoff/ldo.toml load_step --corner fast_hot --samples 0 -j 2`, 2026-12-23 13:23 UTC) gives the same 200.6 mV.

### 5.2 Cause

At fast_hot the minimum comes 62 ns into the edge. By then node d has fallen by 130 mV, node a has risen by only 60 mV and PG has fallen by 125 mV, so PG still moves at the rate that the second-stage sink and the partly closed M5 allow. The pole of node d (g_m of the mirror diode over C_F) sits near the crossover, and the mirror's current also sets how much of the C_F current reaches node a during the droop.

Trial runs of the fast_hot load_step and stability decks, copied from the run folders and run by hand with ngspice, compared the levers before any attempt was made. Three fewer C_C units gave 195.5 mV and one more second-stage finger 196.3 mV, each with the 20 mA gate-loop peak about 0.4 dB higher. R_Z of 15 kOhm gave 182.9 mV with the peak 2.8 dB higher. A PMOS from d into the second-stage bias (a class-AB sink) lifted the peak above 0 dB even when sized at one eightieth of the mirror diode. Only a larger boost current raised pm_full as well, so it was the one tried in the attempts below.

### 5.3 Attempts

Each attempt was run with `signoff sim signoff/ldo.toml BENCH --corner CORNER --samples 0 -j 1` on 2026-12-23, with ldo_core extracted from its layout. The table gives the undershoot at tt, slow_cold and fast_hot and the rows that moved.

| Attempt | Change | Undershoot tt / slow_cold / fast_hot (mV) | Side effect |
|---|---|---|---|
| 0 | none (boost units 2 uA over 80 kOhm, R_Z 13 kOhm) | 183.1 / 183.2 / 200.6 | pm_full 41.6 deg and gate_peak_full -0.69 dB at fast_hot, psr_2m5 -19.62 dB at tt (CI run of 11:47 UTC) |
| 1 | boost units 4 uA over 40 kOhm (MP25 28 um, five boost resistors 12.5 um), R_Z 12.5 kOhm (48 um); runs of 13:55 to 14:15 UTC | 164.0 / 163.5 / 179.7 | pm_full 45.2 deg at fast_hot (met at every corner), gate_peak_full -1.46 / -4.22 / -1.06 dB, gate_peak_low -6.55 / -6.23 / -5.69 dB, iq_low 43.96 uA at tt against 45 uA, psr_100k still met, but psr_2m5 falls to -15.07 / -16.55 / -14.23 dB |
| 2 | boost units 2.5 uA over 64 kOhm (MP25 16 um, resistors 20 um), R_Z 13 kOhm; runs of 14:40 to 14:50 UTC | 175.7 / 175.8 / 192.2 | pm_full 43.2 deg and gate_peak_full -0.62 dB at fast_hot, psr_2m5 -17.97 dB at tt |

Attempt 1 was run with load_step, stability, psr and iq at all three corners, and DRC and LVS of ldo_core passed (`signoff run signoff/ldo_core.toml -j 1`). Apart from psr_2m5, every row of those benches held or improved, and pm_low fell by at most 3.7 deg (88.2 deg at slow_cold). Attempt 2 was run with load_step at all three corners, stability at fast_hot and psr at tt only.

### 5.4 Status

Attempt 1 is kept. Both attempts meet the undershoot row at every corner, and both weaken the 2.5 MHz rejection, because the larger mirror current removes the null that code 6 of the C_B bank gave at 2.5 MHz (at tt and 1.6 V, -35.4 dB in a hand run of the psr deck on the unchanged circuit, -17.2 dB in the psr run of attempt 1 and -24.7 dB in that of attempt 2). psr_2m5 is a stretch row that already missed. The function row, which carries the buck ripple through the same rejection, still holds with attempt 1: 10.58 / 12.18 / 10.41 mV at tt / slow_cold / fast_hot against 20 mV, against 10.59 / 11.30 / 7.45 mV without it (`signoff sim signoff/ldo.toml function --corner CORNER --samples 0 -j 2`, 2026-12-23, 15:05 to 15:15 UTC, before the EN clamps were merged). Attempt 1 also closes pm_full at fast_hot. The loss of the 2.5 MHz null is recorded under psr_2m5 in doc/notes/psr_rejection_2m5_dc.md. In the clean-clone CI run of 2026-12-23 16:08 UTC, with the EN clamps and the 4 MOhm mode-change filter as well, undershoot reads 164.3 / 163.8 / 180.1 mV, pm_full 58.66 / 70.56 / 45.12 deg, function 11.65 / 13.17 / 10.25 mV and psr_2m5 -12.81 / -16.18 / -12.36 dB at tt / slow_cold / fast_hot, and iq_low 44.2 uA at tt against 45 uA.
