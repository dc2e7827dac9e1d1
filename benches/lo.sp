PureBandFront lo: LO core with its bias and the mixers as load, quadrature of the quad gate drives
.include ../cells/bias.spice
.include ../cells/lo_bias.spice
.include ../cells/mixer.spice
.include stimulus.spice

* one LO period, and the measured window: it starts at tsettle, as in chain and irr, when the
* VLOW integrator has taken up the drivers' gate charge after LO2 starts
.param tlo={2*tlo2}
.param tstart={tsettle}
.param periods=16
.csparam tlo={tlo}
.csparam vdd={vdd}
.csparam tstart={tstart}
.csparam tend={tstart + periods*tlo}

vdd vdd 0 {vdd}
ven en 0 {vdd}

* ammeters: buffers, divider, LO bias and the quads' output currents
vslo vdd vddlo 0
vsdiv vdd vdddiv 0
vslob vdd vddlob 0
vsip ifip_q ifip 0
vsin ifin_q ifin 0
vsqp ifqp_q ifqp 0
vsqn ifqn_q ifqn 0

xlo2 lo2p lo2n lo2_source

xbias vdd 0 en ib_lna vb_mix vc_mix ib_div bias
xlnaref1 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref2 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref3 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref4 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref5 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlobias vddlob 0 en ib_div vck vlow vlow lo_bias
xlo vddlo vdddiv 0 en lo2p lo2n ib_div vck vlow fip fin fqp fqn ifip_q ifin_q ifqp_q ifqn_q lo_core

* mixers with their RF inputs held at the LNA output's DC level
xmixi vdd 0 vdd vdd fip fin ifip ifin vb_mix vc_mix mixer
xmixq vdd 0 vdd vdd fqp fqn ifqp ifqn vb_mix vc_mix mixer
xloadi ifip ifin if_load
xloadq ifqp ifqn if_load

* the I latch starts a little off balance, so the divider's phase is defined
.ic v(xlo.ip)={vdd - 0.15} v(xlo.in)={vdd - 0.35}

.save v(xlo.gip) v(xlo.gin) v(xlo.gqp) v(xlo.gqn) v(xlo.ip) v(xlo.in) v(vlow)
.save i(vslo) i(vsdiv) i(vslob) i(vsip) i(vsin) i(vsqp) i(vsqn)
.tran 2p {tstart + (periods + 1)*tlo} {tstart - 2n} 2p

.control
run

* quadrature: the next Q crossing after each I crossing, rising and falling
let vi = v(xlo.gip) - v(xlo.gin)
let vq = v(xlo.gqp) - v(xlo.gqn)
let phase_sum = 0
let count = 0
let k = 0
repeat 16
  let tk = tstart + k * tlo
  meas tran ti_rise when vi=0 rise=1 from=$&tk
  meas tran tq_rise when vq=0 cross=1 from=$&ti_rise
  meas tran ti_fall when vi=0 fall=1 from=$&tk
  meas tran tq_fall when vq=0 cross=1 from=$&ti_fall
  let phase_sum = phase_sum + (tq_rise - ti_rise + tq_fall - ti_fall) / tlo * 360
  let count = count + 2
  let k = k + 1
end
let phase_deg = phase_sum / count
let phase_error_deg = abs(phase_deg - 90)
echo "q_delay_deg = $&phase_deg"
echo "phase_error_deg = $&phase_error_deg"

* quad gate edges, 10 to 90 % of the swing from VDD down to VLOW
meas tran vlow_v avg v(vlow) from=$&tstart to=$&tend
let high = vlow_v + 0.9 * (vdd - vlow_v)
let low = vlow_v + 0.1 * (vdd - vlow_v)
let fall_worst = 0
let rise_worst = 0
foreach gate gip gin gqp gqn
  meas tran fall_start when v(xlo.$gate)=$&high fall=1 from=$&tstart
  meas tran fall_end when v(xlo.$gate)=$&low fall=1 from=$&fall_start
  meas tran rise_start when v(xlo.$gate)=$&low rise=1 from=$&tstart
  meas tran rise_end when v(xlo.$gate)=$&high rise=1 from=$&rise_start
  let fall = fall_end - fall_start
  let rise = rise_end - rise_start
  if fall > fall_worst
    let fall_worst = fall
  end
  if rise > rise_worst
    let rise_worst = rise
  end
end
let gate_fall_ps = fall_worst * 1e12
let gate_rise_ps = rise_worst * 1e12
echo "gate_fall_ps = $&gate_fall_ps"
echo "gate_rise_ps = $&gate_rise_ps"
meas tran gate_low_v min v(xlo.gip) from=$&tstart to=$&tend
meas tran gate_high_v max v(xlo.gip) from=$&tstart to=$&tend

* divider swing, VLOW and the currents
let vdiv = v(xlo.ip) - v(xlo.in)
meas tran div_top max vdiv from=$&tstart to=$&tend
meas tran div_bottom min vdiv from=$&tstart to=$&tend
let divider_swing_v = (div_top - div_bottom) / 2
echo "divider_swing_v = $&divider_swing_v"
meas tran ibuf avg i(vslo) from=$&tstart to=$&tend
meas tran idiv avg i(vsdiv) from=$&tstart to=$&tend
meas tran ilob avg i(vslob) from=$&tstart to=$&tend
meas tran iswitch avg i(vsip) from=$&tstart to=$&tend
let ibuf_ma = ibuf * 1000
let idiv_ma = idiv * 1000
let ilobias_ma = ilob * 1000
let iswitch_ma = iswitch * 1000
echo "ibuf_ma = $&ibuf_ma"
echo "idiv_ma = $&idiv_ma"
echo "ilobias_ma = $&ilobias_ma"
echo "iswitch_ma = $&iswitch_ma"
.endc
.end
