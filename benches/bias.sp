PureBandFront bias: start-up from a supply ramp and from EN, and power-down current
.include ../cells/purebandfront.spice
.include stimulus.spice

* Typical design values of the bias currents; a figure is printed only when every final
* current lies within 0.5 to 2 times its own, so a dead reference never passes.
.csparam ib_typ=100u
.csparam imix_typ=1.4m

* supply ramp with EN high, EN low at 5 us and high again at 7 us
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd} 5u {vdd} 5.01u 0 7u 0 7.01u {vdd})

* LO2 runs for 100 ns inside the power-down window, so the buffers' crowbar path is exercised
xlo2 lo2p lo2n lo2_source start=6.8u cycles=312

* the top level, with ammeters in the bias lines
xbias vdd 0 en ib_lna vb_mix ib_div bias
vslna ib_lna ib_lna_s 0
vsdiv ib_div ib_div_s 0
xlna vdd 0 rfp rfn rfop rfon ib_lna_s lna
xmixi vdd 0 rfop rfon fip fin ifip ifin vb_mix mixer
xmixq vdd 0 rfop rfon fqp fqn ifqp ifqn vb_mix mixer
xlobias vdd 0 en ib_div_s vck vlow lo_bias
xlo vdd vdd 0 en lo2p lo2n ib_div_s vck vlow fip fin fqp fqn ifip ifin ifqp ifqn lo_core

* pins held at one DC level by the board's floating inductor
lmatch rfp rfn 7n
xloadi ifip ifin if_load
xloadq ifqp ifqn if_load

* VB_MIX read as a current: a copy of one mixer transconductor on the shared line
vsmon vdd mon 0
xmon mon vb_mix 0 0 sky130_fd_pr__nfet_01v8 w=30 l=0.18 nf=6 ad=4.35 as=5.8 pd=8.9 ps=12.1

.save i(vdd) i(vslna) i(vsdiv) i(vsmon)
.tran 2n 10u 0 2n uic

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

let low = min(min(lna1, div1), min(lna2, div2)) / ib_typ
let high = max(max(lna1, div1), max(lna2, div2)) / ib_typ
let mix_low = min(mix1, mix2) / imix_typ
let mix_high = max(mix1, mix2) / imix_typ
let ok = (low >= 0.5) * (high <= 2) * (mix_low >= 0.5) * (mix_high <= 2)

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

let ipd_ua = -ipd * 1e6
let ipd_static_ua = -ipd_static * 1e6
if ok > 0.5
  echo "startup_us = $&startup_us"
else
  echo "a bias current ends outside 0.5 to 2 times its typical value: no start-up figure"
end
echo "startup_ramp_us = $&ramp_us"
echo "startup_enable_us = $&enable_us"
let ib_lna_ua = lna2 * 1e6
let ib_div_ua = div2 * 1e6
let imix_ma = mix2 * 1e3
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "imix_ma = $&imix_ma"
echo "ipd_ua = $&ipd_ua"
echo "ipd_static_ua = $&ipd_static_ua"
.endc
.end
