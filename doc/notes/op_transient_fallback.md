# Benches: operating points that ended in the transient fallback

## 1. Failure

In the clean-clone CI run of 2026-12-23 06:07 UTC, 30 run logs of the ldo configuration contained "Transient op started": dc 9, stability 8, psr 7, mode_change 3, function, load_step and startup 1 each. Every failing point had first gone through dynamic gmin, true gmin and source stepping, and each failed stepping wrote OSDI vmax warnings from the divider's rppd units, so these logs ran to 35 MB each.

## 2. Cause

The core's starting guesses held PG at VIN - 0.62 V, its value at 1 mA and tt. At 20 mA PG sits 0.3 V lower, and at ss -20 C another 0.12 V lower. From such a guess the first Newton run finds the pass device nearly off and the loop railed, and it does not come back. A hand run of the stability deck at ss with the trim's 20 mA point converged directly in 24 iterations once PG alone was set to its true value, and failed every stepping without it. The bias nets also move by about 0.06 V per corner, which was enough to fail the 5 mA and 200 uA points at slow_cold.

The dc bench had a second cause. Its line and load edges were DC sweeps whose held source was changed with `alter`, so the guesses stayed at the bench's 1 mA and nominal VIN while the sweep started at 20 mA or 2.0 V. The first point of such a sweep failed even where an `op` at the same point converged in 19 iterations.

## 3. Fix

bench/core_nodeset.inc now computes the guesses of PG, node a and node d from the bench's supply vin_dc, load load_dc and mode_bit, and the bias nets, CGS, NR and TAIL from the corner, which it reads from the kit's oxide factor for the hv PMOS. The divider string's guesses scale with the bench's vout_guess, which is 0 in the benches that start with EN low. The dc bench solves each point of its line and load edges as an operating point of its own, after a reset with the point's supply and load.

With these changes the following `signoff sim signoff/ldo.toml BENCH --samples 0 -j 2` runs (2026-12-23) contain no transient fallback and no failed stepping, and their logs are 12 to 80 kB: stability, psr, mode_change and load_step at slow_cold, and dc at tt with two mismatch samples (`--samples 2`). Compared with the clean-clone CI run of 2026-12-23 06:07 UTC, every figure of these runs agrees within 1e-4 relative except three points that had used the fallback: gate_peak_full at slow_cold 5 mA (-3.382 to -3.379 dB), gate_peak_low at slow_cold 500 uA (-3.951 to -3.950 dB) and undershoot at slow_cold (182.46 to 182.44 mV).

## 4. Later circuit

The clean-clone CI run of 2026-12-23 11:47 UTC, on the circuit with the later ramp, mode-change and injector changes, has 5 run logs with the fallback against 30 before: dc at fast_hot in low-power mode, function at fast_hot, psr at fast_hot 1.6 V and at slow_cold 2.0 V, and the model bench at fast_hot 1.6 V.

Outside the function bench the cause was again the guesses. A hand run of the psr deck at ff 85 C, 1.6 V and 20 mA converged directly once every net of the circuit was guessed from a solution, and setting the guesses back one group at a time left two nets that each sufficed alone: the bias core's n1, whose guess was a fixed 0.62 V against 0.538 V at ff 85 C, and the ready detector's node ok. The corner guesses of CGS and IB_CG had also drifted (0.45 against 0.338 V, 1.17 against 1.044 V) with the injector's shunt. The transient fallback had left that point's VOUT 2 mV low (1.2002 against 1.2022 V).

The guesses were fitted again, over the operating points of the regulator with the extracted core at tt, ss and ff, at 27 C and at each corner's temperature, VIN 1.45 to 2.0 V, 50 uA to 20 mA and both modes (160 points), and now cover the bias core's inner nets and the injector's mirror node as well. Those nets are named differently in the extracted core (xbias_n1) and in the leaf schematics (xbias.n1), and ngspice stops with a syntax error on an expression for a node that does not exist, so each configuration states which netlist it simulates (bench/core_extracted.inc in the sign-off configuration, bench/core_schematic.inc in the crossing configurations and the model bench's block deck). With the new guesses all 160 points converge without any stepping in hand runs of the psr deck's operating point (2026-12-23), and these single-bench runs contain neither the fallback nor stepping (2026-12-23): `signoff sim signoff/ldo.toml psr --corner fast_hot` and `--corner slow_cold`, `dc --corner fast_hot`, `model --corner fast_hot` (each `--samples 0 -j 2`), and `signoff sim crossings/ldo_crossings.toml psr --corner fast_hot_2v0_wcs` on the leaf schematics. psr_100k at fast_hot 1.6 V moved from -39.328 to -39.332 dB, the only figure of those runs that had come from the fallback.

`make test` now ends with tools/op_fallback.sh, which lists every run log of both sign-off configurations that contains the fallback and fails unless signoff/pending lists the item op_fallback.

On the circuit before the EN clamps, the function and startup benches each kept one fallback (function at fast_hot, startup at tt), at their first operating point with EN low. In the disabled core several nets were held only by leakage (CGS, nodes a and d, the injector's mirror node, three nets of the bias core), and a hand run of the function deck at fast_hot failed every stepping even with a guess for every net of the circuit taken from the transient solution. EN now clamps those nets, and the note "ldo_core: nets of the disabled core held only by leakage" (sections 3 and 4) gives the devices and the runs.

In the single-bench runs made before those circuit changes, mismatch sample 1 in full mode still read 0 V at the dc bench's first point (VIN 1.45 V at the source, 20 mA). With the new guesses the operating point of that sample is found at VIN 1.48 V and above, and at 1.46 V the only solution found is the disabled one, so that sample appears to need a higher supply to stay enabled than the specification's lowest VIN. A hand run of that sample's deck with VIN ramped from 0 to 1.5 V in 100 us and EN tied to VIN (tt, 1 mA, uic) shows RDY rising at VIN = 1.460 V, against 1.27 V for the typical detector, and on a ramp to 1.45 V RDY rises only once VIN has reached 1.450 V. This is a finding about the ready detector's spread under mismatch, not a failure of the bench, and it stays pending under vout_trimmed_min_mismatch.

In the clean-clone CI run of 2026-12-23 11:47 UTC, on the later circuit, every mismatch sample reads 1.195 V or more at the dc bench, so row vout_trimmed_min_mismatch holds; the ready threshold of sample 1 on that circuit was not measured.
