* LO bias: divider tail and clock bias, and the VLOW rail that sets the quad gates' low level
.subckt lo_bias VDD VSS EN IB_DIV VCK VLOW VSENSE

* reference, gm/ID 12 at L 0.25 (11.9 uA/um); the latch tails in lo_core mirror it
xref IB_DIV IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpb pb IB_DIV VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* EN low holds pb at VDD, so the standing current's 200 um mirror leaks nothing
xcpb pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock bias: one tail-density VGS plus 50 uA in 5 kohm
xpck VCK pb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xrck VCK ncb VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xnck ncb ncb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcck VCK VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* VLOW rail
* xrep is an eighth of a quad switch and senses VLOW on a line of its own (VSENSE). The switch
* sources sit about 25 mV below VDD on the folding coils and the gates spend part of each
* period in their edges, so a switch carries about 6.2 times xrep's current at tt.
* The integrator on w holds xrep at IB_DIV and sinks the standing current and all the gate
* charge through xshi. The proportional path sets the crossover, and its shunt stays at 0.4 mA
* whatever the LO does, so the pole at z does not move with the gate charge.
xrep sa VSENSE VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.18 ad=3.625 as=3.625 pd=25.58 ps=25.58
xsa sa sa VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58

* proportional path
* xsb sinks twice xrep's current and xpz sources twice IB_DIV, so at DC they nearly cancel and
* only xrep's signal reaches z. The diode's own quarter IB_DIV from xpzd sets the pole at z, and
* the 6 to 7 uA sigma of the xsb and xpz difference comes on top of it.
xsb z sa VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xpz z pb VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* diode's own current
xpzd z pb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 16 to 1 puts 0.4 mA in the shunt; xz is 2 um2 for matching
xz z z VSS VSS sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
xshunt VLOW z VSS VSS sky130_fd_pr__nfet_01v8 w=216 l=0.15 nf=16 ad=31.32 as=35.23 pd=220.6 ps=248.2

* integral path: xrep against IB_DIV
xsc w sa VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpw w pb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 7.7 pF keeps the PI zero well below the proportional crossover at the cold corners
xcw w VSS sky130_fd_pr__cap_mim_m3_1 w=62 l=62
xshi VLOW w VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* EN low holds VLOW at VDD. Both shunts are off then, and a floating VLOW would leak down and
* turn xrep fully on.
xcvl VLOW EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* standing current, five times IB_DIV, keeps both shunts on with LO2 idle
xpst VLOW pb VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=206 ps=226.6

xcvlow1 VDD VLOW sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvlow2 VDD VLOW sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* wire loads
* Per-length figures from Magic's extraction of straight lines (the wire_lines cell).
* VLOW bus past both shunts, the standing current and the 40 pF, 250 um of met3 4 um at 0.1315 fF/um
cwvlow VLOW VSS 32.9f
* pb to its seven PMOS, 200 um of met2 0.5 um at 0.0843 fF/um
cwpb pb VSS 16.9f
* the sense pin to xrep's gate and xz to the shunt's gate, 40 um each of met2 0.5 um at 0.0843 fF/um
cwsense VSENSE VSS 3.4f
cwz z VSS 3.4f
.ends lo_bias
