include = "tests/cases/crossings_limits.toml"

[library]
cells = ["bgcore", "startup", "rangenet", "buffer"]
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
