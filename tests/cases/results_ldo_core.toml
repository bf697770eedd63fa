# ---------------------------------------------------------------
# results_ldo_core.toml  core row of the made-up run
# ---------------------------------------------------------------

name = "ldo_core"

[[cell]]
name   = "ldo_core"
layout = "build/gds/ldo_core.gds"

[[spec]]
name   = "injection_gain"
figure = "core_injection.iinj_na_per_v"
min    = 1500
max    = 2250
unit   = "nA/V"
