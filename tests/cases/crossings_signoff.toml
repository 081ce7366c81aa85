include = "tests/cases/crossings_limits.toml"

[library]
cells = ["bgcore", "startup", "trim", "rangenet", "buffer"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "bgcore"
layout = "build/gds/bgcore.gds"
extracted = "build/extracted/bgcore_core.spice"

[spice]
options = "method=gear reltol=1e-4 klu"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name = "startup_overshoot"
figure = "startup.overshoot_pct"
max = 5
unit = "%"

[[spec]]
name = "startup_overshoot_mismatch"
figure = "startup.overshoot_pct"
max = 5
unit = "%"
corners = ["ss_3v0_m40c", "tt_3v3_27c"]
samples = 30

[[spec]]
name = "startup_yield"
figure = "startup.settle_us"
max = 30
unit = "us"
samples = 30
statistic = "mean"

[[spec]]
name = "startup_typical"
figure = "startup.settle_us"
max = 20
unit = "us"
corners = ["tt_3v3_27c"]

[[spec]]
name = "core_current_drift"
figure = "drift.core_least_ua"
min = 4.4
max = 6.6
unit = "uA"
at = { temp = 27 }

[[spec]]
name = "erramp_gain"
figure = "core_loop.erramp_gain_db"
min = 80
unit = "dB"

[[spec]]
name = "startup_final_trim"
figure = "startup.final_error_pct"
max = 4
unit = "%"
at = { trimcode = [-32, 31] }

[[spec]]
name = "trim_step"
figure = "trim.step_pct"
max = 0.15
unit = "%"

[[spec]]
name = "trimmed_27c"
figure = "trim.trimmed_pct"
min = -0.1
max = 0.1
unit = "%"
corners = ["tt_3v3_27c", "ss_3v0_m40c"]
samples = 30
