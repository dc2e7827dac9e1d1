PureBandFront vlow: loop gain of the VLOW regulator, idle and with the running gate charge, and a current step with LO2 running
.include ../cells/bias.spice
.include ../cells/lo_bias.spice
.include ../cells/mixer.spice
.include stimulus.spice

* step into VLOW, small against the shunt's running current
* The step waits 40 ns, because the divider starts a little differently in the two runs and
* their shunt currents still differ by about 15 uA at 20 ns, which read as overshoot.
.param istep=50u
.param tstep=40n
.param tend=80n
.csparam tstep={tstep}
.csparam tend={tend}

vdd vdd 0 {vdd}
ven en 0 {vdd}

* LO2 holds still in the operating point and runs in the transients
xlo2 lo2p lo2n lo2_source

xbias vdd 0 en ib_lna vb_mix vc_mix ib_div bias
xlnaref1 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref2 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref3 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref4 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnaref5 ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlobias vdd 0 en ib_div vck vlow sense lo_bias
xlo vdd vdd 0 en lo2p lo2n ib_div vck vlow_core fip fin fqp fqn ifip ifin ifqp ifqn lo_core
xmixi vdd 0 vdd vdd fip fin ifip ifin vb_mix vc_mix mixer
xmixq vdd 0 vdd vdd fqp fqn ifqp ifqn vb_mix vc_mix mixer
xloadi ifip ifin if_load
xloadq ifqp ifqn if_load

* gate charge from the drivers into VLOW
vcore vlow_core vlow 0

* Loop break at the replica's sense input, by double injection: vbreak injects in series and
* ibreak into the node, and vsense reads the current into the sense side.
vbreak sense_in vlow dc 0 ac 0
vsense sense_in sense 0
ibreak 0 sense_in dc 0 ac 0

* the running gate-charge current as DC, and the step
irun 0 vlow dc 0
ipulse 0 vlow dc 0 pulse(0 {istep} {tstep} 10p 10p 1 2)

.ic v(xlo.ip)={vdd - 0.15} v(xlo.in)={vdd - 0.35}

.save v(vlow) v(sense_in) i(vbreak) i(vsense) i(vcore)
.save @m.xlobias.xshunt.msky130_fd_pr__nfet_01v8[id] @m.xlobias.xshi.msky130_fd_pr__nfet_01v8[id]

.control
* loop gain at the idle point, then with the running gate charge as DC
set point = 0
repeat 2
  op
  let core_dc = i(vcore)
  set core_idle = "$&core_dc"
  alter @vbreak[acmag] = 1
  ac dec 20 1k 20g
  set voltage_plot = "$curplot"
  let tv = -v(vlow) / v(sense_in)
  alter @vbreak[acmag] = 0
  alter @ibreak[acmag] = 1
  ac dec 20 1k 20g
  alter @ibreak[acmag] = 0
  let ti = i(vbreak) / i(vsense)
  let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac gain_low find loop_db at=1k
  meas ac crossover when loop_db=0 fall=1
  meas ac phase find loop_deg at=crossover
  let margin = 180 + phase
  let crossover_mhz = crossover / 1e6
  if $point = 0
    echo "phase_margin_deg = $&margin"
    echo "loop_gain_db = $&gain_low"
    echo "crossover_mhz = $&crossover_mhz"

*   LO2 running, with and without the step: their difference is the step response alone
    tran 5p $&tend 0 5p
    meas tran core_avg avg i(vcore) from=10n to=$&tstep
    set core_run = "$&core_avg"
    linearize
    let shunt_step = @m.xlobias.xshunt.msky130_fd_pr__nfet_01v8[id] + @m.xlobias.xshi.msky130_fd_pr__nfet_01v8[id]
    set step_plot = "$curplot"
    alter @ipulse[pulse] = [ 0 0 $&tstep 10p 10p 1 2 ]
    tran 5p $&tend 0 5p
    linearize
    let shunt_plain = @m.xlobias.xshunt.msky130_fd_pr__nfet_01v8[id] + @m.xlobias.xshi.msky130_fd_pr__nfet_01v8[id]
    let response = {$step_plot}.shunt_step - shunt_plain
    let tsettled = tstep + 30n
    meas tran settled avg response from=$&tsettled to=$&tend
    meas tran peak max response from=$&tstep to=$&tend
    let overshoot = peak / settled - 1
    if overshoot < 1e-4
      let overshoot = 1e-4
    end
    let zeta = -ln(overshoot) / sqrt(pi^2 + ln(overshoot)^2)
    let step_margin = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2)) * 180 / pi
    let overshoot_pct = overshoot * 100
    let running_ma = ($core_run - $core_idle) * 1000
    echo "step_overshoot_pct = $&overshoot_pct"
    echo "step_phase_margin_deg = $&step_margin"
    echo "gate_charge_ma = $&running_ma"
    let running = $core_run - $core_idle
    alter @irun[dc] = $&running
  else
    echo "phase_margin_running_deg = $&margin"
    echo "loop_gain_running_db = $&gain_low"
    echo "crossover_running_mhz = $&crossover_mhz"
  end
  set point = 1
end
.endc
.end
