include = "tests/cases/report/limits.toml"

[[spec]]
name = "if_common_mode"
figure = "chain.if_cm_v"
min = 0.25
max = 0.8
unit = "V"
about = "IF common mode"
