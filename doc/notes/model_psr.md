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

Attempt 2 is kept. At 1.6 V the model then lies within 0.3 dB of the schematic regulator at tt and within 0.9 dB at fast_hot. The rest of the error at tt and fast_hot is the extraction's 0.8 to 2.3 dB and a model 2.4 to 4.0 dB too deep at 2.0 V.

## 4. Status

The row stays open. The worst figure is 12.47 dB at slow_cold, 2.0 V, where the model gives -53.1 dB against -40.6 dB and the schematic regulator -41.0 dB. There the trim chose C_B code 5. With sense sources in copies of the OTA, second-stage and injector netlists, the schematic's injector current reads 1.056 times the C_F current and lags it by 0.7 degrees, which the model reproduces to within 1.3 %. The model then sits close to a null of its own: g_md from 20 to 40 uS gives -54 to -59 dB, and g_sv from 0 to 30 uS gives -48 to -53 dB. The circuit's floor of about -41 dB at codes 4 and 5 must therefore come from a supply path that the model does not have. The bias currents of the OTA tail and of the boost sinks at nodes a and d also follow VIN (2.0 to 2.2 % ripple at IB_OTA at tt), and the capacitance of a, d and CGS to VSS is left out, so these are the next paths to add.
