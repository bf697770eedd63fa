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
| 5, 2026-12-24 01:49 UTC | attempt 3: attempt 2 with MN17 at 1.6/4 and MN18 at 4.8/4 | 39.71 / 44.18 | 134.59 / 150.16 | rejection restored (section 4), but startup_low reads 23.66 us at slow_cold against 20 us (run F of section 6), so the attempt was not kept |
| 6, 2026-12-24 02:07 UTC | MN17 and MN18 back at 1/2 and 3/2 as merged, with MSD and M6 at 4/4 and 180/4 and the OTA and injector of the mode-offset attempt 3 | 44.73 / 52.55 | 139.90 / 161.78 | none; startup_low 19.38 us at slow_cold (run G) |
| 7, 2026-12-24 02:52 UTC, -j 4 | run 6 with the injector returned to its sizes as merged (doc/notes/mismatch_mode_offset.md, section 3) | 44.73 / 47.66 | 139.89 / 156.96 | function at tt 16.55 mV against 25.63 mV with the injector of run 6 (leaf schematics) |
| 8, 2026-12-24 03:06 UTC, -j 3 | run 7 with the OTA returned to its sizes as merged (doc/notes/function_low_power_ripple.md), the design kept | 44.70 / 47.97 | 139.70 / 148.37 | function at slow_cold 19.84 mV against 20.09 mV with the OTA of run 6; mode_offset_sigma 5.81 mV |

In attempt 1 the low-power copy at L = 4 um came within 3 % of its ratio (MSD at 0.486 uA), which took 4.7 uA off the low-power nominal, 3.2 uA of it in M6. The low-power currents became a quarter of the full-mode ones (0.243 against 0.27 before), as the loop note's pole ratios assume. Attempt 3 kept these currents with the core pair at L = 2 um (MSD at 0.485 and 2.00 uA, operating points of the leaf schematics at 50 uA, 2026-12-24). A copy at L = 4 um against a reference at L = 2 um does not track it over the corners, and at slow_cold the low-power currents fell far enough to slow the start-up.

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

With the pair back at 4/2 (attempt 2) the extracted regulator reads -35.66 dB at slow_cold, VIN 1.6 V, and -37.75 dB at tt (`signoff sim signoff/ldo.toml psr --corner tt,slow_cold --samples 0 -j 2`, 2026-12-24 01:46 UTC). With MN17 at 1.6/4 (attempt 3) it reads -34.28 dB at slow_cold, VIN 1.6 V (run C), and with the copies as merged (run 6) -34.51 dB (run G).

## 5. Status

iq_low_mismatch is missed by the design kept, with 47.97 uA in sample 3 and two samples above 45 uA (run 8), and stays in signoff/pending after three attempts. Each attempt that met it lost another row: the pair at 8/4 cost 3 dB of rejection at slow_cold, and the longer copies, narrowed to match the 4/2 pair, slowed startup_low to 23.66 us at slow_cold. iq_full_mismatch is met with 148.37 uA (run 8). The kept M6 at 180/4 runs about 5 % above its 45:1 ratio and raises the low-power nominal from 44.20 to 44.73 uA, which leaves no room for the limiter and the power-good comparator (architecture, section 8.3). The next step is a bias core with its own supply rejection (for example a cascoded PMOS mirror), so that a larger pair no longer costs rejection, and copies at the pair's own L.

## 6. Other rows

The table below lists the other rows that were run on the extracted core after these changes, each with its run. Runs A and B were made on the design of attempt 1 (beta-multiplier pair at 8/4, MN17 at 2/4), runs C to F on that of attempt 3, and runs G to J on the design of run 6, whose injector and OTA were later returned to their sizes as merged.

| Run | Command, 2026-12-24 | Design |
|---|---|---|
| A | `signoff run signoff/ldo_core.toml -j 2`, 01:16 UTC | attempt 1, mode-offset attempt 3 |
| B | `signoff sim signoff/ldo.toml iq psr mode_change startup bias_start --corner tt,slow_cold --samples 0 -j 2`, 01:18 UTC | attempt 1, mode-offset attempt 3 |
| C | `signoff sim signoff/ldo.toml psr --corner tt,slow_cold --samples 0 -j 2`, 01:49 UTC (after run 5) | attempt 3 |
| D | `signoff run signoff/ldo_core.toml -j 2`, 01:55 UTC | attempt 3 |
| E | `signoff sim signoff/ldo.toml stability gate_loop --corner tt,slow_cold --samples 0 --at mode=1 --at iload=5e-5,2e-2 --at vdd=1.45,2.0 -j 2`, 01:57 UTC | attempt 3 |
| F | `signoff sim signoff/ldo.toml iq startup --corner slow_cold,fast_hot --samples 0 -j 2`, 02:04 UTC | attempt 3 |
| G | `signoff sim signoff/ldo.toml startup psr --corner slow_cold --samples 0 -j 2`, 02:07 UTC | run 6 |
| H | `signoff run signoff/ldo_core.toml -j 2`, 02:15 UTC, after run 6 | run 6 |
| I | `signoff sim signoff/ldo.toml stability gate_loop --corner tt,slow_cold --samples 0 --at mode=1 --at iload=5e-5,2e-2 --at vdd=1.45,2.0 -j 2`, 02:16 UTC | run 6 |
| J | `signoff sim signoff/ldo.toml bias_start mode_change --corner slow_cold --samples 0 -j 2`, 02:24 UTC | run 6 |

The figures are listed below, worst case first where a row has several points. Runs E and I set MODE to 1 at every point, so only the full-mode rows of stability and gate_loop were run; the low-power points of both benches and the model bench were not run on any of these designs.

| Row | Limit | Attempt 1 (runs A, B) | Attempt 3 (runs C to F) | Run 6 (runs G to J) |
|---|---|---|---|---|
| ldo_core sign-off (DRC, LVS, injection_gain, three planted faults) | pass | pass | pass, 298.5 x 672.0 um | pass, 298.3 x 672.0 um |
| psr_100k (dB) | -30, and -34 for the architecture | -32.72 at slow_cold, 1.6 V | -34.28 at slow_cold, 1.6 V; -36.86 at tt, 1.6 V | -34.51 at slow_cold, 1.6 V; tt not run |
| psr_dc (dB), stretch | -60 | -63.62 at tt, 1.6 V | -63.56 at tt, 1.6 V | -66.45 at slow_cold, 2.0 V |
| psr_2m5 (dB), stretch | -20 | -4.45 at slow_cold, 1.6 V | -4.36 at slow_cold, 1.6 V | -4.60 at slow_cold, 1.6 V |
| pm_full (deg), 50 uA and 20 mA, VIN 1.45 and 2.0 V | 45 | not run | 57.86 at tt, 50 uA, 2.0 V | 57.62 at tt, 50 uA, 2.0 V |
| gate_peak_full (dB), same points | -6 | not run | -8.02 at tt, 20 mA, 2.0 V | -7.94 at tt, 20 mA, 2.0 V |
| gate_loop_pm (deg), same points | 45 | not run | 63.55 at tt, 20 mA, 2.0 V; 65.94 at slow_cold | 62.20 at tt, 20 mA, 2.0 V; 64.40 at slow_cold |
| psr_peak (dB), same points, pending before | 0 | not run | +2.22 at tt, 20 mA, 2.0 V | +2.31 at tt, 20 mA, 2.0 V |
| startup_full / startup_low (us) | 20 | 11.08 / 18.77 at slow_cold | 12.49 / 23.66 at slow_cold (missed) | 11.11 / 19.38 at slow_cold |
| overshoot_full / overshoot_low (%) | 5 | 0.012 / 0.220 at slow_cold | 0.009 / 1.174 at slow_cold | 0.011 / 0.506 at slow_cold |
| iq_full / iq_low at slow_cold (uA), reported | none | 101.02 / 30.13 | 99.50 / 29.78 | not run |
| iq_full / iq_low at fast_hot (uA), reported | none | not run | 179.66 / 52.40 | not run |
| mode_excursion (mV) | 20 | 12.82 at tt, 50 uA | not run | 11.55 at slow_cold, 50 uA; tt not run |
| mode_rdy | 0.9 | 0.9916 at slow_cold, 2 mA | not run | 0.9981 at slow_cold |
| bias_startup, bias_startup_slow_ramp (us) | 5 | 0 / 0 | not run | 0 / 0 at slow_cold |
| ramp_overshoot (%) | 5 | 0.090 at slow_cold, low power | not run | 0.096 at slow_cold, full mode |
| pg_hold (mV) | 200 | 0.44 at tt | 0.63 at fast_hot | 0.08 at slow_cold |

The ground-current rows hold at tt only, so the fast_hot figures are reported, not judged. The kept design has the bias core and copies of the design as merged. On it, the low-power loop points, mode_change and bias_start at tt, psr_100k_mismatch, iq at slow_cold and fast_hot, and the dc, dropout, load_step, function and model benches were not run.
