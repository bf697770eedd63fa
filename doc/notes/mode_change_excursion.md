# Mode change: VOUT excursion

## 1. Failure

Row mode_excursion read 24.7 mV at slow_cold and 50 uA, and 21.2 mV at tt and at fast_hot, against 20 mV, in the whole sign-off run of 2026-12-23 05:44 UTC (ldo_core extracted). RDY held, so row mode_rdy was met. A repeat at slow_cold (`signoff sim signoff/ldo.toml mode_change --corner slow_cold --samples 0 -j 2`, 2026-12-23 07:34 UTC) gave the same figure: 16.0 mV after the change to low power and 24.7 mV after the change back to full, both at 50 uA.

## 2. Cause

The worst edge is low power to full. The run's deck at slow_cold and 50 uA, run again with more nodes saved, gives the waveforms summarised below. pm falls from 0.649 to 0.557 V within about 1 us of the edge, and every output mirror follows it at once. Node a has to fall by 114 mV, because the second-stage sink grows fourfold, and node d falls by about the same amount, because the OTA tail and boost sinks grow with it. VOUT rose by 5.5 mV 0.2 us after the edge, and then fell to 24.7 mV below its level 0.5 us after the edge, while PG rose by 10 mV.

In trial decks the mirror gates of one group at a time were moved from pm onto a node filtered by an ideal 5 MOhm and 1 pF. The figures at slow_cold and 50 uA are given below.

| Gates on the filtered node | Full to low power (mV) | Low power to full (mV) |
|---|---|---|
| none | 16.0 | 24.7 |
| second-stage sink (IB_S2) | 75.5 | 90.1 |
| injector (IB_INJ) | 12.5 | 23.2 |
| OTA tail and boost sinks (IB_OTA, IB_BST) | 30.7 | 78.0 |
| all four | 3.3 | 5.6 |

The loop therefore follows a slow change of all biases together. The excursion comes from the second-stage sink and the OTA currents moving out of step while they settle within a microsecond. In the settled state node a stays at the level of node d in both modes, because the OTA mirror and the second-stage PMOS run at about the same current density. Only the pace of the change has to be common.

## 3. Attempts

The attempts are given below, with the circuit before them as attempt 0. Each figure is the worst of 50 uA, 1 mA and 2 mA, from `signoff sim signoff/ldo.toml mode_change --corner CORNER --samples 0 -j 2` with ldo_core extracted, run on 2026-12-23 (attempt 1 from 07:54 to 08:05 UTC, attempt 2 from 08:58 to 09:07 UTC, attempt 3 from 09:41 to 09:51 UTC). Attempts 2 and 3 are built on the ramp-overshoot fix, in which MN21 and MN22 keep MN18 on pm until RDY (bias_start: low-power overshoot during a fast VIN ramp, extracted core, section 3).

| Attempt | Change | tt (mV) | slow_cold (mV) | fast_hot (mV) | Side effect |
|---|---|---|---|---|---|
| 0 | none | 21.2 | 24.7 | 21.2 | |
| 1 | R3 (rhigh, 0.5 x 750 um, about 2 MOhm) from pm to the gates of every output mirror but IB_CG (node pm_filtered) | 6.9 | 5.6 | 8.0 | startup_low 3 to 3.5 us longer, ramp_overshoot 46.5 % at tt in low-power mode, overshoot_low 0.78 % at fast_hot |
| 2 | attempt 1 with the ramp-overshoot fix, and R3 shorted until RDY by MP32 (0.6 / 0.4 um, gate RDY) and MN23 (0.6 / 0.45 um, gate rdyb) | 8.4 | 6.8 | 9.3 | low-power start-up at slow_cold loses the soft-start (2.35 us, overshoot_low 2.24 %) |
| 3 | MP32 and MN23 widened to 3 um | 8.4 | 6.8 | 9.3 | pg_hold 54.9 / 0.37 / 68.6 mV at tt / slow_cold / fast_hot against 82.5 / 84.4 / 76.0 mV, section 4 |

R3 and the mirror gates (about 220 um2) form a low-pass of a few microseconds. R3 carries no DC current but the leakage of the gates and of its own junction, which lowers pm_filtered by 0.15 mV at tt (operating point of the iq deck) and raises ground current by 0.2 uA in full mode and 0.1 uA in low-power mode. IB_CG stays on pb. While EN is low, MP31 still parks pm at VIN and the mirror gates follow it through R3.

In attempt 1 the mirror gates also settle through R3 after RDY has released the soft-start, so the low-power start-up took 3 to 3.5 us longer (10.5 us at tt, 15.2 us at slow_cold, 7.7 us at fast_hot). On top of the ramp-overshoot fix R3 undoes that fix, because the output gates lag pm while MN18 pulls it down before RDY. The merged core without a bypass read 23.8 % for ramp_overshoot at tt in low-power mode (`signoff sim signoff/ldo.toml bias_start --corner tt --samples 0 -j 2`, 2026-12-23 08:50 UTC), against 0.0025 % for the ramp-overshoot fix alone.

In attempt 2, MP32 and MN23 form a transmission gate across R3 that conducts until RDY. ramp_overshoot returned to 0.0029 % at tt in low-power mode, and every row of the benches run was met. At slow_cold the low-power start-up nevertheless lost the soft-start. The startup deck of that run (ss, -20 C, VIN 1.45 V), run again by hand with more nodes saved, shows the cause. While MN18 pulls it, pm sits near 0.6 V, where both 0.6 um devices are close to threshold, so pm_filtered lagged pm by 0.1 to 0.2 V. The gate of the second-stage sink (IB_S2) read 0.05 V when RDY rose at 1.82 us and reached 0.66 V only 0.8 us later. PG was released with no sink, as in the original ramp failure, and VOUT rose to 1.21 V within 0.5 us, fell back to 0.07 V and then followed the soft-start. The bench reads this as a start-up of 2.35 us with 2.24 % overshoot (`signoff sim signoff/ldo.toml startup --corner slow_cold --samples 0 -j 2`, 2026-12-23 09:10 UTC). The same deck gave 12.18 us and no overshoot with an ideal switch across R3, and 12.17 us with both devices 3 um or 6 um wide. Attempt 3 therefore uses 3 um.

An RC of the same kind was tried before with a bypass of the resistor until RDY, and the operating point then failed more often (ldo_bias: MODE change restarts the regulator, section 4). The benches now start from the operating-point guesses described in Benches: operating points that ended in the transient fallback, section 3, and no run log of attempts 2 and 3 contains the transient fallback. In attempt 1, before those guesses, the mode_change runs had reached some operating points by the fallback at tt and at slow_cold.

## 4. Status

Attempt 3 is kept. Row mode_excursion is met at tt, slow_cold and fast_hot on the extracted core, and row mode_rdy stays met. `signoff run signoff/ldo_core.toml -j 2` on the drawn core passes DRC, LVS, its rows and its faults (2026-12-23 09:29 UTC). The first try of that run failed one fault build, because the kit's PCell library could not find a scratch file in the system's temporary folder, and the repeat passed unchanged.

The figures of attempt 3 for every bench that was run are given below. They come from `signoff sim signoff/ldo.toml BENCH --corner CORNER --samples 0 -j 2` with ldo_core extracted, one bench and one corner at a time (2026-12-23, 09:29 to 10:05 UTC). The reference column gives the whole sign-off run of 05:44 UTC for the mode_change and stability rows, and the final table of bias_start: low-power overshoot during a fast VIN ramp, extracted core, section 3, for the other rows. The iq rows are judged at tt only.

| Row | Limit | tt | slow_cold | fast_hot | Reference (tt / slow_cold / fast_hot) |
|---|---|---|---|---|---|
| mode_excursion (mV) | at most 20 | 8.4 | 6.8 | 9.3 | 21.2 / 24.7 / 21.2 |
| mode_rdy | at least 0.9 | 0.999 | 0.998 | 0.998 | 0.999 / 0.999 / 0.999 |
| ramp_overshoot, full / low power (%) | at most 5 | 0.0028 / 0.0029 | 0.096 / 0.096 | below 0.001 | 0.0027 / 0.0025, 0.096 / 0.080, below 0.001 |
| bias_startup (us) | at most 5 | 0 | 0 | 0 | 0 / 0 / 0 |
| bias_startup_slow_ramp (us) | at most 5 | 0 | 0 | 0 | 0 / 0 / 0 |
| startup_full / startup_low (us) | at most 20 | 7.49 / 7.68 | 11.93 / 12.19 | 4.55 / 4.67 | 7.49 / 7.69, 11.91 / 12.17, 4.54 / 4.66 |
| overshoot_full / overshoot_low (%) | at most 5 | below 0.001 | 0.014 / 0.015 | below 0.001 | below 0.001, 0.014 / 0.015, below 0.001 |
| pg_hold (mV) | at most 200 | 54.9 | 0.37 | 68.6 | 82.5 / 84.4 / 76.0 |
| iq_full / iq_low (uA) | at most 180 / 45 | 126.6 / 41.1 | 90.7 / 30.4 | 172.6 / 54.5 | 126.4 / 41.0, 90.6 / 30.3, 172.5 / 54.4 |
| pm_full (deg) | at least 45 | 55.7 | 69.4 | 41.6 | 55.7 / 69.5 / 41.7 |
| pm_low (deg) | at least 45 | 84.9 | 91.9 | 72.2 | 85.0 / 91.9 / 72.3 |
| ring_full / ring_low | at most 0.1 | 0.0006 / 0.0043 | 0.0004 / 0.0060 | 0.0006 / 0.0049 | 0.0005 / 0.0044, 0.0004 / 0.0062, 0.0006 / 0.0049 |
| gate_peak_full (dB) | at most -6 | -0.94 | -3.37 | -0.72 | -0.95 / -3.38 / -0.72 |
| gate_peak_low (dB) | at most -6 | -3.29 | -3.96 | -2.40 | -3.27 / -3.95 / -2.39 |

Every row that was met before is still met, and pm_full, gate_peak_full and gate_peak_low, which stay open, moved by at most 0.1 deg and 0.02 dB. pg_hold is smaller than in the reference, so the second-stage sink now starts to pull PG later before RDY than with the ramp-overshoot fix alone. The row bounds the drop from above, and the ramp_overshoot and start-up rows still hold. At slow_cold the drop before RDY is 0.37 mV, which the sign-off tool took for a figure without its unit prefix and reported as not measured. The startup bench in the sign-off configuration now lists pg_drop_before_rdy_mv as printed in mV, and the repeated run at slow_cold (10:02 UTC) reads 0.37 mV, met. No run log of attempt 3 contains the transient fallback.

The psr, dc, load_step, dropout and function benches were not run on attempts 2 and 3, and neither was the crossing run.


## 5. Larger mirror boost

With the mirror boost doubled for the load-step undershoot (doc/notes/load_step_undershoot.md, section 5, attempt 1) and the EN clamps of the disabled core, mode_excursion read 21.66 mV at fast_hot and 50 uA against 20 mV, and 12.47 mV at slow_cold (`signoff sim signoff/ldo.toml mode_change iq --corner CORNER --samples 0 -j 3`, 2026-12-23 15:22 UTC). The boost legs now carry more of the current that changes with MODE, so a given lag between the legs moves VOUT further.

| Attempt | Change | tt (mV) | slow_cold (mV) | fast_hot (mV) | Side effect |
|---|---|---|---|---|---|
| 4 | R3 doubled in length (0.5 x 1500 um, about 4 MOhm), so the mirror gates follow a MODE edge over about 4 us | 13.82 | 10.78 | 16.42 | mode_rdy unchanged (0.998 to 0.999); ldo_core 3.8 um wider (303.3 x 674.8 um), DRC, LVS and faults pass |

The runs were `signoff sim signoff/ldo.toml mode_change --corner CORNER --samples 0 -j 2` and `signoff run signoff/ldo_core.toml -j 4`, 2026-12-23 15:25 to 15:30 UTC. R3 is shorted until RDY, so the start-up is not slowed. Attempt 4 is kept. In the clean-clone CI run of 2026-12-23 16:08 UTC, with the doubled mirror boost, the EN clamps and this filter together, mode_excursion reads 13.82 / 10.78 / 16.42 mV at tt / slow_cold / fast_hot, and startup_low at slow_cold rose to 18.13 us against 20 us (11.71 us in the EN-clamp runs, before the boost and the filter changed); which of the two changes lengthened it was not separated.
