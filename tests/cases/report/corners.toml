# test input written for tests/test_report.py: corners alone, as a second include

[[corner]]
name = "ss_cold_1v98"
process = "ss"
vdd = 1.98
temp = -40
