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

The attempt is given below, with the circuit before it as attempt 0. Each figure is the worst of 50 uA, 1 mA and 2 mA, from `signoff sim signoff/ldo.toml mode_change --corner CORNER --samples 0 -j 2` with ldo_core extracted (2026-12-23, 07:54 to 08:05 UTC).

| Attempt | Change | tt (mV) | slow_cold (mV) | fast_hot (mV) | Side effect |
|---|---|---|---|---|---|
| 0 | none | 21.2 | 24.7 | 21.2 | |
| 1 | R3 (rhigh, 0.5 x 750 um, about 2 MOhm) from pm to the gates of every output mirror but IB_CG (node pm_filtered) | 6.9 | 5.6 | 8.0 | iq at tt 126.6 / 41.1 uA against 126.4 / 41.0 uA, pm_full and pm_low in section 4 |

R3 and the mirror gates (about 220 um2) form a low-pass of a few microseconds. R3 carries no DC current but the leakage of the gates and of its own junction, which lowers pm_filtered by 0.15 mV at tt (operating point of the iq deck) and raises ground current by 0.2 uA in full mode and 0.1 uA in low-power mode. IB_CG stays on pb. While EN is low, MP31 still parks pm at VIN and the mirror gates follow it through R3.

An RC of the same kind was tried before with a bypass of the resistor until RDY, and the operating point then failed more often (ldo_bias: MODE change restarts the regulator, section 4). Without the bypass, the mode_change runs of attempt 1 reached the operating point by ngspice's transient fallback twice at slow_cold (50 uA), once at each load at tt and never at fast_hot, against five times at slow_cold before the change.

## 4. Status

Attempt 1 is kept. Row mode_excursion is met at tt, slow_cold and fast_hot on the extracted core, and row mode_rdy stays met. DRC and LVS of ldo_core pass (`signoff run signoff/ldo_core.toml`, 2026-12-23 07:52 UTC). The figures of attempt 1 for every bench that was run are given below, from `signoff sim signoff/ldo.toml BENCH --corner CORNER --samples 0 -j 2` with ldo_core extracted (2026-12-23, 07:54 to 08:50 UTC). The figures before the change are those of the whole sign-off run of 05:44 UTC. The iq rows are judged at tt only.

| Row | tt | slow_cold | fast_hot | Before (tt / slow_cold / fast_hot) |
|---|---|---|---|---|
| mode_excursion (mV) | 6.9 | 5.6 | 8.0 | 21.2 / 24.7 / 21.2 |
| mode_rdy | 0.999 | 0.999 | 0.999 | 0.999 / 0.999 / 0.999 |
| iq_full / iq_low (uA) | 126.6 / 41.1 | 90.8 / 30.5 | 172.6 / 54.5 | 126.4 / 41.0 at tt |
| pm_full (deg) | 55.7 | 69.4 | 41.6 | 55.7 / 69.5 / 41.7 |
| pm_low (deg) | 84.9 | 91.9 | 72.2 | 85.0 / 91.9 / 72.3 |
| ring_full / ring_low | 0.0005 / 0.0043 | 0.0004 / 0.0060 | 0.0006 / 0.0049 | 0.0005 / 0.0044, 0.0004 / 0.0062, 0.0006 / 0.0049 |
| gate_peak_full (dB) | -0.94 | -3.36 | -0.71 | -0.95 / -3.38 / -0.72 |
| gate_peak_low (dB) | -3.29 | -3.97 | -2.40 | -3.27 / -3.95 / -2.39 |
| startup_full / startup_low (us) | 7.2 / 10.5 | 11.4 / 15.2 | 4.3 / 7.7 | 7.5 / 7.5, 11.9 / 11.7, 4.5 / 5.3 |
| overshoot_full / overshoot_low (%) | below 0.001 | 0.013 / 0.007 | below 0.001 / 0.78 | below 0.001, 0.014 / 0.013, below 0.001 |
| pg_hold (mV) | 0.007 | 0.007 | 0.009 | 81.0 / 79.6 / 76.7 |
| bias_startup, bias_startup_slow_ramp (us) | 0 | 0 | 0 | 0 |
| ramp_overshoot (%) | 46.5 (low power) | 0.08 | below 0.001 | 38.1 / 0.09 / below 0.001 |
| function_tt, function (mV) | 18.3 | 24.3 | 17.0 | 18.8 / 25.8 / 17.3 |

The same deck with the circuit before the change, run at tt and 50 uA, gives pm_full 55.73 and pm_low 84.98 deg, against 55.69 and 84.90 deg with R3. The iq deck at fast_hot gives 172.5 / 54.4 uA before the change. Every row that was met is still met. Two figures became worse. In low-power mode the start-up takes 3 to 3.5 us longer, because the mirror gates now settle through R3 after RDY has released the soft-start. Row ramp_overshoot, already open at tt in low-power mode, rose from 38.1 to 46.5 %. A trial deck of attempt 1 with a transmission gate across R3 (0.6 um PMOS on RDY, 0.6 um NMOS on rdyb, so that R3 is shorted until RDY) gave 37.5 % on the ramp_overshoot deck at tt, 5.6 mV on the mode_change deck at slow_cold and 50 uA, and a low-power start-up of 10.1 us at tt, so it recovers the ramp but not the start-up time. That variant was not drawn or run through sign-off. The psr, dc, load_step and dropout benches were not run on this change.

The ramp-overshoot fix (MN21 and MN22, which keep MN18 on pm until RDY) was made on a separate branch of the design. With it merged under R3, the drawn core passes DRC and LVS (`signoff run signoff/ldo_core.toml`, 2026-12-23 08:46 UTC), and mode_change at slow_cold gives 6.4 mV and a lowest RDY over VIN of 0.998, but ramp_overshoot at tt in low-power mode reads 23.8 % (`signoff sim signoff/ldo.toml bias_start --corner tt --samples 0 -j 2`, 2026-12-23 08:50 UTC) against 0.0025 % for that fix alone (bias_start: low-power overshoot during a fast VIN ramp, extracted core, section 3). The same extracted deck with the transmission gate across R3 added by hand gives 0.0029 %. R3 must therefore not be merged with that fix unless the transmission gate is drawn with it, and the merged circuit then needs the mode_change, iq, stability, startup and bias_start benches at the three corners, which were not run.
