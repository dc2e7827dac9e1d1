* LO buffer: differential-to-CMOS converter on one divider pair, then a taper to the quad gate
.subckt lobuf VDD VSS EN NB VLOW INP INN OUT

* converter, DC-coupled to the latches; the timing is decided on the divider's differential edge
xa dg INN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb o1 INP tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Low-Vt mirror: the inputs sit 0.23 V under VDD, so a standard PMOS diode (about 1.1 V of Vsg
* at ss, 1.62 V, -40 C) left the pair in triode. 16/0.35 also halves the 8/0.15 mirror's offset.
xla dg dg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlb o1 dg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail, 72/1 in six 12 um fingers: about 470 uA at tt from the IB_DIV reference (8/0.25).
* The converter's delay goes as its tail current, and with a 48/0.25 tail
* the four tails' mismatch was the largest term of the I/Q phase error (0.78 of 1.18 degrees
* rms over 21 irr draws at ss_cold). Six times the area and a lower gm/ID cut that share about
* threefold. At L 1 against the reference's 0.25 the copy's ratio is 13 to 15 % higher at
* -40 C and 11 % lower at 125 C than at 27 C.
xtail tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=1 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32

* enable: NB falls to VSS with EN low, and o1 parks at VDD, so OUT parks at VDD
xpark o1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* o1 swings from the tail node to VDD, so the first inverter trips above mid-supply
xp2 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* equal widths: the strong NMOS pulls the gate low earlier, against the mirror's slow release of o1
xp3 o3 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn3 o3 o2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* L 0.18, because EN low leaves xp4 off across the whole supply, and at L 0.15 it leaked
* about 3 uA a chain at ff, 125 C. Sized down with the driver it feeds (100 um of gate)
xp4 o4 o3 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.18 ad=9.28 as=9.28 pd=64.58 ps=64.58
xn4 o4 o3 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* quad gate driver: the NMOS returns to VLOW, so the gate swings from VDD down to VLOW.
* Its gate drive is only VDD - VLOW, the switch's own Vsg (0.78 V at ff, 1.62 V, 125 C), so it
* sits in a deep n-well with its body at VLOW and is more than three times the PMOS. The PMOS
* is small on purpose: the gate then rises (switch off) more slowly than the other gate falls,
* so the two switches of a pair overlap instead of leaving a gap, which carries more switch
* current and gain at ss, -40 C, and the pull-up fights xpd for less of each period (supply
* current). At 20 um the gates' high level stood 0 to 8 mV over 90 % of their swing from VLOW
* to VDD at ss, -40 C and under it at three crossings; 24 um leaves 31 mV or more (lo bench).
xp5 OUT o4 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xn5 OUT o4 VLOW VLOW sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* PMOS pull-down beside xn5, gate from the stage before: its Vsg is VLOW itself, largest where
* the PMOS switch is fast and xn5 slow (fs, 125 C), where xn5 alone left the gates near 1 V
xpd OUT o3 VLOW VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
.ends lobuf
