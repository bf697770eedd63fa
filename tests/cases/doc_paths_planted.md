The parameter files were read from /tmp/ci4/main/build/signoff/ldo/spec/model.
Every run went into `/tmp/wtC_runs/base_fast_hot` on that machine.
``psr_run +params=/work/main/build/signoff/ldo/spec/model/tt_vdd_2.0/model_params.txt +vin=2.0``
make plot-run, 2026-12-23 16:18 UTC, /work/main/build/plots/run
The kit was found under /opt/pdk/ihp-sg13g2 on that machine.
The log is kept in (/home/designer/runs/function.log).
| tt | 1.6 V | /root/build/signoff/ldo/spec/values.csv | 2026-12-23 |
KLayout stopped with FileNotFoundError on /tmp/via_stack_code_pre.py.
The figure footer read file:///work/main/build/plots/run/spec/psr.
The scratch files were left in ~/scratch/ldo_runs.
A scratch file in /tmp could not be found.
