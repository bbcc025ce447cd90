# ---------------------------------------------------------------------------
# limits.toml   Rows of the run_figures test case
# ---------------------------------------------------------------------------
[[spec]]
name   = "gain"
figure = "macro.gain_db"
min    = -3.6
max    = -2.4
unit   = "dB"

[[spec]]
name    = "rejection"
figure  = "psrr.rejection_db"
min     = 40
unit    = "dB"
samples = 3
corners = ["tt", "ss_cold"]

[[spec]]
name    = "current"
figure  = "wake.idd_ma"
max     = 1.0
unit    = "mA"
corners = ["tt"]

[[spec]]
name    = "model"
figure  = "model.gain_err_db"
min     = -0.5
max     = 0.5
unit    = "dB"
