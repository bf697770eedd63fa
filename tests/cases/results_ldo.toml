# ---------------------------------------------------------------
# results_ldo.toml  rows of the made-up run for results_table.py
# ---------------------------------------------------------------

name = "ldo"

[library]
cells = ["ldo_core", "ldo_divider", "ldo_pass"]

[[cell]]
name   = "ldo_core"
layout = "build/gds/ldo_core.gds"

[[spec]]
name   = "function"
figure = "function.vout_error_mv"
max    = 20
unit   = "mV"

[[spec]]
name   = "vout_trimmed_min"
figure = "dc.vout_min_v"
min    = 1.18
unit   = "V"
at     = { mode = [1, 0] }

[[spec]]
name   = "vout_trimmed_max"
figure = "dc.vout_max_v"
max    = 1.22
unit   = "V"
at     = { mode = [1, 0] }

[[spec]]
name    = "vout_trimmed_min_mismatch"
figure  = "dc.vout_min_v"
min     = 1.18
unit    = "V"
samples = 10
at      = { mode = [1, 0] }

[[spec]]
name    = "vout_trimmed_max_mismatch"
figure  = "dc.vout_max_v"
max     = 1.22
unit    = "V"
samples = 10
at      = { mode = [1, 0] }

[[spec]]
name   = "psr_100k"
figure = "psr.psr_100k_db"
max    = -30
unit   = "dB"
at     = { vdd = [1.6, 2.0] }

[[spec]]
name   = "psr_peak"
figure = "psr.psr_peak_db"
max    = 0
unit   = "dB"

[[spec]]
name   = "pm_full"
figure = "stability.pm_deg"
min    = 45
unit   = "deg"
at     = { mode = 1, iload = [5e-5, 2e-2] }

[[spec]]
name   = "gate_loop_pm"
figure = "gate_loop.pm_deg"
min    = 45
unit   = "deg"

[[spec]]
name    = "iq_low"
figure  = "iq.iq_low_ua"
max     = 45
unit    = "uA"
corners = ["tt"]
reason  = "the specification states ground current at the typical corner only"

[[spec]]
name    = "iq_low_mismatch"
figure  = "iq.iq_low_ua"
max     = 45
unit    = "uA"
samples = 10

[[spec]]
name   = "startup_full"
figure = "startup.t90_full_us"
max    = 20
unit   = "us"

[[spec]]
name   = "model_psr"
figure = "model.psr_error_db"
max    = 3
unit   = "dB"
at     = { vdd = [1.6, 2.0] }
