# bias_start: low-power overshoot during a fast VIN ramp, extracted core

## 1. Failure

With EN tied high and VIN ramped from 0 to 1.8 V in 10 us, VOUT peaked at 1.65 V (38.1 % over its final 1.197 V) in low-power mode at tt when the core was simulated from its extracted layout (`signoff sim signoff/ldo.toml bias_start --corner tt --samples 0 -j 2`, 2026-12-23). The same bench on the leaf schematics gave 0.002 %, and full mode gave 0.003 % on the extracted core.

## 2. Cause

RDY rises at 7.8 us with VIN at 1.40 V, which releases the PG hold and the soft-start. The beta-multiplier core has run since 6.3 us, but in low-power mode the output mirror diode MP30 (node pm) is pulled down by MN17 alone, 0.125 uA against about 240 um2 of output-mirror gate. At RDY, pm is still only about 0.5 V below VIN, and the gate of the second-stage sink (IB_S2) reads 0.18 V, so the sink is off. It reaches 0.61 V only at 8.8 us. Until then PG stays at VIN while FB falls with the discharge of C_SS, from 0.99 V at RDY to 0.73 V. When the sink finally pulls PG down, the low-power loop cannot slew node a fast enough to stop it, and VOUT rises to 1.65 V within 0.2 us. On the leaf schematics the loop still catches VOUT, which points to the wiring capacitance that the extracted core adds to pm and IB_S2. In full mode MN18 adds its 0.375 uA to pm, and the currents are in place before RDY.

## 3. Attempts

The attempt below was run on the extracted core with `signoff sim signoff/ldo.toml bias_start --corner CORNER --samples 0 -j 2` for tt, slow_cold and fast_hot (2026-12-23), and every figure of attempt 1 was read from the run log of that command. The slow_cold and fast_hot figures of attempt 0 come from the low-power decks of those runs, run by hand with the extracted core of attempt 0.

| Attempt | Change | ramp_overshoot, low power, tt / slow_cold / fast_hot | Side effect |
|---|---|---|---|
| 0 | none | 38.1 / 0.057 / below 0.001 % | |
| 1 | MN18 stays on pm until RDY in either mode: MN22 (gate rdyb) in parallel with MN19, MN21 (gate RDY) in series with MN20 towards VIN | 0.0025 / 0.080 / below 0.001 % | startup_low 7.5 to 7.7 us at tt, ldo_core 6.7 um wider |

With attempt 1, pm is about 0.8 V below VIN 0.3 us before RDY at tt, the sink gate reads 0.78 V, and PG leaves VIN by 40 mV before RDY against the hold. The output currents fall to their low-power values at the pace of pm after RDY. Steady state is unchanged, so the ground current does not move.

The rows of the benches run on the final circuit are given below. They come from `signoff sim signoff/ldo.toml BENCH --corner CORNER --samples 0 -j 2` on the extracted core (2026-12-23), one bench and one corner at a time.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ramp_overshoot, full / low power | at most 5 % | 0.0027 / 0.0025 % | 0.096 / 0.080 % | below 0.001 % |
| bias_startup | at most 5 us | 0 us | 0 us | 0 us |
| bias_startup_slow_ramp | at most 5 us | 0 us | 0 us | 0 us |
| startup_full / startup_low | at most 20 us | 7.49 / 7.69 us | 11.91 / 12.17 us | 4.54 / 4.66 us |
| overshoot_full / overshoot_low | at most 5 % | below 0.001 % | 0.014 / 0.015 % | below 0.001 % |
| pg_hold | at most 200 mV | 82.5 mV | 84.4 mV | 76.0 mV |
| function | at most 20 mV | 18.8 mV | 25.8 mV | 17.3 mV |
| iq_full / iq_low (tt only) | at most 180 / 45 uA | 126.4 / 41.0 uA | 90.6 / 30.3 uA | 172.5 / 54.4 uA |

The function figure at slow_cold is the one of the row's own open item (the note "function: soft-start tail in the 50 uA window at slow_cold", section 4). The iq figures at slow_cold and fast_hot are outside their rows, and the iq decks of slow_cold and fast_hot, run by hand with the extracted core of attempt 0, give the same figures to 0.01 uA. `signoff run signoff/ldo_core.toml -j 2` on the new layout reports zero DRC errors and an LVS match. The mode_change bench was run at tt only and gives 21.4 mV for mode_excursion (21.2 mV in the whole run of 05:44 UTC) and 0.998 for mode_rdy. At slow_cold the startup deck now reaches one operating point through ngspice's transient fallback, where the attempt-0 deck run by hand needed none, and the iq deck needs it three times instead of four.

The crossing that missed in low-power mode (ss, -20 C, VIN 2.0 V) was run by hand from the slow_cold deck of the bias_start bench with VIN set to 2.0 V, on the extracted core, and not through the crossing run. It gives 66.7 % (wcs) and 58.8 % (bcs) on attempt 0, and 17.6 % (wcs) and below 0.001 % (bcs) on attempt 1. At wcs the sink now arrives with RDY, but node a sits within 10 mV of VIN before RDY, because the OTA sees FB at REF with PG held and no loop. After release PG falls at the full sink current, node a follows it through C_C, and M5, whose gate then sits near PG, conducts only once the pass device is already on.

## 4. Status

Attempt 1 is kept. The row ramp_overshoot is met at tt, slow_cold and fast_hot on the extracted core. The crossing at ss, -20 C, VIN 2.0 V with wcs passives still misses with 17.6 % from the hand run above. A fix there must hold node a near its operating point while PG is held, so that M5 opposes the sink from the release on. The crossing run was not repeated.
