PureBandFront bias: start-up from a supply ramp and from EN, power-down current and gm*Rref
.include ../cells/purebandfront.spice
.include stimulus.spice

* Typical values at tt, with Rref (one IF load unit) at its tt value. Each corner scales
* them by its own Rref: the constant-gm outputs by (rref_tt/Rref)^2, IB_DIV by rref_tt/Rref.
* A start-up figure is printed only when every final current lies within 0.5 to 2 times its
* scaled value, so a dead reference never passes.
.csparam rref_tt=998.6
.csparam ib_lna_typ=500u
.csparam imix_typ=1.02m
.csparam ib_div_typ=100u

* supply ramp with EN high, EN low at 5 us and high again at 7 us; from 10 us the supply
* steps to 1.62 V and then to 1.98 V for the LNA current at both ends. EN steps with it, as a
* logic level from the same supply: an EN left below VDD half opens the PMOS clamps, whose
* leakage at 125 C pulls the gate lines up and hides the LNA current's rise.
vdd vdd 0 pwl(0 0 1u {vdd} 10u {vdd} 10.2u 1.62 11.5u 1.62 11.7u 1.98)
ven en 0 pwl(0 0 1u {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd} 10u {vdd} 10.2u 1.62 11.5u 1.62 11.7u 1.98)

* LO2 runs for 100 ns inside the power-down window, so the buffers' crowbar path is exercised
xlo2 lo2p lo2n lo2_source start=6.8u cycles=312

* the top level, with ammeters in the bias lines
vsbias vdd vdd_bias 0
xbias vdd_bias 0 en ib_lna vb_mix vc_mix ib_div bias
vslna ib_lna ib_lna_s 0
vsdiv ib_div ib_div_s 0
xlna vdd 0 rfp rfn rfop rfon ib_lna_s lna
xmixi vdd 0 rfop rfon fip fin ifip ifin vb_mix vc_mix mixer
xmixq vdd 0 rfop rfon fqp fqn ifqp ifqn vb_mix vc_mix mixer
xlobias vdd 0 en ib_div_s vck vlow vlow lo_bias
xlo vdd vdd 0 en lo2p lo2n ib_div_s vck vlow fip fin fqp fqn ifip ifin ifqp ifqn lo_core

* pins held at one DC level by the board's floating inductor
lmatch rfp rfn 7n
xloadi ifip ifin if_load
xloadq ifqp ifqn if_load

* copy of one mixer transconductor with its cascode, on the shared lines
vsmon vdd mon 0
xmonc mon vc_mix mond 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmon mond vb_mix 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* copy of one LNA input finger, its drain following the LNA's; gmr_lna_ref is the LNA's own
* reference finger, at its gate voltage
blfd lfd 0 v=v(xlna.dp)
xlfc lfd ib_lna_s 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the bench's own poly: one Rref unit and one latch load unit, each on 1 V
vrref rref 0 1
xrref rref 0 0 sky130_fd_pr__res_high_po w=2.85 l=7.51
vrlat rlat 0 1
xrlat rlat 0 0 sky130_fd_pr__res_high_po w=2.85 l=4

.save i(vdd) i(vsbias) i(vslna) i(vsdiv) i(vsmon) i(vrref) i(vrlat) v(vc_mix)
.save @m.xmon.msky130_fd_pr__nfet_01v8[gm] @m.xlfc.msky130_fd_pr__nfet_01v8[gm]
.save @m.xlna.xm1p.msky130_fd_pr__nfet_01v8[id] @m.xlna.xmref1.msky130_fd_pr__nfet_01v8[gm]
.tran 2n 13u 0 2n uic

.control
run
let ilna = i(vslna)
let idiv = i(vsdiv)
let imix = i(vsmon)
meas tran lna1 find ilna at=4.9u
meas tran div1 find idiv at=4.9u
meas tran mix1 find imix at=4.9u
meas tran lna2 find ilna at=9.9u
meas tran div2 find idiv at=9.9u
meas tran mix2 find imix at=9.9u
meas tran ipd avg i(vdd) from=6.85u to=6.9u
meas tran ipd_static avg i(vdd) from=5.5u to=6.7u
meas tran ipd_bias avg i(vsbias) from=5.5u to=6.7u

* the corner's own Rref and latch load, and the typical values scaled by the two laws
meas tran irref find i(vrref) at=9.9u
meas tran irlat find i(vrlat) at=9.9u
let rref_ohm = -1 / irref
let rlat_ohm = -1 / irlat
let gm_law = (rref_tt / rref_ohm)^2
let vr_law = rref_tt / rref_ohm
let lna_low = min(lna1, lna2) / (ib_lna_typ * gm_law)
let lna_high = max(lna1, lna2) / (ib_lna_typ * gm_law)
let mix_low = min(mix1, mix2) / (imix_typ * gm_law)
let mix_high = max(mix1, mix2) / (imix_typ * gm_law)
let div_low = min(div1, div2) / (ib_div_typ * vr_law)
let div_high = max(div1, div2) / (ib_div_typ * vr_law)
let low = min(min(lna_low, mix_low), div_low)
let high = max(max(lna_high, mix_high), div_high)
let ok = (low >= 0.5) * (high <= 2)

* last time any current leaves its 2 % band, after the ramp and after EN rises
let elna1 = abs(ilna / lna1 - 1)
let ediv1 = abs(idiv / div1 - 1)
let emix1 = abs(imix / mix1 - 1)
let elna2 = abs(ilna / lna2 - 1)
let ediv2 = abs(idiv / div2 - 1)
let emix2 = abs(imix / mix2 - 1)
meas tran tl1 when elna1=0.02 cross=LAST from=0 to=4.9u
meas tran td1 when ediv1=0.02 cross=LAST from=0 to=4.9u
meas tran tm1 when emix1=0.02 cross=LAST from=0 to=4.9u
meas tran tl2 when elna2=0.02 cross=LAST from=7u to=9.9u
meas tran td2 when ediv2=0.02 cross=LAST from=7u to=9.9u
meas tran tm2 when emix2=0.02 cross=LAST from=7u to=9.9u
let ramp_us = max(max(tl1, td1), tm1) * 1e6
let enable_us = (max(max(tl2, td2), tm2) - 7u) * 1e6
let startup_us = max(ramp_us, enable_us)

* gm*Rref of the copies, and IB_DIV times the latch load
let gmmix = @m.xmon.msky130_fd_pr__nfet_01v8[gm]
let gmlna = @m.xlfc.msky130_fd_pr__nfet_01v8[gm]
meas tran gm_mix find gmmix at=9.9u
meas tran gm_lna find gmlna at=9.9u
let gmref = @m.xlna.xmref1.msky130_fd_pr__nfet_01v8[gm]
meas tran gm_lnaref find gmref at=9.9u
let gmr_mix = gm_mix * rref_ohm
let gmr_lna = gm_lna * rref_ohm
let gmr_lna_ref = gm_lnaref * rref_ohm
let ib_div_rlat_mv = div2 * rlat_ohm * 1e3
meas tran vc_mix_v find v(vc_mix) at=9.9u
let idlna = @m.xlna.xm1p.msky130_fd_pr__nfet_01v8[id]
meas tran idlna2 find idlna at=9.9u
meas tran idlna_low find idlna at=11.4u
meas tran idlna_high find idlna at=12.9u
meas tran iblna_low find ilna at=11.4u
meas tran iblna_high find ilna at=12.9u

let ipd_ua = -ipd * 1e6
let ipd_static_ua = -ipd_static * 1e6
let ipd_bias_na = ipd_bias * 1e9
if ok > 0.5
  echo "startup_us = $&startup_us"
else
  echo "a bias current ends outside 0.5 to 2 times its law-scaled typical value: no start-up figure"
end
echo "startup_ramp_us = $&ramp_us"
echo "startup_enable_us = $&enable_us"
let ib_lna_ua = lna2 * 1e6
let ib_div_ua = div2 * 1e6
let imix_ma = mix2 * 1e3
let lna_finger_ua = idlna2 / 28 * 1e6
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "imix_ma = $&imix_ma"
echo "vc_mix_v = $&vc_mix_v"
echo "lna_finger_ua = $&lna_finger_ua"
let lna_1v62_ma = 2 * idlna_low * 1e3
let lna_1v98_ma = 2 * idlna_high * 1e3
let lna_supply_shift_pct = abs(idlna_high / idlna_low - 1) * 100
echo "lna_1v62_ma = $&lna_1v62_ma"
echo "lna_1v98_ma = $&lna_1v98_ma"
echo "lna_supply_shift_pct = $&lna_supply_shift_pct"
let ib_lna_supply_shift_pct = abs(iblna_high / iblna_low - 1) * 100
echo "ib_lna_supply_shift_pct = $&ib_lna_supply_shift_pct"
echo "law_low = $&low"
echo "law_high = $&high"
echo "rref_ohm = $&rref_ohm"
echo "gmr_mix = $&gmr_mix"
echo "gmr_lna = $&gmr_lna"
echo "gmr_lna_ref = $&gmr_lna_ref"
echo "ib_div_rlat_mv = $&ib_div_rlat_mv"
echo "ipd_ua = $&ipd_ua"
echo "ipd_static_ua = $&ipd_static_ua"
echo "ipd_bias_na = $&ipd_bias_na"
.endc
.end
