PureBandFront irr: LO chain and both mixers, image rejection at 1575.00 MHz
.include stimulus.spice
.include ../cells/wires.spice

* LNA output impedance per side (lna bench, lna_rout_ohm at tt), and the tone's differential EMF
.param rlna=69
.param vemf=20m

vdd vdd 0 {vdd}
ven en 0 {vdd}

* RF from the LNA's output impedance
vemfp emfp 0 sin(0 {vemf/2} 1575e6)
vemfn emfn 0 sin(0 {-vemf/2} 1575e6)
rsp emfp rfp {rlna}
rsn emfn rfn {rlna}

xlo2 lo2pad_p lo2pad_n lo2_source

* ammeters: divider, buffers, LO bias and the quads' output currents
vsdiv vdd vdddiv 0
vslo vdd vddlo 0
vslob vdd vddlob 0
vsip ifip_q ifip_l 0
vsin ifin_q ifin_l 0
vsqp ifqp_q ifqp_l 0
vsqn ifqn_q ifqn_l 0

xbias vdd 0 en ib_lna vb_mix vc_mix ib_div bias
xmixi vdd 0 rfp_i rfn_i fip_m fin_m ifip_m ifin_m vb_i vc_i mixer
xmixq vdd 0 rfp_q rfn_q fqp_m fqn_m ifqp_m ifqn_m vb_q vc_q mixer
xlobias vddlob 0 en ib_div_lb vck_lb vlow_lb vsense lo_bias
xlo vddlo vdddiv 0 en lo2p lo2n ib_div_lo vck vlow fip fin fqp fqn ifip_q ifin_q ifqp_q ifqn_q lo_core

* wiring between the cells, as at the top level
xwrf rfp rfn rfp_i rfn_i rfp_q rfn_q 0 rf_lines
xwi fip_m fin_m fip fin ifip_l ifin_l ifip_m ifin_m ifip ifin 0 mixer_lines
xwq fqp_m fqn_m fqp fqn ifqp_l ifqn_l ifqp_m ifqn_m ifqp ifqn 0 mixer_lines
xwbias vb_mix vc_mix vb_i vc_i vb_q vc_q ib_lna ib_lna_lna 0 bias_lines
xwlo ib_div ib_div_lb ib_div_lo vck_lb vck vlow_lb vlow vsense lo2pad_p lo2pad_n lo2p lo2n 0
+ lo_lines

* the LNA's bias output, loaded by its own reference at the far end of its line
xlnaref1 ib_lna_lna ib_lna_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref2 ib_lna_lna ib_lna_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref3 ib_lna_lna ib_lna_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref4 ib_lna_lna ib_lna_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref5 ib_lna_lna ib_lna_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

xloadi ifip ifin if_load
xloadq ifqp ifqn if_load

* the I latch starts a little off balance, so the divider's phase is defined
.ic v(xlo.ip)=1.65 v(xlo.in)=1.45

.save v(emfp) v(emfn) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vsdiv) i(vslo) i(vslob) i(vsip) i(vsin) i(vsqp) i(vsqn)
.tran 5p {tstop} {tsettle} 5p

.control
run

* supply currents, averaged over the measured periods
let span = tstop - tsettle
let qdiv = integ(i(vsdiv))
let qbuf = integ(i(vslo))
let qlob = integ(i(vslob))
let qquad = integ(i(vsip) + i(vsin) + i(vsqp) + i(vsqn))
let idiv_ma = qdiv[length(qdiv) - 1] / span * 1000
let ibuf_ma = qbuf[length(qbuf) - 1] / span * 1000
let ilobias_ma = qlob[length(qlob) - 1] / span * 1000
let iquad_ma = qquad[length(qquad) - 1] / span * 1000
echo "idiv_ma = $&idiv_ma"
echo "ibuf_ma = $&ibuf_ma"
echo "ilobias_ma = $&ilobias_ma"
echo "iquad_ma = $&iquad_ma"

let emf = v(emfp) - v(emfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
set wr_singlescale
set wr_vecnames
wrdata if.txt emf ifi ifq
.endc
.end
