* test input written for tests/test_fingers.py: two fingers of one device (one turned), a
* single device, a device of another width on the same nets, and wiring capacitors
.subckt cell A B C VSS
X0 A B C VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 C B A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X2 A C VSS VSS sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X3 A B C VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X4 A B sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 A VSS 1e-15
Cw1 B C 2e-16
.ends cell
