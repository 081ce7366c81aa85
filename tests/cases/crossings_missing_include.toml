include = "tests/cases/absent.limits.toml"

[[spec]]
name = "startup_overshoot"
figure = "startup.overshoot_pct"
max = 5
