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
| 4 | the second-stage sink also draws C_sv dV_IN/dt (model change), C_sv from M6's g_m times the quadrature ripple of its bias gate per VIN at 100 kHz, over omega, in the block run (57.1 fF at fast_hot, 2.0 V, 34 to 57 fF over the six points), runs final_tt, final_slow_cold and final_fast_hot | 0.86 / 0.18 | 0.76 / 0.36 | 0.47 / 0.55 | make model-test passes unchanged (sink_vin_cap 0 in the test file); the model is now 1.0 to 4.0 dB shallower than the schematic regulator |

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

The clean-clone CI run of 2026-12-23 15:34 UTC, on the circuit with the mirror boost doubled (load-step undershoot) and the EN clamps of the disabled core, reads an error of 4.44 dB at fast_hot and 1.6 V (model -35.48 dB, extracted regulator -39.92 dB), 2.16 dB at fast_hot 2.0 V, 2.98 / 2.29 dB at tt and 0.79 / 0.42 dB at slow_cold. The model is now shallower than the transistors, where attempt 4 had left it within 0.55 dB. The boost sinks' supply current into nodes a and d, which the model leaves out (section 5), grows with the boost current; whether it accounts for the new error was not traced. The row has four recorded attempts and stays pending with this figure.
