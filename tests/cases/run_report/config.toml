# ---------------------------------------------------------------------------
# config.toml   Configuration of the run_figures test case
# ---------------------------------------------------------------------------
include = "tests/cases/run_report/limits.toml"

[[spec]]
name      = "spread"
figure    = "macro.gain_db"
min       = -3.6
max       = -2.4
unit      = "dB"
samples   = 8
statistic = "3sigma"
corners   = ["tt"]

[[spec]]
name    = "wake_late"
figure  = "wake_late.settle_us"
max     = 40
unit    = "us"
corners = ["ss_cold"]

[[spec]]
name    = "thd_stretch"
figure  = "thd.thd_dbc"
max     = -46
unit    = "dBc"
stretch = true
