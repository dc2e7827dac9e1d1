PureBandFront IF response: one mixer's IF side with its quad held in one state
.include ../cells/bias.spice
.include ../cells/mixer.spice
.include ../cells/lo_bias.spice
.include ../cells/quad.spice
.include stimulus.spice

vdd vdd 0 {vdd}

xbias vdd 0 vdd ib_lna vb_mix vc_mix ib_div bias
* IB_LNA into a diode in place of the LNA's reference
xlnaref ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlobias vdd 0 vdd ib_div vck vlow vlow lo_bias

* mixer inputs at the LNA's DC level, VDD
xmix vdd 0 vdd vdd fp fn ifp ifn vb_mix vc_mix mixer

* The quad's gates are held with LOP at VLOW and LON at VDD, so one switch of each pair
* conducts, as it does for half of every LO period.
xquad vdd fp fn ifp ifn vlow vdd quad

xload ifp ifn if_load

* The down-converted current leaves the on switches at the IF nodes, so the test current goes in
* there, 1 A differential.
iif ifn ifp dc 0 ac 1

.control
save v(ifp) v(ifn) v(vlow)
op
let vlow_v = v(vlow)
let if_cm_v = (v(ifp) + v(ifn)) / 2
echo "vlow_v = $&vlow_v"
echo "if_cm_v = $&if_cm_v"

ac dec 40 1e6 100e6
let zif_db = db(v(ifp) - v(ifn))
set wr_singlescale
set wr_vecnames
wrdata if_response.txt zif_db
meas ac z_low find zif_db at=1e6
let z3 = z_low - 3
meas ac if_pole when zif_db=$&z3 fall=1
let if_pole_mhz = if_pole / 1e6
echo "if_pole_mhz = $&if_pole_mhz"
.endc
.end
