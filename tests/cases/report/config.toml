include = "tests/cases/report/limits.toml"

[[spec]]
name = "if_common_mode"
figure = "chain.if_cm_v"
min = 0.25
max = 0.8
unit = "V"
about = "IF common mode"

[[spec]]
name = "gain_sigma"
figure = "chain.gain_i_db"
max = 0.25
statistic = "sigma"
samples = 3
unit = "dB"
about = "Gain sigma"
