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

## Final circuit

With the mode-change filter and its bypass added to ldo_bias, the clean-clone CI run of 2026-12-23 11:47 UTC reads an error of 0.88 / 2.22 dB at tt, 0.32 / 1.11 dB at slow_cold and 2.21 / 4.42 dB at fast_hot (VIN 1.6 / 2.0 V), with the kept model of attempt 2. The row misses only at fast_hot, 2.0 V. No attempt was made on this circuit.
