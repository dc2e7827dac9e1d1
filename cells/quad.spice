* PMOS switching quad, saturated when on; a switch conducts while its gate is low
.subckt quad VDD FP FN IFP IFN LOP LON

* 0.62 mA each at gm/ID 10 and L 0.18 (6 uA/um at tt): 1/gm about 165 ohm against 950 ohm of tank.
* The folding nodes take the inner diffusions, which keeps the tank capacitance down.
xpp IFP LOP FP VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=10 ad=17.4 as=14.5 pd=123.48 ps=102.9
xpn IFN LON FP VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=10 ad=17.4 as=14.5 pd=123.48 ps=102.9
xnp IFP LON FN VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=10 ad=17.4 as=14.5 pd=123.48 ps=102.9
xnn IFN LOP FN VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=10 ad=17.4 as=14.5 pd=123.48 ps=102.9
.ends quad
