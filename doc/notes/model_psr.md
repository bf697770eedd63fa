# model: 100 kHz rejection of the model against the transistors

## 1. Failure

Row model_psr bounds |model minus transistors| of the 100 kHz rejection at 20 mA, full mode and the trimmed codes at 3 dB, at VIN 1.6 and 2.0 V and every corner. The bench `model` (model/bench.py) trims the regulator with the extracted core, takes the model's parameters from block runs of the leaf schematics at the run's corner and VIN, runs the model and the transistor regulator at the same point, and prints both figures and their difference. One run takes 75 to 100 s, and a corner (both VIN, -j 2) takes 80 to 100 s.

With the model as first built the error read 8.6 dB (VIN 1.6 V) and 9.4 dB (2.0 V) at tt. The model gave -48.5 and -51.5 dB, the extracted regulator -39.9 and -42.2 dB.

## 2. Cause

With the bank plates held out of the model (injector gain near zero) the model gives -23.6 dB at tt, 1.6 V, against -22.7 dB for the extracted regulator with quiet plates, and at slow_cold, 2.0 V, -22.33 dB against -22.27 dB for the schematic regulator. The loop and the path through C_F therefore agree, and the error lies in how closely the injector cancels C_F. The figures of this section come from copies of the bench's decks run with ngspice outside sign-off (leaf schematics unless stated), on 2026-12-23.

In the model the injector delivered exactly N·C_B·dV_IN/dt, in phase with the C_F current, so the cancellation at the best code was limited only by the mirror pole at node d. In the schematic regulator at tt, 1.6 V, the injector's current into node a per volt of VIN, over j omega C_B, reads -0.39 - 3.81j against the ideal -4.0j. The bank current is 4.6 % short, because CGS carries 6.4 % of the ripple, and the CGS node and the injector mirror together lag by 5.9 degrees. That lag leaves a residual about 10 % of the C_F current in quadrature. Holding the bias block on a quiet supply improves the schematic figure from -42.2 to -45.1 dB at tt, 1.6 V, because the second stage's sink bias carries 2.9 % of the ripple. The extracted core is 1.6 to 2.3 dB worse than the schematic, from the capacitance of the VSS shields at nodes a, d and CGS, which the model leaves out.

## 3. Attempts

Every run was `signoff sim signoff/ldo.toml model --corner CORNER --samples 0 -j 2` on 2026-12-23. The figures are the row's error at VIN 1.6 / 2.0 V, read from the run log.

| Attempt | Change | tt (dB) | slow_cold (dB) | fast_hot (dB) | Side effect |
|---|---|---|---|---|---|
| 0 | model as built, injector gain from the mirror ratio (4.00) | 8.62 / 9.38 | not run | not run | none |
| 1 | injector current lags by tau_inj (model change), N and tau_inj from the injector's current per VIN in the schematic regulator at the trimmed code (N 3.85, tau_inj 165 ns at tt, 1.6 V) | 3.90 / 6.03 | not run | not run | make model-test passes, its 100 kHz gain over the far code reads 19.9 dB |
| 2 | attempt 1 with the second-stage sink growing by g_sv per volt of VIN (model change), g_sv from M6's g_m times its bias ripple plus its g_ds (19.5 uS at tt, 1.6 V) | 2.08 / 4.09 | 8.41 / 12.47 | 2.28 / 4.71 | make model-test passes unchanged |
| 2, present circuit | the model of attempt 2 on the circuit as merged since | 6.11 / 7.79 | 5.24 / 7.01 | 2.73 / 4.14 | none |
| 3 | attempt 2 with the current that the OTA's NMOS sinks (pair with tail, boost sinks) draw from nodes a and d per volt of VIN (model change), in phase and in quadrature, measured with sense sources at their drains in the block run, pair difference taken out (0.70 uS and 1.71 pF at both nodes at slow_cold, 2.0 V) | 9.32 / 11.10 | 8.09 / 10.82 | 4.63 / 6.78 | model 3.8 dB deeper at slow_cold, 2.0 V (-47.0 against -43.2 dB), not kept |

Attempt 2 is kept, and attempt 3 was restored to it. At 1.6 V the model then lies within 0.3 dB of the schematic regulator at tt and within 0.9 dB at fast_hot. The rest of the error at tt and fast_hot is the extraction's 0.8 to 2.3 dB and a model 2.4 to 4.0 dB too deep at 2.0 V.

Between attempt 2 and attempt 3 the circuit changed on merge, so the attempt-2 model was run again on it (row "2, present circuit"). In the schematic regulator at slow_cold, 2.0 V, and the trimmed code 5, VOUT over VIN reads -0.0105 - 0.0009j. Each C_B code moves the imaginary part by about 0.007 and the real part by only 0.001, so the floor is a component in phase with VIN that no code can cancel. With the bias block on a quiet supply the real part falls to -0.0057 and the best code gives -44.6 dB, so about half of the floor comes from bias ripple. The OTA's sinks draw nearly the same current from a and from d (0.7026 + 1.0767j and 0.7026 + 1.0740j uA per volt), so the mirror returns almost all of it. In the model this path moves the best code through the share that node d sends through C_F and does not raise the floor. The figures of this paragraph come from copies of the bench's block deck run with ngspice outside sign-off on 2026-12-23.

## 4. Status

The row stays open. On the present circuit the worst figure is 7.79 dB at tt, 2.0 V, where the model gives -45.70 dB against -37.91 dB for the extracted regulator and -39.59 dB for the schematic regulator. At the time of attempt 2 the worst figure was 12.47 dB at slow_cold, 2.0 V, where the model gave -53.1 dB against -40.6 dB and the schematic regulator -41.0 dB. There the trim chose C_B code 5. With sense sources in copies of the OTA, second-stage and injector netlists, the schematic's injector current reads 1.056 times the C_F current and lags it by 0.7 degrees, which the model reproduces to within 1.3 %. The model then sits close to a null of its own: g_md from 20 to 40 uS gives -54 to -59 dB, and g_sv from 0 to 30 uS gives -48 to -53 dB. The circuit's floor of about -41 dB at codes 4 and 5 must therefore come from a supply path that the model does not have. The bias currents of the OTA tail and of the boost sinks at nodes a and d also follow VIN (2.0 to 2.2 % ripple at IB_OTA at tt), and the capacitance of a, d and CGS to VSS is left out, so these were the next paths to add. Attempt 3 added the OTA's sinks and showed that their common current does not set the floor. The in-phase floor remains. About half of it goes away with a quiet bias supply, although the model already carries the bias ripple of the second-stage sink and, through the measured admittance, of the injector, and its path is not yet found.

## 5. Later circuit

### 5.1 Failure

With the mode-change filter and its bypass added to ldo_bias, the clean-clone CI run of 2026-12-23 11:47 UTC read an error of 0.88 / 2.22 dB at tt, 0.32 / 1.11 dB at slow_cold and 2.21 / 4.42 dB at fast_hot (VIN 1.6 / 2.0 V), with the model of attempt 2. The row missed only at fast_hot, 2.0 V, where the model gave -45.31 dB against -40.89 dB for the extracted regulator and -42.47 dB for the schematic regulator (run base_fast_hot, made with the command of section 5.3, C_B code 4, output code 9).

### 5.2 Cause

The model's transfers from VIN were compared with those of the schematic regulator at the same point, from a copy of the bench's block deck run with ngspice outside sign-off on 2026-12-23. At fast_hot, 2.0 V, they are given below as the complex ratio to VIN at 100 kHz.

| Node | Model | Schematic regulator | Extracted regulator |
|---|---|---|---|
| VOUT | -0.0028 + 0.0047j | -0.0074 - 0.0011j | -0.0090 - 0.0004j |
| PG | 1.0097 - 0.0000j | 1.0098 + 0.0001j | 1.0098 + 0.0001j |
| node a | 0.9342 - 0.0012j | 0.9344 - 0.0512j | 0.8881 - 0.0901j |
| node d | 0.9975 - 0.0349j | 0.9376 - 0.0814j | 0.8928 - 0.1181j |
| injector current (uA per V) | -0.233 - 1.678j | -0.233 - 1.678j | not sensed |

PG and the injector current agree, but node a lags VIN by 0.051 in the schematic and by 0.001 in the model. Put into the model's PG equation, the schematic's node voltages leave 36.0 uA per volt of VIN in quadrature. The gate of the second-stage sink M6 (IB_S2) carries a ripple of 0.048 + 0.040j per volt of VIN, and M6's g_m of 0.89 mS turns its quadrature part into exactly that current. The bench took only the real part of this ripple into g_sv. With R3 of the mode-change filter shorted in a copy of the bias netlist, the ripple at IB_S2 falls to 0.014 + 0.022j, so the filter, added after attempt 3, sets most of the in-phase part and about half of the quadrature part.

### 5.3 Attempts

Every run was `signoff sim signoff/ldo.toml model --corner CORNER --samples 0 -j 2 --out RUN`, each into a run folder of its own outside the project, on 2026-12-23, on the circuit of the clean-clone CI run of 11:47 UTC. The figures are the row's error at VIN 1.6 / 2.0 V, read from the run log.

| Attempt | Change | tt (dB) | slow_cold (dB) | fast_hot (dB) | Side effect |
|---|---|---|---|---|---|
| 4 | the second-stage sink also draws C_sv dV_IN/dt (model change), C_sv from M6's g_m times the quadrature ripple of its bias gate per VIN at 100 kHz, over omega, in the block run (57.1 pF at fast_hot, 2.0 V, 34 to 57 pF over the six points), runs final_tt, final_slow_cold and final_fast_hot | 0.86 / 0.18 | 0.76 / 0.36 | 0.47 / 0.55 | make model-test passes unchanged (sink_vin_cap 0 in the test file); the model is now 1.0 to 4.0 dB shallower than the schematic regulator |

The model and the regulators of attempt 4 read as follows, in dB at VIN 1.6 / 2.0 V.

| Corner | Model | Extracted regulator | Schematic regulator |
|---|---|---|---|
| tt | -36.76 / -39.10 | -37.62 / -39.28 | -39.91 / -41.63 |
| slow_cold | -34.29 / -36.48 | -35.05 / -36.83 | -38.18 / -40.47 |
| fast_hot | -38.85 / -41.44 | -39.33 / -40.89 | -40.95 / -42.47 |

### 5.4 Status

Attempt 4 is kept, and the row is met at the three corners and both VIN, worst 0.86 dB at tt, 1.6 V. No other row is judged by the model bench, and the circuit did not change.

With attempt 4, node a of the model lies within 0.0003 of the schematic at all six points, and the PG equation leaves at most 0.16 uA per volt. What remains between the model and the schematic regulator is a current drawn from nodes a and d that the model does not have, about 3 uA per volt of VIN at each node, with a difference of 0.13 to 0.19 uA in phase and 0.12 to 0.17 uA in quadrature that loads node a more. It contains the supply current of the OTA's tail and boost sinks, whose bias IB_BST carries 0.10 + 0.08j per volt of VIN at fast_hot, 2.0 V, which attempt 3 carried before it was restored. When the linear solution of the model's equations is given these currents, it matches the schematic regulator within 0.03 dB at every point. The extracted regulator is 1.6 to 3.6 dB shallower than the schematic regulator. Its netlist carries 175 fF from node d to VSS and 55 fF from node a to VSS, against the 20 fF wire estimates of the block deck, and 39 fF from node d to VOUT. Added to that linear solution, these move it by at most 1.2 dB toward the extracted figure (slow_cold, 1.6 V), and by 0.5 dB away from it at fast_hot, 2.0 V, so the rest of the extraction's loss is not traced yet. The 85 fF from CGS to VSS, which takes a share of the bank current, and the couplings of VIN into nodes a and d are the next candidates. The model therefore meets the row because two omissions offset, the currents at nodes a and d and the extraction's loss. Adding the currents alone would raise the error to about 3.2 / 3.7 dB at slow_cold. The linear solutions of this section come from the model's equations solved outside sign-off, with the node transfers of copies of each run's block deck run with ngspice, on 2026-12-23.

## 6. After the doubled mirror boost

The clean-clone CI run of 2026-12-23 15:34 UTC, on the circuit with the mirror boost doubled (load-step undershoot) and the EN clamps of the disabled core, reads an error of 4.44 dB at fast_hot and 1.6 V (model -35.48 dB, extracted regulator -39.92 dB), 2.16 dB at fast_hot 2.0 V, 2.98 / 2.29 dB at tt and 0.79 / 0.42 dB at slow_cold. The model is now shallower than the transistors, where attempt 4 had left it within 0.55 dB. The boost sinks' supply current into nodes a and d, which the model left out (section 5), grows with the boost current. Section 7 traces the error to it.

## 7. Parameters from the extracted core

### 7.1 Failure

On the circuit of the clean-clone CI run of 16:08 UTC, merged with C_F's plate brought out as VOUT_CF, `signoff sim signoff/ldo.toml model --corner fast_hot --samples 0 -j 1` on 2026-12-23 read 4.44 dB at VIN 1.6 V (model -35.48 dB, extracted regulator -39.92 dB, schematic regulator -43.32 dB) and 2.16 dB at 2.0 V. The trim chose C_B code 3 and output code 9.

### 7.2 Cause

The node transfers from VIN at 100 kHz at fast_hot, 1.6 V and the trimmed codes are given below. The model's come from its equations solved with the run's parameter file, the regulators' from copies of the bench's decks run with ngspice outside sign-off on 2026-12-23.

| Node | Model of attempt 4 | Extracted regulator | Schematic regulator |
|---|---|---|---|
| VOUT | -0.0031 + 0.0165j | -0.0095 + 0.0033j | -0.0059 + 0.0035j |
| PG | 1.0471 - 0.0008j | 1.0475 - 0.0001j | 1.0473 - 0.0001j |
| node a | 0.8829 - 0.0417j | 0.8269 - 0.0576j | 0.8829 - 0.0419j |
| node d | 0.9981 - 0.0232j | 0.7945 - 0.0895j | 0.8611 - 0.0710j |
| IB_BST | not modelled | 0.305 + 0.105j | 0.202 + 0.075j |
| IB_S2 | 0.088 + 0.032j (schematic) | 0.134 + 0.045j | 0.088 + 0.032j |

The model's node d follows VIN, while in the circuit it carries only 0.79 (extracted) or 0.86 (schematic) of the ripple. The bias IB_BST of the boost sinks and IB_OTA of the tail follow VIN, so the sinks at d and a draw a current in step with the supply. With the core's nodes held at their levels, VIN draws 12.35 uA per volt in phase and 4.2 uA per volt in quadrature from node d, and the same from node a (extracted core, fast_hot, 1.6 V). At a the mirror returns the d share, so node a hardly moves. At d the current flows through the mirror diode (g_md 60.7 uS) and lowers the ripple of d by about a fifth. C_F then draws a fifth less supply current, and the trim settles on a smaller C_B code. The model lacked this current, so at the trimmed code its injector overcancelled. Added at d and a to the model of attempt 4, it moves the model from -35.5 to -45.0 dB at code 3 and its best code from 6 to 4. The mirror boost was doubled after attempt 4, which doubled the sinks' transconductance and this current. The extraction raises the bias ripple by about half over the schematic (IB_BST 0.305 against 0.202 per volt), and the model took its parameters from the leaf schematics.

The loop is not the cause. Broken at TAP at fast_hot, 1.6 V, 20 mA, the model of attempt 4 crosses unity at 1.91 MHz with 101.7 degrees, the model of attempt 7 at 1.86 MHz with 102.4 degrees, and the extracted regulator at 1.71 MHz with 98.1 degrees (`signoff sim signoff/ldo.toml stability --corner fast_hot --at mode=1 --at iload=0.02 --at vdd=1.6`, 2026-12-23). Both models have 25.0 to 25.3 dB of loop gain at 100 kHz. The models' figures come from their equations solved outside sign-off.

### 7.3 Attempts

Each attempt is a model and bench change. Every figure is from `signoff sim signoff/ldo.toml model --corner CORNER --samples 0 -j 1` on 2026-12-23, at VIN 1.6 / 2.0 V, unless stated.

| Attempt | Change | tt (dB) | slow_cold (dB) | fast_hot (dB) | Side effect |
|---|---|---|---|---|---|
| 5 | the bench takes the core's parameters from the extracted ldo_core run alone with d, a, zc, PG, VOUT_CF and TAP held at the regulator's levels, one source driven at a time at 100 kHz; the model gets the measured couplings between its nodes (mean of both directions) and the supply current of the sinks at d, a and PG | not run | not run | 4.20 at 1.6 V (model -44.12 dB), from psr_run on that run's parameter file | the model now 4.2 dB deeper than the extracted regulator |
| 6 | attempt 5 with g_tail, the current into d per volt at a through the pair's common tail (0.225 uS at fast_hot, 1.6 V); without it the held-node admittances, solved with the pass device and the load outside sign-off, give -45.9 dB instead of -39.7 dB | 0.55 / 0.97 | not measured | 0.64 / 1.73 | at VIN 2.0 V (tt, fast_hot) the model's gate loop has a growing pair of poles near 27 MHz, so its 2.0 V figures come from an oscillating model and are not rejections; the slow_cold run read model files changed while it ran |
| 7 | attempt 6 with the couplings kept in both directions (M5 couples a into PG with 88 fF and PG into a with 9 fF at fast_hot, 1.6 V); psr_run stops when more than a tenth of VOUT is not at the drive frequency | 0.11 / 0.07 | 0.05 / 0.14 | 0.08 / 0.11 | every psr_run settled; at VIN 2.0 V the gate-loop poles of the model's equations lie near 27 MHz with a real part of -0.17 MHz (tt) and -0.28 MHz (fast_hot), so the model's supply gain peaks by more than 50 dB there, where the circuit peaks by 20 dB at tt |

Attempt 7 is kept.

### 7.4 Status

The row is met at the three corners and both VIN, worst 0.14 dB at slow_cold, 2.0 V. The figures of attempt 7 are given below, in dB at VIN 1.6 / 2.0 V.

| Corner | Model | Extracted regulator |
|---|---|---|
| tt | -36.40 / -37.57 | -36.51 / -37.64 |
| slow_cold | -34.86 / -35.85 | -34.81 / -35.71 |
| fast_hot | -39.84 / -39.68 | -39.92 / -39.57 |

The model now reproduces the extracted core's admittances between its nodes at 100 kHz, but for the quadrature part of the pair's transconductance (a lag of 2 degrees from TAP, 0.01 dB at 100 kHz). Its gate loop is far less damped than the circuit's, because the admittances are taken at 100 kHz and the loop resonates near 27 MHz, so the model's supply gain there is not a figure of the circuit.

## 8. After the Miller capacitor

### 8.1 Change

The gate loop was compensated with C_X = 8 pF from PG to VOUT across the pass device, R_Z of 92 um (about 24 kOhm) and C_C of 47 units (Regulation loop, section 6). The model takes R_Z and C_C from the held extracted core as before, so they follow the new values without a change. C_X is now a named capacitor of the model (parameter cx), probed from the MIM units of ldo_pass alone, and C_gd is the rest of the pass stage's capacitance from PG to VOUT. The pass probe of attempt 7 would have read C_X into C_gd, and the sum is the same, so this is not an attempt on the row.

### 8.2 Status

The row is met at the three corners and both VIN, worst 0.23 dB at tt, 2.0 V. Each figure comes from `signoff sim signoff/ldo.toml model --corner CORNER --samples 0 -j 1` on 2026-12-24 (tt at 00:05, slow_cold at 00:12 and fast_hot at 00:17 UTC), on the circuit with C_X, and is given below in dB at VIN 1.6 / 2.0 V.

| Corner | C_B code | Model | Extracted regulator | Error |
|---|---|---|---|---|
| tt | 4 / 4 | -36.89 / -37.61 | -36.82 / -37.37 | 0.08 / 0.23 |
| slow_cold | 4 / 4 | -34.03 / -35.22 | -34.04 / -35.16 | 0.01 / 0.06 |
| fast_hot | 3 / 3 | -38.69 / -38.91 | -38.87 / -38.92 | 0.17 / 0.01 |

With C_X the model's gate loop is no longer the artefact of attempt 7. At the six points its closed-loop poles lie at 13.8 to 17.4 MHz with a real part of -7.3 to -7.7 MHz (Q 0.92 to 1.18), where attempt 7 had a real part of -0.17 MHz near 27 MHz. Broken at C_F's VOUT plate at tt, 2.0 V, it crosses unity at 12.0 MHz with 62.3 degrees, against 11.9 MHz and 63.6 degrees for the extracted regulator (Regulation loop, section 6). The model's supply gain peaks at +10.0 to +20.0 dB near 22 MHz, against +5.1 dB for the extracted regulator at tt, 2.0 V. The excess comes from the sinks' supply current at d and a, whose capacitance C_sv is taken at 100 kHz and grows with frequency in the model, while the circuit's current falls above 1 MHz. With C_sv at d and a set to zero the peak reads +4.4 to +5.8 dB. These figures come from the model's equations linearized at the operating point of each run's parameter file and solved outside sign-off, which give the run's 100 kHz figure within 0.01 dB. The supply current is described in Real-number model, section 7.

The records of the model were made again on the parameter files of these three runs with `python3 model/records.py RUN --jobs 1` on 2026-12-24 (Records of the real-number model). Every run settled. At tt, VIN 2.0 V and 20 MHz, where no code had settled with a 10 mV sine on the model of attempt 7, psr_run now reads +15.51 dB with a 0.1 mV sine and +14.85 dB with a 10 mV sine at code 4. The highest figure of the sweep is +15.68 dB, at 20 MHz, VIN 2.0 V and code 7.
