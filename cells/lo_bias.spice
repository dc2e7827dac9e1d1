* LO bias: divider tail and clock bias, and the VLOW rail that sets the quad gates' low level
.subckt lo_bias VDD VSS EN IB_DIV VCK VLOW

* reference, gm/ID 12 at L 0.25 (11.9 uA/um); the latch tails in lo_core mirror it
xref IB_DIV IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpb pb IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* clock bias: one tail-density VGS plus 50 uA in 5 kohm
xpck VCK pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrck VCK ncb VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xnck ncb ncb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcck VCK VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* VLOW rail
* xrep is a fifth of a quad switch, so an on switch carries about five times its current.
* The gate drivers dump about 1.6 mA of gate charge into VLOW, which a plain diode cannot
* sink, so xshunt takes it, steered by the current loop xmon, xsa, xsb and xz. xrep then
* carries (40 x 275 uA - gate charge current) / 81, about 115 uA. The loop's dominant pole is
* VLOW on its 40 pF, and the pole at z lies near 800 MHz, well above the crossover.
xrep VLOW VLOW VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.18 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmon sa VLOW VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.18 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsa sa sa VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsb z sa VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpz z pb VDD VDD sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=10 ad=15.95 as=19.14 pd=112.9 ps=135.48
xz z z VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshunt VLOW z VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xcvlow1 VDD VLOW sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvlow2 VDD VLOW sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends lo_bias
