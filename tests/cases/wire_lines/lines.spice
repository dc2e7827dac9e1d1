* wire_lines, written for the tests: 2 fF of ends on every line plus 0.05 + 0.01 i fF/um
.subckt wire_lines M1W05_100 M1W05_300 M1W05N_100 M1W05N_300 M2W05_100 M2W05_300 M2W05N_100 M2W05N_300 M3W1_100 M3W1_300 M3W1N_100 M3W1N_300 M3W2_100 M3W2_300 M3W2N_100 M3W2N_300 M3W2S_100 M3W2S_300 M3W4_100 M3W4_300 M4W2_100 M4W2_300 VSS
Cw0 M1W05_100 VSS 7e-15
Cw1 M1W05_300 VSS 1.7e-14
Cw2 M1W05N_100 VSS 8e-15
Cw3 M1W05N_300 VSS 2e-14
Cw4 M2W05_100 VSS 9e-15
Cw5 M2W05_300 VSS 2.3e-14
Cw6 M2W05N_100 VSS 1e-14
Cw7 M2W05N_300 VSS 2.6e-14
Cw8 M3W1_100 VSS 1.1e-14
Cw9 M3W1_300 VSS 2.9e-14
Cw10 M3W1N_100 VSS 1.2e-14
Cw11 M3W1N_300 VSS 3.2e-14
Cw12 M3W2_100 VSS 1.3e-14
Cw13 M3W2_300 VSS 3.5e-14
Cw14 M3W2N_100 VSS 1.4e-14
Cw15 M3W2N_300 VSS 3.8e-14
Cw16 M3W2S_100 VSS 1.5e-14
Cw17 M3W2S_300 VSS 4.1e-14
Cw18 M3W4_100 VSS 1.6e-14
Cw19 M3W4_300 VSS 4.4e-14
Cw20 M4W2_100 VSS 1.7e-14
Cw21 M4W2_300 VSS 4.7e-14
.ends wire_lines
