# made-up IP

Text ahead of the table.

<!-- results: begin, written by tools/results_table.py -->

The main rows are given below from the run of doc/results.md, the
made-up run of the tests, whose verdicts were FAIL for
tests/cases/results_ldo.toml and PASS for
tests/cases/results_ldo_core.toml. The figure is the worst point of the
row at its worst corner, and the worst sample is the worst of the row's
mismatch samples at tt.

| Row | Limit | Worst corner | Figure | Worst sample | Netlist | Status |
|---|---|---|---|---|---|---|
| function | at most 20 mV | slow_cold | 13.2 mV | not sampled | ldo_core extracted | met |
| vout_trimmed_min | at least 1.18 V | slow_cold | 1.185 V | 1.186 V | ldo_core extracted | met |
| vout_trimmed_max | at most 1.22 V | slow_cold | 1.212 V | 1.224 V | ldo_core extracted | met, samples open |
| psr_100k | at most -30 dB | slow_cold | -34.8 dB | not sampled | ldo_core extracted | met |
| psr_peak | at most 0 dB | fast_hot | 1.4 dB | not sampled | ldo_core extracted | fail |
| pm_full | at least 45 deg | fast_hot | 45.1 deg | not sampled | ldo_core extracted | met |
| gate_loop_pm | at least 45 deg | not run |  | not sampled | ldo_core extracted | not run |
| iq_low | at most 45 uA | tt | 44.2 uA | 46.1 uA | ldo_core extracted | met, samples open |
| startup_full | at most 20 us | slow_cold | 11.1 us | not sampled | ldo_core extracted | met |
| model_psr | at most 3 dB | fast_hot | 4.44 dB | not sampled | model, ldo_core extracted | open |
| injection_gain | at least 1500 nA/V, at most 2250 nA/V | slow_cold | 2074 nA/V | not sampled | ldo_core extracted | met |

Every cell that the Netlist column does not name as extracted
(ldo_divider, ldo_pass) is simulated from its schematic. A model row
compares the real-number model with the regulator on the same netlists.

<!-- results: end -->

Text after the table.
