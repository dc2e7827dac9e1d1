PureBandFront LNA: noise figure, input match, gain and output impedance
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/mixer.spice
.include ../cells/wires.spice
.include board.spice

vdd vdd 0 {vdd}

* source EMF, its EN end at ground; the source resistors sit in the board model
vemf emfp 0 dc 0 ac 1
xboard emfp 0 rfp rfn 0 board

* bias cell, with the divider's reference on its other output
xbias vdd 0 vdd ib_lna vb_mix vc_mix ib_div bias
xdivref ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LNA on its own ammeter, behind the pin lines
vslna vdd vdd_lna 0
xwpin rfp rfn lnap lnan 0 pin_lines
xlna vdd_lna 0 lnap lnan outp outn ib_lna_lna lna

* both mixers as the load, folding nodes at VDD, on the top level's lines
* The ammeters split the output current between LNA and mixers for the output impedance.
vsp outp mixp 0
vsn outn mixn 0
xwrf mixp mixn mixip mixin mixqp mixqn 0 rf_lines
xwbias vb_mix vc_mix vb_i vc_i vb_q vc_q ib_lna ib_lna_lna 0 bias_lines
xmixi vdd 0 mixip mixin vdd vdd ifip ifin vb_i vc_i mixer
xmixq vdd 0 mixqp mixqn vdd vdd ifqp ifqn vb_q vc_q mixer

* test current into OUTP and out of OUTN, off until the output impedance run
iout outn outp dc 0 ac 0

* KLU breaks .noise
.options sparse

.control
save v(emfp) v(outp) v(outn) v(xboard.ap) v(xboard.an) v(xlna.gp) i(vslna) i(vsp) i(vsn) inoise_spectrum onoise_spectrum

op
let lna_gate_v = v(xlna.gp)
let lna_idd_ma = i(vslna) * 1000
echo "lna_gate_v = $&lna_gate_v"
echo "lna_idd_ma = $&lna_idd_ma"

* S11 into 100 ohm differential, from the differential voltage and current at the source
ac lin 23 1570e6 1581e6
let vin = v(xboard.ap) - v(xboard.an)
let iin = (v(emfp) - v(xboard.ap) + v(xboard.an)) / 100
let zin = vin / iin
let s11 = db((zin - 100) / (zin + 100))
let s11_db = vecmax(s11)
echo "s11_db = $&s11_db"

* gain from half the EMF to the differential output
ac lin 1 1575e6 1575e6
let lna_gain_db = db((v(outp) - v(outn)) / 0.5)
echo "lna_gain_db = $&lna_gain_db"

* noise figure, the source resistors at 290 K whatever the corner's temperature
let dtsource = 16.85 - $temp
alter @r.xboard.rsp[dtemp] = dtsource
alter @r.xboard.rsn[dtemp] = dtsource
noise v(outp, outn) vemf lin 1 1575.42e6 1575.42e6
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
echo "nf_db = $&nf_db"

* output impedance per side, the LNA alone: the mixers' share of the test current is removed
alter @vemf[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 1575e6 1575e6
let ilna = (2 - i(vsp) + i(vsn)) / 2
let zout = (v(outp) - v(outn)) / ilna / 2
let lna_rout_ohm = mag(zout)
echo "lna_rout_ohm = $&lna_rout_ohm"
.endc
.end
