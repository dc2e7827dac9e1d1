* Frequency plan, measuring window, LO2 source and IF loads of the transient benches

* RF 1575.00 MHz, LO2 3118.5 MHz, IF 15.75 MHz: one IF period is 100 RF and 99 LO cycles
.param tlo2={1/3118.5e6}
.param tif={1/15.75e6}

* settling, then exactly two IF periods. The mixers' 10 ns input coupling would settle in 60 ns,
* but VLOW's integrator (62 by 62 um) still moves VLOW by about 25 mV from 60 to 80 ns at ss,
* 125 C, and the post scripts then refused draws as not settled; from 100 ns VLOW stays within
* about 1 mV and the two IF periods agree within 0.05 degree (irr draws at tt and ss_hot)
.param tsettle=100n
.param tstop={tsettle + 2*tif}
.csparam tsettle={tsettle}
.csparam tstop={tstop}

* LO2: square wave, 0.6 V per side, 25 ps 10-90 % edges, from 100 ohm a side.
* It starts at start and runs for cycles periods (0 runs on to the end).
.subckt lo2_source LO2P LO2N start=0 cycles=0
.param edge=31.25p
vp sp 0 pulse(0 0.6 {start} {edge} {edge} {tlo2/2 - edge} {tlo2} {cycles})
vn sn 0 pulse(0.6 0 {start} {edge} {edge} {tlo2/2 - edge} {tlo2} {cycles})
rp sp LO2P 100
rn sn LO2N 100
.ends lo2_source

* IF load, across each output pair
.subckt if_load P N
rload P N 10k
cload P N 2p
.ends if_load
