* Bias: constant-gm core, V/R core, mixer replica, start-up and enable
.subckt bias VDD VSS EN IB_LNA VB_MIX VC_MIX IB_DIV

* enable
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* constant-gm core, S = 4, cascoded
* The pair runs at a gm/ID of about 12 at L 4, like the transconductors, so their gm follows
* the pair's over temperature and process. A pair deeper in square law left the copies 12 %
* short of gm*Rref at ss_cold. About 94 uA a branch at tt.
* xm2 sits in an isolated p-well with its body on its source, out of the gm relation.
* Every core device has a cascode, so no drain in the core moves with VDD: without them xm2 had
* 0.27 V of drain at 1.62 V, and the core current rose 3.4 to 4.1 % from 1.62 to 1.98 V.
xm1 n1 ng VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=4 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm2 n2 ng sref sref sky130_fd_pr__nfet_01v8 w=448 l=4 nf=56 ad=64.96 as=67.28 pd=464.24 ps=480.82
* NMOS cascodes at L 1, gates on ngc
xm1c ng ngc n1 VSS sky130_fd_pr__nfet_01v8 w=112 l=1 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm2c pgc ngc n2 VSS sky130_fd_pr__nfet_01v8 w=448 l=1 nf=56 ad=64.96 as=67.28 pd=464.24 ps=480.82
* Rref is four of the mixer's IF load units, two in series twice, so gm*RL holds over the poly
* corners; one unit alone moved the core current by 0.85 % a sigma over mismatch
xrref1 sref rr1 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
xrref2 rr1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
xrref3 sref rr2 VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
xrref4 rr2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=7.51
* Rn lifts the NMOS cascode line about 0.2 V above ng (the drain voltage of xm1 and xm2);
* I*Rn follows 1/(mu*R) under the constant-gm law, 0.15 to 0.3 V over the corners
xrn ngc ng VSS sky130_fd_pr__res_high_po w=2.85 l=16
* The PMOS mirror is low-Vt: a 1.8 V PMOS at L 2 needs about 1.3 V of Vsg at -40 C, which left
* no room under it for the NMOS cascode at 1.62 V. Its cascodes are long and wide, because
* xm4c's drain (ngc) does not follow VDD while xm3c's (pgl) does, and at L 0.5 the core still
* moved 1.2 % over the supply. The low-Vt PMOS matches worse than the nfet, so the mirror is
* 1536 um^2 a device: at 384 um^2 it gave the core 1.3 % of its 1.6 % sigma.
xm3 p3 pgl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=384 l=4 nf=48 ad=55.68 as=58.00 pd=397.92 ps=414.50
xm4 p4 pgl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=384 l=4 nf=48 ad=55.68 as=58.00 pd=397.92 ps=414.50
xm3c pgl pgc p3 VDD sky130_fd_pr__pfet_01v8_lvt w=768 l=2 nf=96 ad=111.36 as=113.68 pd=795.84 ps=812.42
xm4c ngc pgc p4 VDD sky130_fd_pr__pfet_01v8_lvt w=768 l=2 nf=96 ad=111.36 as=113.68 pd=795.84 ps=812.42
* Rp drops the PMOS cascode line about 0.2 V under pgl, the drain voltage of xm3 and xm4
xrp pgl pgc VSS sky130_fd_pr__res_high_po w=2.85 l=16
* ng and ngc run about 150 um each to the four NMOS groups, met2 0.5 um at 0.0843 fF/um
* (Magic's extraction of straight lines, the wire_lines cell)
cwng ng VSS 12.6f
cwngc ngc VSS 12.6f

* output lines
* Low-Vt PMOS at L 2 loses about 2 % of current over 0.36 V of drain voltage, so the copies
* mirror from standard PMOS diodes fed by cascoded NMOS copies of xm1; their drains match xm1's.
* pg: the mixer replica and the cascode line. Its gate line runs about 200 um past the mirror
* outputs, met2 0.5 um at 0.0843 fF/um.
xm5 n5 ng VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=4 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm5c pg ngc n5 VSS sky130_fd_pr__nfet_01v8 w=112 l=1 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm6 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=99.6 l=2 nf=12 ad=14.44 as=16.85 pd=103.08 ps=120.26
cwpg pg VSS 16.9f
* plna: the LNA reference alone. xolna has only 0.4 V of drain at ff, 125 C and 1.62 V, so it
* is at L 4 and wide, which halves its current's rise over the supply against L 2.
xm7 n7 ng VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=4 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm7c plna ngc n7 VSS sky130_fd_pr__nfet_01v8 w=112 l=1 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm8 plna plna VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=4 nf=50 ad=58.00 as=60.32 pd=414.50 ps=431.08
* plna to xolna, 100 um of met2 0.5 um at 0.0843 fF/um
cwplna plna VSS 8.4f

* start-up
* kick pulls both cores' PMOS gate lines low until both cores carry current (xsense on ng,
* xsense2 on vrr), so neither zero-current state is a DC solution. The weak pull-up is gated by
* EN. The core's pull-down is at L 1: at L 0.5 the operating point at ss_cold converged only by
* ngspice's transient fallback.
xpull kick enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick ng kmid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsense2 kmid vrr VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkoff kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick pgl kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick2 vpg kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LNA reference current, about 425 uA at tt into five input fingers: 5.0 mA in the LNA, which
* keeps the drawn LO core's extra buffer current inside the supply budget
xolna IB_LNA plna VDD VDD sky130_fd_pr__pfet_01v8 w=1792 l=4 nf=224 ad=259.84 as=262.16 pd=1856.96 ps=1873.54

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
xcpgl pgl EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcplna plna EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
