* Constant-gm reference with static start-up and enable
.subckt bias VDD VSS EN IB_LNA VB_MIX IB_DIV

* enable
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, S = 4
* gm of xm1 = 1/Rref in square law; 48 uA a branch, 32 uA/um, gm/ID 7.7 at L 0.18
xm1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2 pg ng sref VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Rref is two of the mixer's IF load units in series, so gm*RL holds over the poly corners
xrref1 sref rmid VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
xrref2 rmid VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
* L 0.5 for mirror accuracy; wide enough that pg leaves xm2 0.3 V at 1.62 V
xm3 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down clamps: gate lines to the rails
xcpg pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcng ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* kick pulls pg low while ng is dead; xsense turns it off once the core carries current.
* The weak pull-up is gated by EN, so nothing flows in power-down.
xpull kick enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkoff kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick pg kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 2x the core current
xolna IB_LNA pg VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xodiv IB_DIV pg VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mixer gate bias: replica of xm1 at its own current density
xomix vbd pg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmvb vbd vbd VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
* RC filter keeps LO and RF pickup off the shared line
xrvb vbd VB_MIX VSS sky130_fd_pr__res_high_po w=0.69 l=20
xcvb VB_MIX VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xvboff VB_MIX enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
