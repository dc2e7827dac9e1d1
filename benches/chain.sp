PureBandFront chain: pin to quadrature IF, tone at 1575.00 MHz
.include ../cells/purebandfront.spice
.include board.spice
.include stimulus.spice

* 2 mV differential EMF keeps the chain linear; the IF then sits near 20 mV
.param vemf=2m

vdd vdd 0 {vdd}
ven en 0 {vdd}

* board side: 100 ohm differential source and the external match
vemfp emfp 0 sin(0 {vemf/2} 1575e6)
vemfn emfn 0 sin(0 {-vemf/2} 1575e6)
xboard emfp emfn rfp rfn 0 board

xlo2 lo2p lo2n lo2_source

xdut vdd 0 en rfp rfn lo2p lo2n ifip ifin ifqp ifqn purebandfront

xloadi ifip ifin if_load
xloadq ifqp ifqn if_load

* the I latch starts a little off balance, so the divider's phase is defined
.ic v(xdut.xlo.ip)=1.65 v(xdut.xlo.in)=1.45

.save v(emfp) v(emfn) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd) v(xdut.fip) v(xdut.fin) v(xdut.rfop) v(xdut.rfon)
.tran 5p {tstop} 0 5p

.control
run
meas tran idd avg i(vdd) from=$&tsettle to=$&tstop
meas tran ifcm_i avg v(ifip) from=$&tsettle to=$&tstop
meas tran ifcm_q avg v(ifqp) from=$&tsettle to=$&tstop
meas tran fold avg v(xdut.fip) from=$&tsettle to=$&tstop
let idd_ma = -idd * 1000
echo "idd_ma = $&idd_ma"
echo "if_cm_v = $&ifcm_i"
echo "if_cm_v = $&ifcm_q"
echo "fold_dc_v = $&fold"
let emf = v(emfp) - v(emfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let rfo = v(xdut.rfop) - v(xdut.rfon)
set wr_singlescale
set wr_vecnames
wrdata if.txt emf ifi ifq rfo
.endc
.end
