* LO core: divider, four LO buffer chains, both switching quads and the VLOW rail
.include divider.spice
.include lobuf.spice
.include quad.spice
.subckt lo_core VDD VSS EN LO2P LO2N IB_DIV FIP FIN FQP FQN IFIP IFIN IFQP IFQN

* reference, gm/ID 12 at L 0.25 (11.9 uA/um)
xref IB_DIV IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpb pb IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* clock bias: one tail-density VGS plus 50 uA in 5 kohm
xpck vck pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrck vck ncb VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xnck ncb ncb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcck vck VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

xdiv VDD VSS LO2P LO2N IB_DIV vck ip in qp qn divider

* VLOW rail
* xrep is a fifth of a quad switch, so an on switch carries about five times its current.
* The gate drivers dump about 1.6 mA of gate charge into VLOW, which a plain diode cannot
* sink, so xshunt takes it, steered by the current loop xmon, xsa, xsb and xz. xrep then
* carries (40 x 275 uA - gate charge current) / 81, about 115 uA. The loop's dominant pole is
* VLOW on its 40 pF, and the pole at z lies near 800 MHz, well above the crossover.
xrep vlow vlow VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.18 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmon sa vlow VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.18 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsa sa sa VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb z sa VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpz z pb VDD VDD sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=10 ad=15.95 as=19.14 pd=112.9 ps=135.48
xz z z VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshunt vlow z VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xcvlow1 VDD vlow sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvlow2 VDD vlow sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* buffer chains
xbip VDD VSS EN vlow ip gip lobuf
xbin VDD VSS EN vlow in gin lobuf
xbqp VDD VSS EN vlow qp gqp lobuf
xbqn VDD VSS EN vlow qn gqn lobuf

* quads: a switch conducts while its divider output is high
xqi VDD FIP FIN IFIP IFIN gip gin quad
xqq VDD FQP FQN IFQP IFQN gqp gqn quad

* estimated wire loads, removed once the core is drawn
cwip ip VSS 10f
cwin in VSS 10f
cwqp qp VSS 10f
cwqn qn VSS 10f
cwgip gip VSS 20f
cwgin gin VSS 20f
cwgqp gqp VSS 20f
cwgqn gqn VSS 20f
cwfip FIP VSS 15f
cwfin FIN VSS 15f
cwfqp FQP VSS 15f
cwfqn FQN VSS 15f
cwifip IFIP VSS 10f
cwifin IFIN VSS 10f
cwifqp IFQP VSS 10f
cwifqn IFQN VSS 10f
.ends lo_core
