PureBandFront LNA curves: S11 and noise figure from 1.5 to 1.65 GHz
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/mixer.spice
.include board.spice

vdd vdd 0 {vdd}

* source EMF and board as in the lna bench
vemf emfp 0 dc 0 ac 1
xboard emfp 0 rfp rfn 0 board

xbias vdd 0 vdd ib_lna vb_mix vc_mix ib_div bias
xdivref ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlna vdd 0 rfp rfn outp outn ib_lna lna

* both mixers as the load
xmixi vdd 0 outp outn vdd vdd ifip ifin vb_mix vc_mix mixer
xmixq vdd 0 outp outn vdd vdd ifqp ifqn vb_mix vc_mix mixer

* KLU breaks .noise
.options sparse

.control
save v(emfp) v(outp) v(outn) v(xboard.ap) v(xboard.an) inoise_spectrum inoise_total onoise_total

op

* S11 into 100 ohm differential, and the gain from half the EMF, 1 MHz steps
ac lin 151 1500e6 1650e6
let vin = v(xboard.ap) - v(xboard.an)
let iin = (v(emfp) - v(xboard.ap) + v(xboard.an)) / 100
let zin = vin / iin
let s11_db = db((zin - 100) / (zin + 100))
let gain_db = db((v(outp) - v(outn)) / 0.5)
set wr_singlescale
set wr_vecnames
wrdata s11.txt s11_db gain_db
let s11_band = s11_db[70,81]
let s11_band_db = vecmax(s11_band)
echo "s11_band_db = $&s11_band_db"

* noise figure, source resistors at 290 K
let dtsource = 16.85 - $temp
alter @r.xboard.rsp[dtemp] = dtsource
alter @r.xboard.rsn[dtemp] = dtsource
noise v(outp, outn) vemf lin 151 1500e6 1650e6
setplot noise1
let nf_db = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
wrdata nf.txt nf_db
let nf_low_db = vecmin(nf_db)
let nf_high_db = vecmax(nf_db)
echo "nf_low_db = $&nf_low_db"
echo "nf_high_db = $&nf_high_db"
.endc
.end
