# psr: rejection floor of the worst mismatch sample

## 1. Failure

After the gate loop was compensated with C_X, `signoff sim signoff/ldo.toml psr --corner CORNER -j 3` (extracted core, 2026-12-24) gave psr_100k in the worst of ten samples as -32.43 dB at tt and -34.17 dB at fast_hot, both in sample 2 at VIN 1.6 V, against the -34 dB that the project row psr_100k_mismatch_margin keeps (design review, R33). The locked row psr_100k_mismatch (-30 dB) is met. The clean-clone CI run of 2026-12-23 16:08 UTC, before C_X, read -34.95 dB in its worst sample at tt.

## 2. Cause

C_X is not the cause. The run deck of sample 2 at fast_hot, 1.6 V was copied and run with ngspice outside sign-off, once as made and once with the eight C_X units commented out of ldo_pass (2026-12-24). The trimmed rejection moved from -34.17 to -34.45 dB, and the rejection of each C_B code by at most 0.25 dB.

The trim's rejection against the C_B code n fits |r_0 + k n|^2 within 0.5 % at every code. The fit gives the part of the residual that no code can cancel, since it is orthogonal to the bank's step k.

| Run (fast_hot, 1.6 V, with C_X) | Step per code (dB) | Best code of the fit | Floor (dB) |
|---|---|---|---|
| nominal | -45.5 | 3.26 | -39.1 |
| sample 1 | -44.9 | 3.73 | -39.3 |
| sample 2 | -45.1 | 2.47 | -34.1 |
| sample 3 | -45.8 | 2.99 | -38.4 |

The bank's step is the same in every sample, so the injector and its mirror are not the spread. Sample 2 carries a residual 5 dB larger than the others in quadrature with the injected current, which a capacitor bank cannot cancel. A supply current through a conductance has that phase. The boost sinks at nodes a and d take their bias from a current that follows VIN (model_psr.md, section 7.2), and the two sinks cancel only while they match, so their mismatch is the likely source. That was not isolated by a run.

## 3. Status

No attempt was made. With the longer second-stage sink M6 kept for the ground current (doc/notes/mismatch_bias.md), the clean-clone CI run of 2026-12-24 03:12 UTC reads -33.45 dB in sample 4 at tt, VIN 1.6 V, and the row stays open in the pending list with that figure. The floor of that sample was not fitted.
