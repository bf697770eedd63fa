# Output shift between the modes under mismatch

## 1. Failure

Row mode_offset_sigma holds the spread of VOUT in low power minus VOUT in full mode at 1 mA, tt, with the codes trimmed in full mode held, to a sigma of 2 mV over 10 fixed-seed samples. After the gate-loop compensation was merged it read 4.24 mV (run base of doc/notes/mismatch_bias.md, `signoff sim signoff/ldo.toml iq --corner tt --samples 10 -j 2`, 2026-12-24 00:05 UTC, ldo_core extracted).

## 2. Cause

A current error at node a or d reaches the input as that error over g_m1. Both the error and g_m1 scale with MODE, and the shift stays small only where they scale alike. The input pair is in weak inversion, so g_m1 grows 3.7 times from low power to full mode. The boost sinks at a and d (4 uA a unit over 40 kOhm) and the injector's sink and mirror (1 uA over 160 kOhm) do not follow it. In full mode their degeneration sets most of the current, in low power it sets little, and the share of threshold and resistor mismatch that reaches a changes with it. The OTA mirror M3, M4 runs in moderate inversion, and its g_m grows only 2.2 times.

The threshold part was taken from operating points of a copy of the iq deck with the leaf schematics, with one 1 mV gate source a device (ngspice outside sign-off, 2026-12-24). In the design as merged it gave a sigma of 4.02 mV, shared about equally by M3 and M4, the four boost sinks, and the injector's MSK, MPX, MPO and sinks. The resistor part was found by running the same copy over 15 to 20 seeds of the kit's mismatch models with the codes held at C_B 4 and output 8 (ngspice outside sign-off, 2026-12-24). A 12.5 um rhigh unit spreads by 2.2 % and one of 37.5 um by 1.0 % (30 units of each, same kit models). With four times the gate area alone and the resistors kept, the held-code runs read 3.61 mV over 20 seeds, so the boost resistors set most of the spread.

The fix that keeps each sink unit at one current density and switches units with MODE does not remove the shift. The units that stay on in low power are a subset of those in full mode, so the error in low power is that of the subset and in full mode that of the whole set, and their difference keeps most of the spread of one unit.

## 3. Attempts

Every figure is from `signoff sim signoff/ldo.toml iq --corner tt --samples 10 -j 2` with ldo_core extracted, on the date and at the time given. The schematic estimate is the sigma over the held-code runs of section 2.

| Run | Change | Sigma (mV) | Schematic estimate (mV) | Side effect |
|---|---|---|---|---|
| base, 2026-12-24 00:05 UTC | none, design as merged | 4.24 | 4.02, threshold part only | none |
| 1, 2026-12-24 00:21 UTC | four times the gate area in M3, M4 (12/2), the boost sinks, MSK, MB1 and the injector sinks (8/4), MPX (4/2) and MPO (16/2), with the bias changes of doc/notes/mismatch_bias.md; a 120 kOhm resistor in series with each boost unit, shorted by a MODE switch in full mode, so that each unit keeps about 0.17 V of degeneration in both modes | 4.78 | 3.33 (7 seeds) | the threshold part falls to 1.81 mV, but the added resistor's own mismatch acts in low power only, and the five resistors and switches add five bus lines |
| 2, 2026-12-24 00:44 UTC | attempt 1 without the switched resistors, and the boost units undegenerated at 32/4, which keeps them in weak inversion in both modes, so that their error scales with g_m1 | 2.37 | 1.43 (15 seeds) | none on the ground current; the core reads 299.3 x 669.2 um |
| 3, 2026-12-24 01:05 UTC | attempt 2 with MPX at 8/4, MPO at 32/4 and M3, M4 at 15/2.5 | 1.89 | 1.19 (15 seeds), before the M3, M4 change | node d carries 75 instead of 48 um2 of mirror gate beside C_F's 40 units; the core reads 299.3 x 672.0 um |

The ground-current work later returned the beta-multiplier pair to 4/2 and tried MN17 and MN18 at 1.6/4 and 4.8/4 (doc/notes/mismatch_bias.md, attempt 3), with the OTA and injector of attempt 3 here kept. Its run 5 (`signoff sim signoff/ldo.toml iq --corner tt --samples 10 -j 2`, 2026-12-24 01:49 UTC) read 1.73 mV, but those copies slowed the low-power start-up at slow_cold and were returned to 1/2 and 3/2. The design kept then reads 2.22 mV in run 6 (same command, 02:07 UTC), with samples from -3.44 to +4.33 mV and a nominal shift of +0.53 mV.

The injector of attempt 3 (MB1, MSK and MNO1 to MNO4 at 8/4, MPX at 8/4, MPO at 32/4) was then returned to its sizes as merged, because its slower mirror lets the supply ripple at 2.5 MHz through. The function bench, with its 50 mVpp triangle at 2.5 MHz on VIN, read 25.63 mV at tt against 20 mV on copies of the project with the leaf schematics, and 13.72 mV with the injector alone returned (`signoff sim signoff/ldo.toml function --corner tt --schematic -j 2`, 2026-12-24 02:48 UTC). The OTA and the second stage returned one at a time gave 24.66 and 27.67 mV. On the design kept, with that injector, the row reads 3.28 mV (`signoff sim signoff/ldo.toml iq --corner tt --samples 10 -j 4`, extracted core, 2026-12-24 02:52 UTC), and function reads 16.55 mV at tt (`signoff sim signoff/ldo.toml function --corner tt -j 1`, same time).

The OTA of attempt 3 was then returned to its sizes as merged as well, because with it the function bench read 20.09 mV at slow_cold against 20 mV, and 19.84 mV without it (doc/notes/function_low_power_ripple.md). With the OTA and the injector as merged and the second stage of doc/notes/mismatch_bias.md (MSD 4/4, M6 180/4), the row reads 5.81 mV (`signoff sim signoff/ldo.toml iq --corner tt --samples 10 -j 3`, extracted core, 2026-12-24 03:06 UTC), more than the 4.24 mV of the design as merged.

## 4. Status

The row is missed by the design kept, with 5.81 mV in the run of 03:06 UTC (3.28 mV at 02:52 UTC with the OTA of attempt 3, 2.22 mV in run 6 with its injector as well), and stays in signoff/pending after three attempts with its best figures of 1.73 mV (run 5) and 1.89 mV (run 3), both on bias designs that were not kept. The held-code runs of section 2 on the extracted core of run 3 reproduce the sign-off samples to 0.03 mV, while the same runs on the leaf schematics read lower (1.19 mV over 15 seeds before the M3, M4 change). The extracted netlist lists its devices in another order, so a seed draws another sample there, but the gap is larger than ten samples explain, and its cause was not found. The OTA mirror M3, M4 and the injector's mirror and sinks are now the largest parts, and the injector cannot grow at its present L without losing the rejection at 2.5 MHz. Growing it further adds gate area at node d, whose pole sets the rejection at 100 kHz.
