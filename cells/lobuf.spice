* LO buffer: self-biased inverter, then a tapered chain to the quad gates
.subckt lobuf VDD VSS EN VLOW IN OUT

* input coupling and self-bias, 20 kohm by 300 fF: 6 ns
xcin IN in1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrfb out1 in1 VSS sky130_fd_pr__res_high_po w=0.35 l=19.1

* first stage, biased at its trip point; wide, because at ss_cold it runs near subthreshold
xp1 out1 in1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn1 out1 in1 foot VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* enable: EN low opens the foot and pulls out1 high, so OUT parks at VDD
xen foot EN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpark out1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The second stage is a scaled copy of the first, foot included, so its trip point sits where
* the first stage biases out1; a plain inverter there trips about 70 mV lower and stalls the
* chain at ss_cold. It is smaller than the first for gain.
xp2 out2 out1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2 out2 out1 foot2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfoot2 foot2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* taper of about 2.3 a stage into the driver's 130 fF (inverter-delay table: fanout 2, 36 ps
* at tt and 51 ps at ss_hot)
xp3 out3 out2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn3 out3 out2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* L 0.18, because EN low leaves xp4 off across the whole supply, and at L 0.15 it leaked
* about 3 uA a chain at ff, 125 C
xp4 out4 out3 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.18 ad=13.92 as=13.92 pd=96.58 ps=96.58
xn4 out4 out3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* quad gate driver: the NMOS returns to VLOW, so the gate swings from VDD down to VLOW.
* Its gate drive is only VDD - VLOW, the switch's own Vsg (0.78 V at ff, 1.62 V, 125 C), so it
* sits in a deep n-well with its body at VLOW and is three times the PMOS.
xp5 OUT out4 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xn5 OUT out4 VLOW VLOW sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
.ends lobuf
