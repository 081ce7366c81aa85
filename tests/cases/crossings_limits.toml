kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test input"

[[corner]]
name = "tt_3v3_27c"
process = "tt"
vdd = 3.3
temp = 27
params = { vdl = 1.2 }

[[corner]]
name = "ss_3v0_m40c"
process = "ss"
vdd = 3.0
temp = -40
params = { vdl = 1.08 }

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 30
unit = "us"

[[spec]]
name = "drift_06_typical"
figure = "drift.box_ppm"
max = 30
unit = "ppm/C"
corners = ["tt_3v3_27c"]
reason = "stretch at typical"
stretch = true

[[spec]]
name = "psrr_dc"
figure = "psrr.dc_db"
min = 50
unit = "dB"
