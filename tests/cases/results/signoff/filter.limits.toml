# Case for the results table: corners and rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "cutoff_high"
figure = "ac.fc_hi0_mhz"
min = 500
unit = "MHz"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "cutoff_low"
figure = "ac.fc_lo15_mhz"
max = 25
unit = "MHz"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "cm_level"
figure = "cmstep.vcm_frac"
min = 0.35
max = 0.65

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 30
unit = "dB"
samples = 3
corners = ["tt", "slow"]

[[spec]]
name = "test_power"
figure = "power.test_mw"
stretch = true
unit = "mW"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.fc_err_pct"
max = 8
unit = "%"
