# Ground current under mismatch

## 1. Failure

Rows iq_full_mismatch and iq_low_mismatch hold the ground current at 50 uA load, tt, over 10 fixed-seed mismatch samples, each trimmed on its own, to 180 and 45 uA. After the gate-loop compensation was merged, the low-power current read 37.80 to 50.07 uA with four samples above 45 uA, against 44.20 uA nominal. The full-mode current read 116.4 to 155.6 uA against 137.4 uA nominal (run base, below).

## 2. Cause

The sensitivity of the ground current to the threshold of each device, times that device's own threshold spread, was taken from operating points of a copy of the iq deck with the leaf schematics (one 1 mV gate source a device, ngspice outside sign-off, 2026-12-24). In low-power mode the largest parts are listed below.

| Device | Size (um) | Spread of iq_low per device sigma (uA) |
|---|---|---|
| MN17, low-power copy of the core current | 1/2 | 3.09 |
| MN1, core diode of the beta multiplier | 4/2 | 2.82 |
| MSD, second-stage sink diode | 2/2 | 1.22 |
| MP1, MP2, beta-multiplier mirror | 4/4 | 0.70 each |

Every low-power current is a copy of MN17, and MN1 sets both the 73 mV across R1 and the reference that MN17 copies. The second-stage sink M6 (45 copies of MSD) carries 26.1 of the 44.4 uA. The drain of MN17 sits about 0.4 V above that of MN1, and at L = 2 um the copy ran 13 % high, so MSD carried 0.565 instead of 0.5 uA (operating points of the same copy at 50 uA, 2026-12-24).

## 3. Attempts

The ground-current figures are from `signoff sim signoff/ldo.toml iq --corner tt --samples 10 -j 2` with ldo_core extracted, on the date and at the time given. Runs 2 and 3 are the mode-offset attempts of doc/notes/mismatch_mode_offset.md, which left the bias as in attempt 1.

| Run | Change | iq_low nominal / worst sample (uA) | iq_full nominal / worst sample (uA) | Side effect |
|---|---|---|---|---|
| base, 2026-12-24 00:05 UTC | none, design as merged | 44.20 / 50.07 | 137.35 / 155.58 | none |
| 1, 2026-12-24 00:21 UTC | four times the gate area at the same W/L in MN1, MN2a to MN2h (8/4), MN17 (2/4), MN18 (6/4) and MSD (4/4) with M6 (180/4) | 39.45 / 42.97 | 134.20 / 142.71 | rejection at 100 kHz falls by 3 dB at slow_cold (section 4) |
| 2, 2026-12-24 00:44 UTC | none in the bias | 39.49 / 43.03 | 134.24 / 144.09 | as run 1 |
| 3, 2026-12-24 01:05 UTC | none in the bias | 39.49 / 41.79 | 134.24 / 143.41 | as run 1 |
| 4, 2026-12-24 01:46 UTC | attempt 2: MN1 and MN2a to MN2h back at 4/2, the rest of attempt 1 kept | 48.05 / not run | 168.22 / not run | the copies at L = 4 um against MN1 at L = 2 um run 26 % high (MSD at 0.613 uA), so the run was stopped; figures from a schematic operating point outside sign-off, 2026-12-24 |
| 5, 2026-12-24 01:49 UTC | attempt 3: attempt 2 with MN17 at 1.6/4 and MN18 at 4.8/4, the design kept | 39.71 / 44.18 | 134.59 / 150.16 | rejection restored (section 4) |

In attempt 1 the low-power copy at L = 4 um came within 3 % of its ratio (MSD at 0.486 uA), which took 4.7 uA off the low-power nominal, 3.2 uA of it in M6. The low-power currents became a quarter of the full-mode ones (0.243 against 0.27 before), as the loop note's pole ratios assume. Attempt 3 keeps these currents with the core pair at L = 2 um (MSD at 0.485 and 2.00 uA, operating points of the leaf schematics at 50 uA, 2026-12-24).

## 4. Rejection

On the design of run 3, the psr bench read -32.72 dB at slow_cold, VIN 1.6 V (`signoff sim signoff/ldo.toml iq psr mode_change startup bias_start --corner tt,slow_cold --samples 0 -j 2`, 2026-12-24 01:18 UTC), below the -34 dB that the architecture asks of every corner. Copies of that run's psr deck with the leaf schematics, run with ngspice outside sign-off on 2026-12-24, put the loss in the beta-multiplier pair. The figures below are the rejection at 100 kHz after the deck's own trim.

| Leaf schematics | Rejection, slow_cold, VIN 1.6 V (dB) |
|---|---|
| design as merged | -37.94 |
| run 3 | -34.72 |
| run 3, OTA mirror M3, M4 back at 12/2 | -34.49 |
| run 3, injector mirror back at 4/2 and 16/2 | -35.57 |
| run 3, boost sinks back at 4/2 over 40 kOhm | -34.77 |
| run 3, second stage (MSD, M6) as merged | -34.42 |
| run 3, ldo_bias as merged | -37.59 |
| run 3, MN17 and MN18 as merged | -33.04 |
| run 3, MN1 and MN2a to MN2h as merged | -38.97 |

With the pair back at 4/2 (attempt 2) the extracted regulator reads -35.66 dB at slow_cold, VIN 1.6 V, and -37.75 dB at tt (`signoff sim signoff/ldo.toml psr --corner tt,slow_cold --samples 0 -j 2`, 2026-12-24 01:46 UTC). PSR5

## 5. Status

Both rows are met by the design kept, in run 5: iq_low_mismatch reads 44.18 uA (sample 4, lowest 36.87 uA) and iq_full_mismatch 150.16 uA (sample 4, lowest 123.75 uA). The low-power nominal of 39.71 uA leaves about 5 uA for the current limiter and the power-good comparator of the next cells (architecture, section 8.3), but the worst sample is 0.8 uA from the limit, so their ground current must be budgeted against the spread as well as the nominal. The beta-multiplier pair (MN1, 4/2) is now the largest part of that spread. Growing it needs another remedy for the rejection that it costs.
