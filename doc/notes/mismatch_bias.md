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

Every figure is from `signoff sim signoff/ldo.toml iq --corner tt --samples 10 -j 2` with ldo_core extracted, on the date and at the time given.

| Run | Change | iq_low nominal / worst sample (uA) | iq_full nominal / worst sample (uA) | Side effect |
|---|---|---|---|---|
| base, 2026-12-24 00:05 UTC | none, design as merged | 44.20 / 50.07 | 137.35 / 155.58 | none |
| 1, 2026-12-24 00:21 UTC | four times the gate area at the same W/L in MN1, MN2a to MN2h (8/4), MN17 (2/4), MN18 (6/4), MSD (4/4) with M6 (180/4), and in the sink and mirror devices of the OTA and the injector | 39.45 / 42.97 | 134.20 / 142.71 | mode offset worse (doc/notes/mismatch_mode_offset.md, attempt 1) |
| 2, 2026-12-24 00:44 UTC | attempt 1 with the boost sinks undegenerated at 32/4 (mode-offset attempt 2) | 39.49 / 43.03 | 134.24 / 144.09 | none on these rows |
| 3, 2026-12-24 01:05 UTC | attempt 2 with larger MPX, MPO, M3 and M4 (mode-offset attempt 3), the design kept | 39.49 / 41.79 | 134.24 / 143.41 | none on these rows |

At L = 4 um the low-power copy comes within 3 % of its ratio (MSD at 0.486 uA), which takes 4.7 uA off the low-power nominal, 3.2 uA of it in M6. Full mode loses 4 % of its sink current (MSD at 2.00 instead of 2.09 uA). The low-power currents are now a quarter of the full-mode ones (0.243 against 0.27 before), as the loop note's pole ratios assume (same operating points).

## 4. Status

Both rows have been met since attempt 1. In run 3, the design kept, iq_low_mismatch reads 41.79 uA (sample 9, lowest 36.42 uA) and iq_full_mismatch 143.41 uA (sample 9, lowest 122.83 uA). The low-power nominal of 39.49 uA leaves about 5.5 uA for the current limiter and the power-good comparator of the next cells (architecture, section 8.3).
