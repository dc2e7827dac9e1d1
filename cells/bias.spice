* Bias: constant-gm core, V/R core, mixer replica, start-up and enable
.subckt bias VDD VSS EN IB_LNA VB_MIX VC_MIX IB_DIV

* enable
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* constant-gm core, S = 4
* The pair runs at a gm/ID of about 12 at L 4, like the transconductors, so their gm follows
* the pair's over temperature and process. A pair deeper in square law left the copies 12 %
* short of gm*Rref at ss_cold. 91 uA a branch at tt.
* xm2 sits in an isolated p-well with its body on its source, out of the gm relation.
xm1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=4 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm2 pg ng sref sref sky130_fd_pr__nfet_01v8 w=448 l=4 nf=56 ad=64.96 as=67.28 pd=464.24 ps=480.82
* Rref is one of the mixer's IF load units, so gm*RL holds over the poly corners
xrref sref VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
* The PMOS mirror dominates the outputs' mismatch, hence L 2 and 192 um^2 a device. Its
* |Vth| is about 1 V at this length, so it is wide to keep xm2 saturated at 1.62 V and -40 C.
xm3 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xm4 ng pg VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
* The PMOS gate line runs about 200 um past the mirror outputs, met2 0.5 um at 0.0843 fF/um
* (Magic's extraction of straight lines, the wire_lines cell).
cwpg pg VSS 16.9f

* start-up
* kick pulls both PMOS gate lines low until both cores carry current (xsense on ng, xsense2
* on vrr), so neither zero-current state is a DC solution. The weak pull-up is gated by EN.
xpull kick enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick ng kmid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsense2 kmid vrr VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkoff kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick pg kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick2 vpg kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LNA reference current, 425 uA at tt into five input fingers: 5.0 mA in the LNA, which keeps
* the drawn LO core's extra buffer current inside the supply budget
xolna IB_LNA pg VDD VDD sky130_fd_pr__pfet_01v8 w=448 l=2 nf=56 ad=64.96 as=67.28 pd=464.24 ps=480.82

* mixer replica
* Three quarters of one transconductor with the same cascode; a half-size replica left the
* mixer current 3.2 % a sigma over mismatch. Its gate sits on the cascode's drain (a low-voltage
* cascode mirror), so its drain and the transconductors' share VC_MIX less one Vgs.
xorep vbx pg VDD VDD sky130_fd_pr__pfet_01v8 w=792 l=2 nf=99 ad=116 as=116 pd=829 ps=829
xcrep vbx vcx rdrain VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
xgrep rdrain vbx VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.18 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9

* cascode gate line
* A narrow diode at one core current sets VC_MIX, which leaves the transconductor drains at
* 0.3 to 0.6 V over the corners. Its exact value does not matter, as the replica shares it.
xovc vcx pg VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xvc vcx vcx VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RC filters keep LO and RF pickup off the shared lines
xrvb vbx VB_MIX VSS sky130_fd_pr__res_high_po w=0.69 l=20
xcvb VB_MIX VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrvc vcx VC_MIX VSS sky130_fd_pr__res_high_po w=0.69 l=20
xcvc VC_MIX VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* V/R core
* xamp and the PMOS mirror drive Rdiv until xvr, fed by its own copy of the loop current,
* carries it with its gate at the top of Rdiv, so IB_DIV is Vgs/Rdiv. Rdiv is the latch load's
* poly. A single Vgs in the stack keeps it working at 1.62 V and -40 C.
* The 20 pF on vrx is the dominant pole. xpd matches xpr so that the pole at vpg sits well
* above the crossover, and the long xamp keeps the loop gain down.
xovr vrx vpg VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xvr vrx vrr VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcvr vrx VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xamp vpg vrx VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd vpg vpg VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xpr vrr vpg VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xrdiv vrr VSS VSS sky130_fd_pr__res_high_po w=2.85 l=71.5
xodiv IB_DIV vpg VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* vpg to its four PMOS, 120 um of met2 0.5 um at 0.0843 fF/um
cwvpg vpg VSS 10.1f

* power-down clamps
* Every gate line and every output goes to its rail, so no off-leakage is mirrored up.
xcpg pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcng ng enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvpg vpg EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvrx vrx enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvbx vbx enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvcx vcx enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclna IB_LNA enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclvb VB_MIX enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclvc VC_MIX enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdiv IB_DIV enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
