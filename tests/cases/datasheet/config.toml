# A made-up configuration for the datasheet tests: the five corners and a few rows
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.62
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "conv_gain"
figure = "chain.gain_db"
min = 18.0
unit = "dB"

[[spec]]
name = "lna_nf"
figure = "lna.nf_db"
max = 4.5
unit = "dB"

[[spec]]
name = "image_rejection"
figure = "irr.irr_db"
min = 30.0
unit = "dB"
samples = 3
corners = ["tt", "ss_hot"]

[[spec]]
name = "image_rejection_cold"
figure = "irr.irr_db"
min = 30.0
unit = "dB"
samples = 3
corners = ["ss_cold"]

[[spec]]
name = "conv_gain_sigma_i"
figure = "chain.gain_i_db"
max = 0.25
statistic = "sigma"
unit = "dB"
samples = 3
corners = ["tt"]

[[spec]]
name = "supply_current"
figure = "chain.idd_ma"
max = 25.0
unit = "mA"
corners = ["tt"]

[[spec]]
name = "powerdown_current"
figure = "bias.ipd_ua"
max = 10.0
unit = "uA"

[[spec]]
name = "bias_startup"
figure = "bias.startup_us"
max = 5.0
unit = "us"

[[spec]]
name = "if_common_mode"
figure = "chain.if_cm_v"
min = 0.25
max = 0.8
unit = "V"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_db"
max = 1.0
unit = "dB"

[[spec]]
name = "input_p1db"
figure = "model.ip1db_dbm"
min = -25.0
unit = "dBm"
stretch = true
