PureBandFront chain: pin to quadrature IF, tone at 1575.00 MHz
.include ../cells/purebandfront.spice
.include board.spice

* 2 mV differential EMF keeps the chain linear; the IF then sits near 20 mV
.param vemf=2m
.param tlo2=320.667p
.param edge=31.25p
.param tsettle=60n
.param tif=63.4921n
.param tstop={tsettle + 2*tif}
.csparam tsettle={tsettle}
.csparam tstop={tstop}

vdd vdd 0 {vdd}
ven en 0 {vdd}

* board side: 100 ohm differential source and the external match
vemfp emfp 0 sin(0 {vemf/2} 1575e6)
vemfn emfn 0 sin(0 {-vemf/2} 1575e6)
xboard emfp emfn rfp rfn 0 board

* LO2: square wave, 0.6 V per side, 25 ps 10-90 % edges, from 100 ohm a side
vlo2p lo2ps 0 pulse(0 0.6 0 {edge} {edge} {tlo2/2 - edge} {tlo2})
vlo2n lo2ns 0 pulse(0.6 0 0 {edge} {edge} {tlo2/2 - edge} {tlo2})
rlo2p lo2ps lo2p 100
rlo2n lo2ns lo2n 100

xdut vdd 0 en rfp rfn lo2p lo2n ifip ifin ifqp ifqn purebandfront

* IF loads
rifi ifip ifin 10k
cifi ifip ifin 2p
rifq ifqp ifqn 10k
cifq ifqp ifqn 2p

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
