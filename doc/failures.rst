Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Triode quads lose the mixer gain
--------------------------------

The first mixer had its IF loads returned to VDD and rail-to-rail quad gates, so the switches
carried no DC and worked as resistors. An exploratory transient at tt (the mixer cell, four
pfet_01v8 switches of 20 um driven by ideal 25 ps gate edges, RF from 400 ohm a side) gave
9.4 dB from half the source EMF to the IF pair. The same mixer with the loads returned to VSS
and the gates swinging down to 0.8 V, which keeps the on switch saturated, gave 14.6 dB.
The cause is the folding capacitance, which the triode switches connect to the IF outputs at
every LO edge: the LO harmonics turn it into a conductance across each output comparable to
the load itself. The fix is the saturated quad with the IF loads to VSS and a replica-set gate
low level, as the plan's fallback describes.

Mixer current above its mirror ratio
------------------------------------

The transconductors are 20 copies of the bias cell's diode device, which carries 48 uA, so
0.95 mA each was expected. The first mixer run drew about 1.43 mA each, because the diode sits
at a drain of 0.9 V and the transconductor near VDD, and DIBL at L 0.18 um is strong. Longer
devices (0.25 and 0.35 um) drew more current through the reference and gave 1 to 2.3 dB less
gain, so L 0.18 um was kept and the current budget carries 1.4 mA a device.

Noise figure read high with the source resistors at 290 K
---------------------------------------------------------

The lna bench first gave its source resistors ``temp=16.85``. In .noise, ngspice 45 added the
nominal temperature to that figure, so the resistors made noise at about 317 K and the noise
figure read 0.24 dB high. The board model now has plain resistors, and the bench sets their
``dtemp`` from the run's temperature before .noise. An ideal noiseless amplifier then reads
0.000 dB at -40, 27 and 125 C.

.noise saved nothing
--------------------

``.noise`` stopped with "no data saved" until the save list named ``inoise_spectrum`` and
``onoise_spectrum``. The spectra then land in a plot named noise2, so the bench reads the current
plot rather than a fixed name.

LNA over its current budget
---------------------------

Thirty input fingers drew 6.46 mA against 6.0 mA, because the input devices sit at 0.93 V
drain to source and their one-finger reference at 0.77 V. Twenty-eight fingers draw 6.06 mA.

LNA tank tuned above the band
-----------------------------

The first load resonated near 2 GHz (+j10 ohm at 1575 MHz). The tuning MIM went from 14 by 14 to
16 by 16 um.

Multi-finger devices binned by total width
------------------------------------------

ngspice picks the kit transistor's bin from the total width, so a 100 um device of 20 fingers
gave 7 % more gm than twenty separate 5 um devices. The LNA uses 8 um fingers, which fall in
the widest bin either way.

Quad gates never reached VLOW
-----------------------------

The last buffer stage's NMOS returns to VLOW, so its gate drive is only VDD less VLOW, about
0.95 V. With its body at VSS the body effect raised its threshold by about 0.2 V and the quad
gates stopped well above VLOW. The NMOS now sits in a deep n-well with its body at VLOW, and is
64 um wide.

A diode replica cannot hold VLOW
--------------------------------

The gate drivers dump about 1.6 mA of gate charge into VLOW, and a diode-connected PMOS can only
source current into it. VLOW now has a shunt NMOS steered by a current loop (xmon, xsa, xsb, xz)
that holds the replica's current, on 40 pF of MIM. See the design review, R12.

Divider stalled at low tail current
-----------------------------------

With its first loads and pairs the divider stopped at an IB_DIV of about 80 uA, and one tt
mismatch sample reached 67 uA. The latches now have 600 ohm loads and 20 um data and 12 um
cross-coupled pairs, and run down to 60 uA at tt, ss_hot and ff_cold and to 75 uA at ss_cold.

LO chain stalled at ss_cold
---------------------------

The second buffer stage tripped about 70 mV below the self-biased first stage's bias point, and
at 1.62 V and -40 C the chain stopped. The second stage is now a scaled copy of the first, its
series NMOS included.

Three buffer stages gave a sinusoidal gate drive
------------------------------------------------

A three-stage chain left the quad gates with a sinusoidal swing and only 0.1 V of IF DC. Five
stages, tapered about 2 a stage, give square gate drive.

Switch current under the replica ratio
--------------------------------------

The switch current came out about 25 % under the replica ratio, because the folding node sits
about 25 mV below VDD (the coil's series loss). The replica current was raised to suit.

Poly resistor implant against a guard ring
------------------------------------------

The first LO core layout failed psdm.1 (0.38 um) in the KLayout deck: the feedback resistor's
p+ implant ended 0.155 um from the corner of the NMOS guard ring's implant. The buffer column
now leaves 1.2 um between the resistor's poly and the top of the rings.

NMOS implants of neighbouring latch devices
-------------------------------------------

The latch's first row had 0.6 um between diffusions, so the two n+ implants, each 0.125 um
wider than its diffusion, were 0.35 um apart and failed nsdm.1. The gap is now 0.7 um.

Via pads wider than the tracks
------------------------------

Square via pads (0.49 um on met3, 0.37 um on met2) stood out of the 0.4 um met3 tracks and the
0.3 um met2 stubs, and two pads side by side left notches that failed m2.2 and m3.2 in both
decks. Each pad now has the width of its wire across it and takes its area along it. In the
same run, a load resistor's stub landed 0.22 um from a drain stub on the same track and their
via2 cuts failed via2.2, so the load's stub now leaves from the end of its terminal.

Crossing jogs of the divider
----------------------------

The four met2 jogs that cross the latches' outputs over to the other latch's inputs were
0.8 um apart, which left 0.2 um between the 0.6 um met3 pads and failed m3.2. They are now
1.0 um apart. The four crossings cannot all be made on met3 with met2 jogs (each wants the
track of the next one to end first), so the I latch's QB reaches the Q latch's DB over met4.

Resized cells broke the mirror and the feedback resistor
--------------------------------------------------------

A trial with wider devices in every cell failed licon.2 and ct.2 on the middle guard ring of
the buffer columns, because a column width that was an odd multiple of 5 nm put the mirrored
columns half a grid step apart and their shared ring's contacts overlapped. The column width
is now rounded up to 10 nm, and ring contacts stay out of the corners. The same trial failed
LVS: a 24 um feedback resistor was drawn in three segments, so one end sat at the top, and the
lane that brings the other end down shorted the middle segment. The resistor is now drawn in
an even number of segments, so both ends are at the bottom.

LVS and the estimated wire loads
--------------------------------

The lo_core schematic still holds the ideal wire-load capacitors (cwip to cwifqn), and LVS
refuses ideal elements, so signoff/lo_core.toml fails LVS with them. The layout was matched
against a copy of the schematic without those lines, in a scratch configuration under build/.
The capacitors go once the extracted core is simulated in the chain benches.

Smaller cells moved the ties under the latch
--------------------------------------------

A trial with smaller devices in every cell failed LVS twice. The met2 line that ties the
divider's track shields down to VSS sat just outside the outer LO line, and with narrower
buffer columns that line moved inside the I latch, where it shorted the sense, hold and tail
nets of both latches to VSS. The tie now stays outside both the LO line and the latch's ring.
The quads, now wider than the four columns, also reached past the deep n-well, whose n-tap
ring carries VDD to them, so their wells floated. The deep n-well is now at least as wide as
the quads. In the same trial, a load resistor's stub came 0.115 um from the drain stub of the
same net (m2.2), so each load is now centred on that drain stub and one met2 line serves both.

Constant-gm copies at L 0.18 do not hold gm*Rref
------------------------------------------------

The first constant-gm core had a 28/4 um pair at a gm/ID of about 7, deep enough in square law
that its own gm times Rref stayed within 0.95 to 0.99 over the corners. The L 0.18 copies did
not follow. A 60/0.18 transconductor copy at 1 mA lost 11.9 % of its tt gm*Rref at ss_cold and
gained 6.2 % at ff_hot, and the chain's gain spread came to 4.3 dB. The copies run at a gm/ID
of about 12, where gm goes roughly as I^0.7 rather than I^0.5, so the 0.6 times tt current at
ss_cold cost them more gm than it cost the pair. Against the plan's 3 % on gm times Rref, three
attempts are recorded:

#. The first core, a 28/4 um pair at a gm/ID of about 7: the 60/0.18 um copy moved -11.9 % to
   +6.2 % of its tt value.
#. A 30/0.18 um transconductor with the same core: -14 % to +9.5 %, and 3 dB less mixer gain,
   so the transconductor stayed at 60 um.
#. The pair at 112/4 and 448/4 um, at the copies' own gm/ID, with Rref one IF load unit so that
   the branch current stays near 90 uA: the copy holds -5.2 % to +1.9 % over the five corners,
   and -9.5 % to +5.3 % over the crossings whose passives go against the transistors. This is
   the circuit now, and the gain spread (3.83 dB on the drawn core) holds the specification's
   4 dB with it.

A servo that holds gm = 1/R on an L 0.18 replica pair was not built. For 3 % it needs a gate
offset of about 60 mV against a pair offset of 2 mV, so each replica needs about 12 um^2 and
carries more than one transconductor's current.

A PMOS mirror at L 1 has no headroom at ss_cold
-----------------------------------------------

pfet_01v8 has a |Vth| of about 1.03 V at L 1 um and 27 C. The first core mirror (16/1 um at
about 70 uA) needed 1.37 V of gate drive at ss_cold, which left the source device of the
constant-gm pair 0.16 V and its current 41 % under the law. The V/R mirror lost regulation at
ss, 1.62 V, -40 C with low passives the same way. The mirrors were made three to four times
wider, and the core mirror later went to 96/2 um for mismatch at the same gate drive.

Bias mismatch came from the core's PMOS mirror
----------------------------------------------

Over 20 tt draws the core current moved 3.8 % a sigma with a 48/1 um PMOS mirror and a 14/2 um
NMOS diode. Four times the NMOS area changed that to 3.5 %, four times the PMOS area to 2.3 %.
The mirror is now 96/2 um, and with the final 112/4 and 448/4 um pair the core current moves
1.7 % a sigma.

V/R loop oscillated and re-kicked the core
-------------------------------------------

The first V/R loop had a diode a quarter the size of the Rdiv mirror device, so the pole at
its gate line (about 1.6 pF on 0.25 mS, near 25 MHz) sat below the loop's 35 MHz crossover.
The loop oscillated, the start-up's sense device on the loop's gate line kept the kick on, and
the constant-gm core sat at 1.7 times its current. The diode now matches the mirror device,
the amplifier is a long 8/2 um device, and the dominant capacitor is 20 pF. A loop-break .ac
of the bias cell alone (an exploratory deck, loop opened at the amplifier's gate) then gave 38
to 52 dB of loop gain, a crossover of 6.5 to 21 MHz and 75 to 85 degrees of phase margin over
the five corners and the six crossings.

Start-up kick stayed on with a wider pair
-----------------------------------------

With the pair widened to 112/4 um its gate line fell to about 0.69 V, and the two 2/0.5 um
sense devices in series could no longer pull the kick node below the pull-up. The kick device
then fed 30 to 90 uA into the core's gate line and the operating point moved with the supply.
The sense devices are now 8/0.5 um and the pull-up 0.42/8 um, which leaves the kick node under
15 mV at every corner and crossing.

LNA pair current moves with the supply
--------------------------------------

The LNA's input fingers sit at a drain of VDD less one cascode Vgs (about 0.93 V at tt), while
their reference fingers sit at their own Vgs (about 0.76 V). In the bias bench, one input
finger carried 3 % more than a reference finger at tt, 20 % more at ff_cold (1.98 V) and 9 %
less at ss_cold (1.62 V), so the LNA took 6.9 mA at ff_cold and 3.4 mA at ss_cold against
5.8 mA at tt. The reference is now a wide-swing cascode mirror whose cascode line also
biases the pair's cascodes (Architecture, "LNA reference"). In an operating-point deck of the
bias cell and the LNA at each temperature end, the pair current moved by 25 % (tt) and 37 %
(ff_cold) from 1.62 to 1.98 V with the old reference and by 4.2 to 6.0 % with the new one, and
the chain at tt, ss_cold and ff_cold gave 28.88, 27.89 and 30.20 dB against 29.40, 27.68 and
31.57 dB, a spread of 2.31 dB over those three corners against 3.88 dB.

The bias bench's own figure, lna_supply_shift_pct, gave 5.95 % at ff_cold against the
project's 5 %. IB_LNA itself rises 3.4 to 4.1 % over the supply, because the constant-gm core's
xm2 has only 0.27 V of drain voltage at 1.62 V (pg sits one PMOS Vsg of about 1.25 V under VDD)
and carries more as the supply rises. Two changes to the LNA side were tried in the same deck:
the resistor at 5, 6 and 7 um (the reference drain at 0.22 to 0.45 V) moved the ff_cold figure
only between 5.8 and 6.0 %, and cascodes at L 0.18 instead of 0.15 brought it to 5.5 % at a
cost of RF speed. The rest is the bias core's, whose headroom at 1.62 V is the next change.

That change is the cascoded core (Architecture, "Two current laws"). In an operating-point
deck of the bias cell and the LNA at 1.62 and 1.98 V, holding xm2's drain at a fixed voltage
brought the core's rise at ff_cold from 4.1 to 1.0 %, and holding both xm2's and xm4's drains
(with a low-Vt mirror) brought it to zero. A low-Vt PMOS mirror alone made it worse (6 %),
because its devices lose about 2 % of current over 0.36 V of drain. With cascodes at L 0.5 the
core still moved 1.2 %, and IB_LNA's mirror, now fed by a copy whose drain no longer moves,
added its own 0.8 % (2 % at ff, 125 C, where it has 0.4 V of drain). Cascodes of 768/2 um and IB_LNA on its own L 4 line fixed both. The bias
bench then gave 1.46 % (ss_hot) to 3.05 % (ff_hot) for the pair, and 1.41 to 2.97 % with the
larger mirror that mismatch later asked for.

The bias bench's EN stayed at the corner's supply while the supply stepped to 1.98 V, so at
ff_hot the PMOS clamps, with 0.36 V of Vsg and 125 C, leaked onto the gate lines and held the
LNA current down: the bench read 1.83 % at ff_hot where an operating point with EN at the
supply gave 6.0 % for the same circuit. EN now steps with the supply.

First VLOW loop at 39 degrees with LO2 idle
-------------------------------------------

The vlow bench gave the first VLOW loop 38.7 degrees of phase margin at idle at tt, with a
crossover of 114 MHz. The diode xz fed the shunt through a mirror of 40, so with LO2 idle it
carried only about 3.4 uA against the shunt's gate and the drain of a 110 um current source,
and the pole at z sat near the crossover. The same loop was purely proportional, with about
29 mS from VLOW to the shunt current, so 1.7 mA of gate charge moved VLOW by about 60 mV. Each
switch carried 0.96 mA with LO2 idle against 0.48 mA running. The regulator now has an
integrator that holds the replica at IB_DIV and sinks the standing current and the gate charge
in a shunt of its own. The proportional shunt then runs at a fixed 0.4 mA, so its pole no
longer moves with the LO.

VLOW drifted after LO2 started
------------------------------

With a quarter of the replica current into 3.2 pF, the integrator slewed on 25 uA, and in the
lo bench VLOW was still falling by about 3 mV/ns 30 ns after LO2 started. The integrator now
takes the whole replica current and the proportional path twice it, which doubles the
crossover. VLOW then moves by 3 mV between 25 and 35 ns.

Switch current under the replica ratio again
--------------------------------------------

A replica of a fifth of a 100 um switch at IB_DIV gave 0.37 mA a switch at tt, because the
switch sources sit about 25 mV below VDD on the folding coils and the gates spend part of each
period in their edges. The replica is now 12.5 um (an eighth), which gives about 0.62 mA.

Quad gates still slow at the hot corners
----------------------------------------

With the revised bias the divider swings 0.41 V at ff, 1.62 V, 125 C, so the gates no longer
fall over 400 ps, but the driver NMOS still has only VDD less VLOW of drive, which is the
switch's own Vsg (0.79 V there). With the driver NMOS at 96 um (from 64) the lo bench gave a
gate fall of 46 ps at tt, 98 ps at ss_hot and 99 ps at ff_hot. The slow edges cost switch
current at the hot corners. Read from the quad and cascode currents in a copy of the chain
bench, the mixer's share of its RF current was 0.78 at ss_hot and ff_hot against 0.86 at tt,
and it was taken for the current split eta, against the plan's 0.85. Three attempts followed:

#. The driver NMOS at 96 um from 64: the gates fall in 98 to 99 ps at the hot corners, and the
   figure stays at 0.78 at ss_hot and ff_hot. This is the circuit now.
#. A 15 nH folding coil in place of 12 nH, in an exploratory run: the figure at ss_hot rose by
   only 0.03.
#. Switches at L 0.15 um and 80 um wide, which cut the gate area by a third: the figure fell to
   0.81 at tt in the chain bench, so the switches stay at L 0.18 um.

The model bench later split the figure in two. The quad's RF current over the cascode drain's,
which is the split that the plan means, is 0.90 to 0.92 at every corner, and the loss at the hot
corners is in the commutation (0.81 at ss_hot and 0.84 at ff_hot against 0.92 at tt), so the
plan's 0.85 on eta is held. By hand, gate edges fast enough to restore the commutation at ff_hot
(a 60 ps fall) need a driver NMOS of about 200 um and a larger stage before it, about 1.5 mA
more in the buffers, which the supply budget does not hold. The switching loss is carried in
the gain spread.

Longer drivers overlapped in the deep n-well
--------------------------------------------

With the quad gate drivers at 96 um in eight fingers (24 fingers of 4 um, 10.9 um long), each
driver was still drawn from its column's output lane outward, and the p-tap rings of two
mirrored neighbours overlapped by about 2 um. LVS then found VLOW shorted to the driver
outputs and the quad gate buses, and gip, gin, gqp and gqn without a match. A driver longer
than that space is now centred in its column, which leaves about 4 um between neighbouring
rings. Its fingers grow past 4 um only if the driver would not fit in the column at all.

Contact rows on a half grid step
--------------------------------

A trial with 128 um drivers failed licon.2 (0.17 um) 400 times in both decks. The drivers had
taken 5.335 um fingers, whose middle lies half a grid step off, so rounding moved some contact
centres up and others down and left gaps of 0.165 um. The middle of every contact row is now
put on the grid first, and the contacts step from it.

Quads narrower than their columns
---------------------------------

A trial with wider buffer columns and 80 um switches failed LVS with gip and gqp open. The
outer LO lines came down outside the quads, where the gate buses did not reach. A quad is now
widened, with its row centred, until its buses pass 1 um beyond both of its LO lines.

Mixer bias mismatch over 3 %
----------------------------

Over 20 tt draws of the bias bench, the current of a transconductor copy on VB_MIX and VC_MIX
moved 3.2 % a sigma, against 1.4 % for IB_LNA and 0.9 % for IB_DIV. The replica was half a
transconductor (30/0.18 um, 5.4 um^2), and the copy's own 60/0.18 um adds its offset too, both
at a gm/ID of 12. The replica is now three quarters of a transconductor (45/0.18 um), which
costs 0.25 mA at tt and gives 2.8 % on the same draws.

Power-down current at ff, 125 C
-------------------------------

The bias bench gave 16.3 uA with EN low at ff_hot, against 10 uA. An operating point with EN
low put 15.6 uA of it in the LO buffers. The parked chain holds out4 low, so xp4 sat off with
the whole supply across it, and at L 0.15 um a pfet_01v8 leaks about 19 nA/um there at
0.9 V, more at 1.62 V. xp4 is now 48/0.18 um, and the bias bench gives 3.5 uA. In the
same change VLOW gets a clamp to VDD with EN low. Both shunts are off then, and VLOW would
otherwise float.

Image rejection at ss_cold over mismatch
----------------------------------------

The irr bench gave 27.98 dB on the worst of 20 draws at ss_cold (draw 17, 4.31 degrees of phase
error), with a phase error sigma of about 2.4 degrees there against 0.57 degree at tt. We split
draw 17 stage by stage from the fundamental phase of each I and Q differential node. Of the
2.70 degrees at the quad gates, the divider gave 0.20, the first buffer stage 0.27, the second
1.42, the third 0.63 and the last two 0.53. The remaining 1.6 degrees of the irr figure come
after the gates, in the quads and mixers. The latches are therefore not the cause.

The second stage turns the offset between its trip point and the self-bias level of out1 into
time. out1 rises and falls at different rates near subthreshold, so the offset moves the centre
of its pulse and not only its duty cycle. The offset is the mismatch of both first stages
together, and their gain also sets how steep out1 is.

These trials at ss_cold did not reach 30 dB:

.. list-table::
   :header-rows: 1

   * - Change in the LO buffer
     - Worst draw
     - Phase error sigma
   * - xp1 and xn1 alone, or xp2, xn2 and xfoot2 alone, at L 0.3 um and twice as wide
     - no draw settled (14 of the 20 run)
     -
   * - xp1, xn1, xp2 and xn2 twice as wide at L 0.15 um
     - 28.83 dB (draw 17, 3.86 degrees)
     - 1.71 degrees
   * - the same, and xcin 12 by 12 um
     - 29.49 dB (draw 17, 3.53 degrees)
     - 1.56 degrees

L 0.3 um on one stage alone parts the two trip points, as in "LO chain stalled at ss_cold". The
wider stages cut the second stage's share of draw 17 only from 1.42 to 1.26 degrees, because
their gates take swing from in1 and out1. The third trial gave 36.84 dB at tt and 34.62 dB at ss_hot
(phase error sigma 0.44 and 0.58 degree), but it also cost 0.62 mA in the buffers at tt (lo
bench), so the cells were left as they were. Partial runs of 8 draws showed that a third
stage 1.5 times wider, or both first stages at L 0.18 um, make the worst draws worse, and that
xcin 12 by 12 um alone moves draw 4 only from 4.20 to 3.96 degrees.

The third trial was later taken for another reason, because the extracted core stalled at
ss_cold without it (see "Extracted core stalled at ss_cold"). A whole run on the schematic
without wiring estimates then gives 29.38 dB on draw 17. The row stays open with that figure.

On the drawn core the worst of the 20 draws fell to 20.88 dB (draw 3). The layout draws the
buffer NMOS in 2 um fingers, and the kit shifts a narrow finger's threshold further at ss, so a
fourth trial emulated 4 um fingers on the merged netlist of the drawing (every buffer NMOS of
2 um fingers rewritten as half as many 4 um fingers, wiring unchanged) and ran the irr bench
on the same 20 draws at ss_cold (`signoff sim signoff/purebandfront.toml irr --corner ss_cold
--samples 20` on a copy holding that netlist). The worst draw rose only to 23.86 dB (draw 3,
7.3 degrees), five draws stayed under 30 dB, and the phase error sigma was 3.14 degrees, so
the layout script was not changed for it. A sigma near 1.5 degrees is needed, which takes a
buffer that does not turn its trip-point offset into time near subthreshold, not larger
devices.

Extracted core stalled at ss_cold
---------------------------------

With lo_core simulated from its extracted layout, the lo bench at ss_cold left every quad gate
at VDD: the buffers stopped while the divider still swung 0.40 V. The drawn divider outputs
carry about 39 fF of wiring against the 10 fF that the schematic estimated, and at 1.62 V and
-40 C the self-biased first stages run near subthreshold, so the smaller swing no longer carried
through the second stage. The first two stages are now twice as wide (xp1 24, xn1 12, xp2 16,
xn2 8 um) and the input cap is 12 by 12 um, the third of the trials in "Image rejection at
ss_cold over mismatch". The extracted core then runs at ss_cold (signoff sim signoff/lo_core.toml
lo). The same stages with the 8.5 um input cap still stalled there.

Quadrature of the drawn core
----------------------------

The lo bench on the extracted core gave a quadrature error of 0.21 to 0.46 degree at four
corners with the first buffer sizes, and 0.25 degree at ss_hot, 0.54 degree at tt and 2.81
degrees at ss_cold with the wider first stages, against 0.002 to 0.13 degree on the schematic.
With every wiring capacitor removed the same netlist gave 0.07 degree at ss_cold, so the wiring
was the cause, and replacing groups of capacitors by their means named three parts of it:

* the four divider outputs shared four channel tracks whose outer two lay next to the grounded
  shields, so qp had 16.6 fF to ground and qn 12.0 fF, with the difference as coupling to the
  other outputs (0.5 degree);
* the tail-bias track NB ran next to the lower clock track only (0.95 fF to ckn, 0.14 fF to
  ckp), so the clock rode on both tails at the clock frequency (1.4 degrees at ss_cold);
* two pairs of crossing jogs ran side by side, and the clock lines passed next to one jog of
  each latch (0.4 degree).

Fix, in layout/lo_core.py: the channel tracks two pitches apart with a grounded shield between
each pair, the clock pair between two grounded shields, grounded met2 lines between the parallel
jogs and between each clock line and its neighbouring jog. The outputs now see 24.5 to 25.4 fF
to ground. The divider was also 17 % short of current at ss_cold, because the kit scales its
corner threshold shift with the width of each finger and the tails were drawn in 2.5 um fingers
against the schematic's 10 um; the tails are now drawn in 10 um fingers. `signoff run
signoff/lo_core.toml` then gave 0.45 degree at ss_cold and 0.03 to 0.10 degree at the other
corners, on Magic's own netlist.

The extracted core slowed the transients sixfold
------------------------------------------------

The chain at tt took 8 minutes on the extracted core against 76 s on the schematic, because
Magic writes every finger as a device (604 against 82 in the schematic). A first merged netlist
that wrote each group of parallel fingers as one device of total width with nf fingers was fast
but wrong: the kit scales its corner and mismatch threshold shifts with the width it is given,
so the divider drew about 5 % more at ss_cold and the quadrature error came out 0.87 degree
against 2.81 on Magic's netlist. purebandfront/fingers.py now keeps each finger's width and
writes m = N with mult = N (the kit's mismatch area factor); the lo bench at ss_cold then agreed
with Magic's netlist to 0.0002 degree, and the models configuration simulates that netlist.

Supply current with the drawn core
----------------------------------

On the drawn core the LO buffers draw about 0.9 mA more at tt than on the schematic (7.9 against
7.0 mA in the lo bench), from the wiring of the driver gates and quad gate lines and the narrow
fingers' bins, and the 10 um tail fingers give the divider back its 1.7 mA. The chain at tt drew
24.76 mA, and its 20 draws reached 25.61 mA against the project's 25 mA row. Three attempts:

#. A tail of 64 um and a first buffer stage of 20/10 um. The buffer chain stalled at ss_cold,
   where the divider's swing fell from 0.45 to 0.37 V, so both went back.
#. The VLOW standing current from five to three times IB_DIV, 0.16 mA less. The integrator then
   settled more slowly: VLOW still moved from 0.795 to 0.745 V between 30 and 190 ns at ss_hot,
   and the irr post script refused 7 of 20 ss_hot draws as not settled within 60 ns (with 0.5 mA
   the same draw settled). The standing current went back to 0.5 mA.
#. The LNA's reference from 500 to 425 uA (xolna 448 um), which leaves the LNA at 5.0 mA at tt.
   The specification's noise figure and S11 had room (3.0 dB and -19.3 dB worst). The chain
   then drew 23.95 mA at tt and at most 24.78 mA over its 20 draws, and the gain spread grew from
   3.58 to 3.83 dB (27.86 dB at ss_cold to 31.69 dB at ff_cold), inside the 4 dB goal.

Image rejection over 100 draws
------------------------------

`make mismatch` with lo_core from its drawing gave a worst draw of 17.75 dB at ss_cold (draw
30) with a phase error sigma of 3.49 degrees, 31.26 dB at ss_hot (draw 92, sigma 1.19
degrees) and 32.27 dB on the 20 tt draws (sigma 1.39 degrees). On the schematic the same runs
gave 24.46 dB and 2.07 degrees at ss_cold. The drawn buffer NMOS have 2 um fingers, and the
kit scales both the corner and the mismatch threshold shifts with the finger's width, so the
buffers sit closer to subthreshold at ss_cold than the schematic's single wide fingers. This is
the spread in "Image rejection at ss_cold over mismatch" and stays open. Five ss_hot draws (45,
49, 70, 97 and 98) were refused by the post script, because their IF phase still moved by 0.23
to 0.58 degree between the two measured IF periods. VLOW's integrator is the slow part (with a
smaller standing current it still moved 50 mV after 30 ns, see "Supply current with the drawn
core"), so the refused draws point at the VLOW loop settling from the idle point. The 20 locked
ss_hot draws settle.

VLOW margin rode on a difference of two mirrors
-----------------------------------------------

The proportional shunt's gate diode xz carried 2.2 IB_DIV from xpz less twice the replica's
current through xsb, so its 20 uA was the small difference of two currents near 0.2 mA. The
two mirrors' mismatch (a sigma of 6 to 7 uA) moved the diode current, and with it the pole at
z, by a third for each sigma, and at -2 sigma the margin fell to about 40 degrees on the drawn
core. On the schematic the old circuit's 20 draws kept at least 55 degrees idle and from the
step at ss_hot and ff_hot, but the crossover spread from 51 to 93 MHz at ss_hot and the running
margin fell to 48.9 degrees.

The diode now takes a quarter of IB_DIV of its own from xpzd, xpz sources twice IB_DIV against
xsb, and the shunt mirrors the diode 16 to 1. The lower proportional gain puts the crossover a
quarter to a third lower, which keeps the pole at z clear of it, and the integrator's capacitor
grew from 40 by 40 to 62 by 62 um to follow. The vlow bench's 20 draws at ss_hot and ff_hot on
the schematic (signoff sim with --samples 20) now keep at least 63.0 degrees idle and 62.1 from
the step, and the crossover's sigma at ss_hot fell from 9.1 to 2.3 MHz. See "VLOW loop" in the
architecture for the figures at every corner.

xpd's VLOW via against the VSS strap
------------------------------------

The first drawing of the converter buffers took xpd's source down to its driver's VLOW ring
over met4, with a short met4 jog beside the via stack on the source bar. The jog left a notch
next to the via's pad (m4.2 in both decks), and the stack's met3 pad stood 0.22 um from the
VSS strap on the column's bottom ring (m3.2). The stack now sits where the source bar and the
driver ring overlap, so the met4 runs straight down, and each column leaves 0.2 um more below
its last row.

Drawn converter chain too weak at the slow corners
--------------------------------------------------

With the buffer NMOS in 2 um fingers (the converter tail too), the lo bench on Magic's netlist
at ss_cold left the quad gates at 0.72 V against a VLOW of 0.47 V, so the gate-edge measures
found nothing and lo_quadrature had no value. The buffers drew 5.86 mA against 6.83 mA on the
schematic. The schematic with the drawn finger widths, or with the extracted wiring as lumped
capacitors to VSS, reached the gate low level at ss_cold and at ss_hot, but at ss_hot the two
together left the gates at 1.17 V against a VLOW of 0.77 V, as did the drawing once its tail
had 4 um fingers (1.10 V). Narrow fingers take a larger corner threshold shift in the kit, and
the first stages then swing short of the supply (o2 reached 1.21 V at ss_cold). Every buffer
NMOS now has fingers of up to 4 um, like the PMOS, which also makes each column 2.8 um
narrower. `signoff run signoff/lo_core.toml` then passed ss_cold (0.34 V, 0.009 degree) but
still left the gates at 0.88 V at ss_hot, 27 mV short of the 10 % mark, with xn5 in 4 um and
xpd in 4 um fingers against 12 and 8 um in the netlist. Both pull-downs now keep their
netlist's finger width, which makes the core 12 um taller.

Divider shields on the centre crossing
--------------------------------------

With the narrower columns the inner divider lines moved towards the centre line, and the met4
shield beside qn, 1.6 um off its line, landed on the met4 crossing that takes the I latch's QB
to the Q latch's DB. LVS found in shorted to VSS. The shields now stand off by at most what
leaves the crossing clear.

Converter pair in triode and mirror mismatch at ss_cold
-------------------------------------------------------

The first converter (pair 10/0.15, standard PMOS mirror 8/0.15, tail 24/0.25 at 300 uA) took
the timing decision on the divider's edge as planned, but a fresh reading of the changed plan
found two faults that our runs then showed. The divider outputs sit about 0.23 V under VDD,
and a standard PMOS diode needs about 1.1 V of Vsg at ss, 1.62 V, -40 C, so the pair's common
source sat near 0.40 V with about 52 mV across the pair, and the tail carried 240 against
280 uA (the reviewer's decks). And an 8/0.15 PMOS has about 9.4 mV of threshold sigma, three to
five times the plan's budget for the mirror. The irr bench on the schematic gave 28.72 dB on the
worst of 20 draws at ss_cold with a phase error sigma of 1.97 degrees; split stage by stage,
most of it arose where the first inverter trips on the converter's slow falling edge near the
tail node's level.

We tried, with the lo bench over 12 draws at ss_cold on the schematic (sigma of
``q_delay_deg``, the quad drives' quadrature; 12 draws leave about 20 % of noise on a sigma):

.. list-table::
   :header-rows: 1

   * - Converter and first inverters
     - Sigma of the quadrature (degree)
   * - first cut: mirror 8/0.15, tail 300 uA, inverter 2 at 6 and 2 um
     - 1.61
   * - inverter 2 at 12 and 4 um
     - 1.56
   * - tail 450 uA, standard mirror
     - 1.99
   * - low-Vt mirror 16/0.35, tail 300 uA, inverter 2 at 6 and 2 um
     - no figure: the bench's edge measures failed at ss_cold
   * - low-Vt mirror 16/0.35, tail 450 uA, inverter 2 at 12 and 4 um
     - 0.92
   * - the same with tail 600 uA
     - 0.85

The low-Vt mirror at 16/0.35 keeps the pair in saturation and halves the mirror's offset.

Converter output too slow at 400 uA
-----------------------------------

With the low-Vt mirror and a 400 uA tail, `make mismatch` on the drawn core gave 25.90 dB on
draw 2 at tt (phase error 5.79 degrees) and a phase error of 2.06 degrees rms over the 30 tt
draws it had measured when it was stopped, so the locked image_rejection row (20 draws at tt)
would have failed; the first drawn core had given 32.27 dB there. Draw 11 (4.74 degrees) was
rerun with its run folder's deck and every LO net saved. The divider's outputs were in
quadrature within 0.03 degree, but the qp gate line's turn-on edge came about 10 degrees late:
the converter added about 2.3 degrees, the first inverter about 2.2 degrees on the edge where the
converter output falls, and the second inverter about 1.2 degrees. The same deck with the
mismatch switched off inside lo_core alone put the gates within 0.1 degree of quadrature. The
converter output falls at about 5 mV/ps where the first inverter trips (near 1 V), against
8 mV/ps on its rising edge and 8 mV/ps on the divider's differential edge at tt, so the first
inverter's few mV of trip-point offset became picoseconds.

Trials, each over 20 irr draws at tt on the drawn core (phase error rms over the measured draws,
worst draw), with the chain's supply current at tt:

.. list-table::
   :header-rows: 1

   * - Converter and driver
     - Phase error rms (degree)
     - Worst draw (dB)
     - Supply current (mA)
   * - tail 400 uA (30 draws)
     - 2.06
     - 25.90
     - 23.75
   * - tail 600 uA
     - 0.87
     - 35.39
     - 24.71
   * - tail 600 uA, mirror 12/0.35, first inverter 16 and 6 um
     - 1.07
     - 32.51
     -
   * - tail 500 uA
     - 1.05
     - 34.99
     - 24.25
   * - tail 500 uA, xpd 16 um
     - 1.52
     - 30.39
     - 23.89
   * - tail 600 uA, xpd 16 um
     - 1.15
     - 33.86
     - 24.35

The runs at 60 ns of settling refused one or two draws each as not settled (see "Draws refused
as not settled at 60 ns"); the last two ran at 100 ns and refused none. Each row's draws are
drawn afresh for its netlist, so the rows are not paired draw by draw, and 20 draws leave about
16 % of noise on an rms. With the 32 um driver PMOS and 96 um NMOS a 600 uA tail takes the
supply current too near 25 mA for the 20-draw row, and a smaller xpd slows the gate's fall and
costs more phase than it saves current, so the tail went to 500 uA (40/0.25 um) with xpd at
32 um, and to 600 uA once the driver was made smaller (see "Gain spread and supply current
with the converters").

Draws refused as not settled at 60 ns
-------------------------------------

After the VLOW integrator's capacitor grew to 62 by 62 um (see "VLOW margin rode on a
difference of two mirrors"), the irr post script refused draws at every corner as not
settled: 2 of 20 at tt and 11 of 20 at ss_hot in the trial with a 600 uA tail. A refused ss_hot
draw rerun from 20 ns over five IF periods showed VLOW at 0.790 V at 60 ns, 0.766 V at 80 ns,
0.761 V at 100 ns and 0.760 V from 150 ns on, and the I/Q phase moving by 3.9 degrees between
the first two periods but by 0.04 degree between the periods that start at 83 and 147 ns. The
benches' settling time (tsettle in the stimulus file) is now 100 ns instead of 60 ns, and the
lo bench starts its window there too. The transients take about a fifth longer.

Quad gates left high at fs, 125 C
---------------------------------

With the first drawn core, the chain at fs, 1.62 V, 125 C with high R and C gave an IF common
mode of 19 mV: the quad gates swung only between 1.12 and 1.82 V while VLOW sat at 0.88 V, and
each switch carried 7 uA against about 0.6 mA. The driver NMOS pulls the gates down with only
VDD less VLOW of drive, and at that corner the PMOS replica puts VLOW high while the NMOS is
slow and hot. A driver NMOS twice as wide (192 um) did not help in an exploratory run of the
schematic core (gate low 0.92 V, 49 uA a switch). A PMOS pull-down to VLOW beside it (xpd,
32/0.15 um, gate on the stage before), whose Vsg is VLOW itself, took the gates to 0.76 V with
0.31 mA a switch (Architecture, "Gate drive at the skew corners"). A 16 um xpd, tried to save
supply current, cost image rejection at tt (see "Converter output too slow at 400 uA").

Gain spread and supply current with the converters
--------------------------------------------------

The whole run on a fresh clone with a 500 uA converter tail (driver 32 um PMOS, 96 um NMOS,
fourth inverter 40 and 16 um) missed two rows that the first drawn core had met: the 20 supply
current draws at tt reached 25.35 mA against 25 mA (24.25 mA typical), and the gain spread
over the five corners was 4.03 dB against 4 dB (27.52 dB at ss_cold, 31.55 dB at ff_cold). The
mixer's share had fallen by 0.33 dB at ss_cold against the first core: the gates' low time was
only about 0.40 of the period, so the two switches of a pair left a gap at each crossing, carried
less current (IF common mode 0.52 V at ss_cold against 0.61 V) and took less of the RF current
from the folding node. Trials, with the chain at tt, ss_cold and ff_cold and 20 irr draws at tt
on the drawn core:

.. list-table::
   :header-rows: 1

   * - Change from the 500 uA core
     - Supply at tt (mA)
     - Spread (dB)
     - Phase error rms (degree)
     - Worst irr draw (dB)
   * - none
     - 24.25
     - 4.03
     - 1.05
     - 34.99
   * - driver PMOS 24 um
     - 24.14
     - 3.96
     - 1.17
     - 33.72
   * - driver PMOS 16 um
     - 24.08
     - 3.87
     - 1.22
     - 33.27
   * - driver PMOS 16 um, LNA reference 398 uA
     - 23.80
     - 3.97
     - 1.22
     - 33.27
   * - driver PMOS 16 um, driver NMOS 80 um
     - 23.61
     - 3.89
     - 1.30
     - 30.03
   * - the same, fourth inverter 32 and 12 um
     - 23.29
     - 3.97
     - 1.19
     - 32.73
   * - the same, converter tail 550 uA
     - 23.52
     - 3.93
     - 1.04
     - 35.86

A smaller pull-up lets each gate rise more slowly than its partner falls, so the switches
overlap, and it also fights xpd for less of each period. A lower LNA current cut the supply
but cost more gain at ss_cold than at ff_cold. The last row's core then failed
``signoff run signoff/lo_core.toml``: with a 16 um pull-up the gates rose only to 1.52 V at
ss_hot and 1.45 V at ss_cold, short of 90 % of their swing, so the lo bench found no gate edge.
A 20 um pull-up reached 1.56 and 1.52 V against marks of 1.53 and 1.51 V, with 23.56 mA at tt
and a spread of 3.99 dB (27.61 to 31.60 dB); 24 um gave 4.04 dB, and the 20 um core with its
first inverter's NMOS at L 0.25 um (a higher trip point) left the ss_hot gates 1 mV short.
That 20 um core then gave 29.61 dB on draw 8 of the 20 irr draws at ss_hot, so the locked
image rejection row failed there (phase error rms 1.46 to 1.49 degrees at tt, ss_hot and
ss_cold). Two last trials, each with the chain at tt, ss_cold and ff_cold, the lo bench at
ss_hot and ss_cold and 20 irr draws at tt, ss_hot and ss_cold:

.. list-table::
   :header-rows: 1

   * - Change from the 20 um core
     - Supply at tt (mA)
     - Spread (dB)
     - Gate high at ss_cold (V, mark 1.505)
     - Worst irr draw at tt, ss_hot, ss_cold (dB)
   * - tail 600 uA
     - 23.78
     - 3.94
     - 1.513
     - 32.05, 34.47, 31.85
   * - tail 600 uA, pull-up 22 um, first inverter's NMOS at L 0.2 um
     - 23.89
     - 3.96
     - 1.531
     - 32.97, 31.44, 34.27

The core is built as the first of these: converter tail 600 uA (48/0.25 um), fourth inverter
32 (L 0.18) and 12 um, driver PMOS 20 um and NMOS 80 um. Its phase error rms over the 20 draws
was 0.88 degree at ss_hot and 0.97 at ss_cold. The spread holds by 0.06 dB, the supply current
by about 1.2 mA at tt before mismatch, and the gates' high level by 8 mV at ss_cold: all thin.
Each netlist draws its mismatch afresh, so these worst draws move with any resize; the rms is
the better guide.

Quad gates short of their high level at the crossings
-----------------------------------------------------

`make crossings` on the final core (commit 97295ca) ran the lo bench at ten crossings. At
ss_cold_low_rc, ss_hot_low_rc and sf_cold the quad gates rose only to 1.459, 1.528 and 1.488 V,
43, 1 and 13 mV under 90 % of their swing from VLOW to VDD, so the bench's edge measures found
nothing and the page could not be written (doc/lo_crossings.rst still holds the run of commit
3f045d6). The I/Q delay from the crossings was 89.96 to 90.01 degrees there, and the chain at
the skew corners gave 28.36 dB or more with IF common modes of 0.46 to 0.60 V. The cause is the
20 um driver pull-up chosen for the gain spread and supply current (see "Gain spread and supply
current with the converters"): the gate rises slowly, so it turns the switch off later than its
partner turns on. A stronger pull-up raises the supply current and the spread again, so the
case stayed open in the pending list (lo_gate_high_crossings).

With the longer tails of "Converter and latch tails' mismatch as I/Q phase error" the spread
fell to 3.85 dB and the supply current at tt to 23.64 mA, which left room for a 24 um
pull-up: the chain then gave 3.88 dB and 23.68 mA, and the gates' high level rose by about
50 mV (1.555 V at ss_cold, 1.586 V at ss_hot). `make crossings` on commit 5909cc2 found a
gate edge at all ten crossings, with the high level 31 mV over the 90 % mark at
ss_cold_low_rc, the least, and lo_quadrature 0.099 degree or less, so the pending row went.

Image rejection over 100 draws with the converters
--------------------------------------------------

`make mismatch` on the final core (commit 0dc1382) gave a worst draw of 32.05 dB of 50 at tt,
31.25 dB of 100 at ss_hot, 29.24 dB of 100 at ss_cold (draw 71), 35.19 and 33.79 dB of 20 at
fs_cold and sf_cold, with no draw refused. The phase error sigma was 1.00, 1.05 and 1.13 degrees
at tt, ss_hot and ss_cold and 0.68 and 0.98 degree at the skew corners, against 1.39, 1.19 and
3.49 degrees for the first drawn core. The worst of 100 at ss_cold still misses 30 dB, and the
sigma misses 1 degree at ss_hot and ss_cold. Recorded attempts on the converters are in
"Converter pair in triode and mirror mismatch at ss_cold", "Converter output too slow at
400 uA" and "Gain spread and supply current with the converters". The first inverter's
trip-point offset on the converter's slow falling edge was thought the largest remaining
term, but switching off each group's mismatch in turn showed the converter and latch tails
first (see "Converter and latch tails' mismatch as I/Q phase error"). With the tails at 72/1
and 100/0.5 and the 24 um pull-up, `make mismatch` on commit 5909cc2 gave a worst draw of
34.86 dB of 50 at tt, 33.05 dB of 100 at ss_cold, 33.21 dB of 100 at ss_hot, 35.85 and
35.61 dB of 20 at fs_cold and sf_cold, with no draw refused, and phase error sigmas of 0.89,
0.74, 0.84, 0.70 and 0.81 degree. Every corner meets 30 dB and 1 degree; the 0.7 degree goal
is met at fs_cold alone.

Converter and latch tails' mismatch as I/Q phase error
------------------------------------------------------

The by-hand budget in Architecture, "LO conversion" put the phase error sigma near
0.6 degree, and make mismatch measured 1.13 degrees at ss_cold. To find the rest, draws 1 to
20 and 71 of that run at ss_cold were run again with one group's MOSFET mismatch switched off
at a time (the method of ``make shares``, run by hand on the core of commit 0dc1382). The
shares, rms over the 21 draws of the change in phase error, against 1.18 degrees rms with all
mismatch on:

.. list-table::
   :header-rows: 1

   * - Group switched off
     - Share (degree)
   * - converter tails (48/0.25)
     - 0.78
   * - latches (tails, pairs)
     - 0.49
   * - inverter 3
     - 0.41
   * - inverter 2
     - 0.36
   * - inverter 4
     - 0.19
   * - bias and lo_bias
     - 0.17
   * - converter mirror, converter pair, gate driver, mixers
     - 0.13, 0.12, 0.11, 0.10
   * - quad switches
     - 0.01

The converter's delay goes as its tail current, and the four tails were 12 um^2 each at
L 0.25 with a gm/ID near 11, so about 1.2 mV of threshold mismatch became about 1.3 % of
current and 1 ps of delay between the lines. The budget had left the tails out, and it had
left out the two latch tails for the same reason. The mixers' share of the gain error was
the largest (0.134 dB rms falls to 0.070 dB with the mixers' mismatch off). Trials on the
same 21 draws with the tails' geometry changed in the extracted netlist (phase error rms):

.. list-table::
   :header-rows: 1

   * - Converter tail, latch tail
     - ss_cold (degree)
     - ss_hot (degree)
   * - 48/0.25, 80/0.25 (the core of commit 0dc1382)
     - 1.18
     - 1.04
   * - 72/1 in 8 um fingers, 80/0.25
     - 0.84
     -
   * - 72/1 in 8 um fingers, 136/1
     - 0.74
     -
   * - 52.5/0.5, 95/0.5
     - 0.78
     -
   * - 72/1 in 12 um fingers, 136/1
     - 0.73
     -
   * - 72/1 in 12 um fingers, 100/0.5
     - 0.70
     - 0.70
   * - 72/1 in 8 um fingers, 80/0.25, inverter 3 at 8 and 8 um
     - 0.92 (20 draws)
     -

A smaller third inverter made it worse: its own offset grew faster than its input edge
steepened. A latch tail at L 1 gives 18 % less current at ff, 125 C than at 27 C against
the reference's L 0.25, which would cut the divider's swing at ff_hot by about a fifth, so the
latch tails went to 100/0.5 and the converter tails to 72/1 in six 12 um fingers, which keeps
each buffer column's tail row within 2.4 um of its old width. The drawn core grew from 73.7 by
150.8 um to 78.75 by 159.3 um. With these tails the quad gates' high level at ss_cold fell to
exactly 90 % of its swing (1.505 V), so the lo bench found no edge there, and the driver
pull-up went from 20 to 24 um (see "Quad gates short of their high level at the crossings").

Model compression about 1 dB optimistic
---------------------------------------

The model put the input 1 dB point at -18.9 dBm at tt, but the chain on transistors at
-20 dBm available already lost 1.09 dB there. The mixer's fit took three levels for three
coefficients, so its fit check could never fail, but the fit was not the cause. The LNA's
output carries a common-mode second harmonic (16 mV at 3150 MHz at -20 dBm at tt), and the
mixers' pseudo-differential transconductors mix it with the fundamental and lose gain. The
model's mixer runs were driven by a pure differential sine and never saw it: at one mixer input
(0.308 V peak) the mixer run lost 0.46 dB and the chain's mixer 0.84 dB. The IF common mode was
ruled out, since the mixer run had the higher one (0.91 against 0.87 V), and 17.5 mV of second
harmonic added to a mixer run moved its gain by -0.53 dB in phase and +0.48 dB in antiphase.

The LNA runs now record the second harmonic at each level, an .ac at 3150 MHz gives the
source's transfer to the mixer inputs, and every mixer run carries the harmonic the LNA
would give at that level. Each stage is fitted on five levels (LNA -30 to -6 dBm available,
mixers 0.008 to 0.6 V peak) to fifth order, with its worst miss refused past 0.1 dB, and the
model bench runs the chain deck itself at 2 mV and at the model's own 1 dB point. At tt
(model bench on the schematics with lo_core extracted) the model then put the 1 dB point at
-19.50 dBm and the chain lost 1.05 dB there against the model's 0.99 to 1.00 dB.

IF common-mode fit refused at ss_hot
------------------------------------

With the five mixer levels the IF common mode was first fitted as an even quartic in the
input amplitude, refused past 20 mV of miss. At ss_hot the levels were 0.482, 0.596, 0.831,
1.031 and 1.170 V, flattening as the switches run out of headroom, and the fit missed by
26.7 mV, so the model bench gave no figure at that corner. The level is now a monotone cubic
through the measured points, flat under the smallest level and refused above the largest,
since no fit in the amplitude is needed where the points are measured.

Fifth-order mixer fit refused at ss_cold
----------------------------------------

In the whole run on the wired schematics the model bench stopped at ss_cold: the I mixer's
fifth-order fit missed its 0.6 V level by 0.152 dB against the 0.1 dB bound, so model_agreement
and compression_agreement had no value there. The mixers now have a sixth level (0.525 V) and
a seventh-order fit, and the model bench at the five corners gave fits within the bound, a
compression error of 0.05 to 0.14 dB and a gain error of 0.31 to 0.62 dB, the latter from the
block runs lacking the LNA output line (pending, wire_loads_in_block_benches).

VLOW step read the two runs' start-up as overshoot
--------------------------------------------------

The vlow bench reads the loop's margin from a 50 uA step into VLOW with LO2 running, as the
difference between a run with the step and one without. With the step at 20 ns, make crossings
on the cascoded bias core gave 42.2 degrees at ss_cold_low_rc against 55.6 before, while every
other crossing moved by under 0.1 degree and the loop-gain .ac there gave 61.5 degrees running.
The two runs' divider start-ups differ a little, and their shunt currents still differed by
15 uA just before the step, which the peak took as 26 % overshoot. The step now comes at 40 ns,
where the two runs agree within 0.2 uA, and the same crossing reads 54.7 degrees.

Gain sigma with the first cascoded core
---------------------------------------

The first cascoded core had a 192/2 um low-Vt mirror and Rref of one IF load unit. The whole run
on a fresh clone failed conv_gain_sigma_i and conv_gain_sigma_q (0.346 and 0.348 dB against
0.25) and met supply_current_draws by 4 uA (24.996 mA on draw 6). The gain followed the supply
current from draw to draw, so it was the core current. In an operating-point deck with one
group's mismatch switched off at a time (60 draws at tt), the mirror gave 1.3 % of the core's
1.6 % sigma and the resistors most of the rest, because the low-Vt PMOS matches about three
times worse than the nfet (A_VT 10.9 against 3.4 mV um). The mirror is now 384/4 um, the same
W/L with four times the area, and Rref is four units, two in series twice. The chain over 20
draws at tt then gave 0.12 and 0.15 dB and at most 23.86 mA.

The same run's model bench stopped at ss_cold, because the operating point of its noise deck
converged only by ngspice's transient fallback. The core's kick device pulls the low-Vt gate
line now, and at L 0.5 it made Newton's gmin and source stepping fail there. At L 1 the lna
and noise decks converge directly at all five corners.

