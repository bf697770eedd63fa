The parameter files are read from build/signoff/ldo/spec/model/tt_vdd_1.6/model_params.txt.
The kit is found under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout, as the kit notes describe.
The model records a run as <run folder>/<corner>_vdd_<VIN>/model_params.txt.
The source of matplotlib is at https://matplotlib.org/ and https://github.com/matplotlib/matplotlib.
The error read 0.88 / 2.22 dB at tt (VIN 1.6 / 2.0 V), and the gain is 2074 nA/V.
make plot-run, 2026-12-23 16:18 UTC
| psr_100k | at most -30 dB | -36.51 | -34.81 | -39.57 | | -33.53 / -34.01 / -35.48 | met |
The figure is redrawn by `make plots` from build/plots/run, and the CI script is .ci/run.
The injector current s N C_B VIN cancels the supply current, and TRIM_CB[2:0] sets C_B.
The step and/or the ramp are given in mV/us, and the output is 1.20 V.
