# ldo_core: nets of the disabled core held only by leakage

## 1. Failure

The function bench starts with EN low for its first 1 us. At fast_hot its first operating point failed dynamic gmin, true gmin and source stepping and ended in ngspice's transient fallback ("Note: Transient op started" in run.log). The run of `signoff sim signoff/ldo.toml function --corner fast_hot --samples 0 -j 2` on the circuit before this change (2026-12-23, extracted core) shows it, and the note on operating points that ended in the transient fallback (section 4) records the same failure for the startup bench at tt.

## 2. Cause

With EN low the bias core is off, every mirror output sits at its rail and several nets are left between devices that are all off. The operating point reached by the transient fallback (function deck at fast_hot, VIN 1.975 V at t = 0) is listed in the table below.

| Net | Leaf | Voltage (V) | Held by |
|---|---|---|---|
| A | ldo_ota, ldo_stage2, ldo_injector | 1.966 | leakage of M4, MPO and the sinks |
| D | ldo_ota, ldo_stage2 | 1.733 | subthreshold current of the diode M3 |
| CGS | ldo_injector, ldo_cbank | 0.795 | leakage of MSK and MCG |
| X | ldo_injector | 1.868 | subthreshold current of the diode MPX |
| pd, sx | ldo_bias | 1.749 | subthreshold current of the diode MP6, R2 |
| xm | ldo_bias | 1.600 | MN22 in weak inversion from pm |
| kick | ldo_bias | 1.500 | MN6 in weak inversion from pb |

Trial operating points of that deck (extracted core, codes 4 and 9) were run with switches to a rail added to the extracted netlist. With switches on every net of the table the operating point converged after dynamic gmin stepping. Switches on A and D alone were enough, while the switches of the bias core alone, or of CGS and X alone, still ended in the fallback.

## 3. Fix

Each net is switched to the rail at which it sits in the off state, by a minimum hv device that conducts only while EN is low. EN reached only ldo_bias, so ldo_stage2 and ldo_injector take ldo_core's EN pin as one new input each (spice/ldo_core.spice, and the core of the model's block run in model/bench.py). The injector makes its own complement with a small inverter. The devices are listed in the table below.

| Device | Leaf | W/L (um) | Gate | Net | Rail |
|---|---|---|---|---|---|
| MP33 | ldo_bias | 0.6/0.4 | EN | pd (sx through R2) | VIN |
| MP34 | ldo_bias | 0.6/0.4 | EN | kick | VIN |
| MPA | ldo_stage2 | 0.6/0.4 | EN | A | VIN |
| MPD | ldo_stage2 | 0.6/0.4 | EN | D | VIN |
| MPC | ldo_injector | 0.6/0.4 | EN | X | VIN |
| MNC | ldo_injector | 0.6/0.45 | enb | CGS | VSS |
| MPE, MNE | ldo_injector | 0.6/0.4, 0.6/0.45 | EN | enb | inverter |

With A at VIN the second stage's M5 is off, as the pass gate hold requires. CGS starts from VSS, where MCG recharges it quickly once IB_CG rises. Every switch carries no current in the off state, because the nets it holds have no other path to the opposite rail.

xm is not switched. Held at VIN, it delays pm at enable, and in low-power mode at slow_cold RDY then released PG before the second-stage sink was biased (attempt 2 below).

MPC is drawn in the row of MPO and MPX. X is not a shielded net, and in a row of its own its track ran beside enb and VIN and added about 15 fF to X, which slowed the injector mirror and raised the 2.5 MHz ripple in low-power mode (attempt 1 below).

## 4. Attempts

Every run below is `signoff sim signoff/ldo.toml BENCH --corner C --samples 0` of 2026-12-23 on the extracted core, read from the run logs. The figure is the number of run logs of the function and startup benches at tt, slow_cold and fast_hot that contain the transient fallback. The circuit before the change reads function 10.13, 11.42 and 6.974 mV (tt, slow_cold, fast_hot), in the clean-clone CI run of 2026-12-23 12:04 UTC.

| Attempt | Change | Figure | Side effect |
|---|---|---|---|
| 1 | switches on A, D, CGS, X, pd, xm and kick, the injector's switches in rows of their own | 0 of 5 (startup at slow_cold not run) | function 12.26, 13.40 and 8.983 mV, because of the extra capacitance on X |
| 2 | as 1, with MPC in the row of MPO and MPX | 0 of 6 | function 10.59, 11.89 and 7.447 mV; overshoot_low at slow_cold 17.1 % against 5 %, from the switch on xm |
| 3 | as 2, without the switch on xm | 1 of 6, at the trim sweep with EN high (below) | function 10.59, 11.30 and 7.449 mV; undershoot at fast_hot 201.5 mV |

Attempt 3 is kept. The first operating point with EN low now converges in every function and startup run at the three corners, and no startup run contains the fallback. The one log with the fallback is the function bench at slow_cold, where the trim sweep's operating point at output code 12 (EN high, 1 mA, 27 C) failed every stepping. That point holds none of the switched nets, and the same point run alone from the run folder's deck, on this circuit and on the circuit before the change, converged without stepping, so the failure depends on the state left by the sweep's earlier points. It is not analysed further here.

Row undershoot at fast_hot, already pending, reads 201.5 mV against 200.6 mV before. A trial run of the load_step deck of the attempt-3 run folder on the extraction of the circuit before the change reads 200.6 mV, so the 0.9 mV come from the switches at A and D and their wiring. The function row moves by about 0.5 mV at tt and fast_hot and stays well inside its 20 mV.

## 5. Figures of the kept circuit

The rows of the benches run on attempt 3 are given in the table below, with the figure of the clean-clone CI run of 2026-12-23 12:04 UTC in parentheses where that run has one.

| Row | tt | slow_cold | fast_hot |
|---|---|---|---|
| function (mV) | 10.59 (10.13) | 11.30 (11.42) | 7.449 (6.974) |
| startup_full (us) | 7.493 (7.488) | 11.90 (11.93) | 4.547 (4.544) |
| startup_low (us) | 7.660 (7.663) | 11.71 (12.07) | 4.645 (4.643) |
| overshoot_full (%) | 0.000243 (0.000242) | 0.0140 (0.0141) | 4.5e-07 (6.3e-07) |
| overshoot_low (%) | 0.000250 (0.000250) | 0.0131 (0.0143) | 2.8e-08 (6.0e-08) |
| pg_hold (mV) | 57.05 (54.15) | 0.401 (0.309) | 76.50 (79.46) |
| mode_excursion (mV) | not run (14.78) | 11.37 (11.32) | 18.48 (18.31) |
| mode_rdy | not run (0.9985) | 0.9983 (0.9979) | 0.9985 (0.9982) |
| iq_full (uA) | not run (126.6) | 90.68 | 172.6 |
| iq_low (uA) | not run (41.13) | 30.39 | 54.49 |
| undershoot (mV) | not run (183.1) | 183.7 (183.2) | 201.5 (200.6) |
| release_overshoot (mV) | not run (163.4) | 190.1 (189.8) | 155.7 (155.5) |
| injection_gain (nA/V) | 1890 (1890) | 2072 (2072) | 1700 (1700) |
| model_psr (dB) | 2.321 (2.215) | not run (1.109) | not run (4.416) |

The iq rows are judged at tt, which was not run. At fast_hot a trial run of the iq deck of the attempt-3 run folder on the extraction of the circuit before the change reads the same 172.6 and 54.49 uA, because every switch is off while EN is high. model_psr is from `signoff sim signoff/ldo.toml model --corner tt --samples 0 -j 2` of 2026-12-23, whose transistor rejection at 100 kHz reads -37.49 dB at VIN 1.6 V (-37.62 dB for psr_100k at tt before). injection_gain is from `signoff run signoff/ldo_core.toml -j 2` of 2026-12-23, which passes DRC, LVS and its row.
