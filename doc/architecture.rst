Architecture
============

PureBandFront takes the GPS L1 signal at the package pin to quadrature I and Q at a 15.75 MHz
low IF on SKY130 1.8 V devices. A differential inductively degenerated cascode LNA drives two
LC-folded cascode mixers. Each mixer has an NMOS transconductor, an LC resonator to VDD in place
of the folding current source, and a PMOS switching quad whose gates swing from VDD down to a
rail VLOW, so the on switch is saturated and its IF load returns to VSS. A divide-by-two of two
CML latches makes quadrature from the 3118.5 MHz LO, and inverter chains drive the quad gates.
This page is the plan for the bias and LO drive as revised after the first circuit. The first
plan and its review are summed up in the design review (R1 to R19).

Why the first bias failed
-------------------------

The first bias was one beta multiplier with a 1.5/0.18 um diode and a 6/0.18 um source device,
and every block took a copy of its current. Run outside CI it failed three ways:

* At ff, 1.62 V, 125 C with low passives the chain gain fell to 20.2 dB (29.3 dB at tt). The
  short pair is far from square law, so the reference's gm was 0.30 mS there against 0.40 mS at
  tt, although Rref was lowest. The transconductors sat near VDD while their diode replica sat at
  0.9 V, and DIBL moved their current ratio from 26.6 to 20.0.
* A square-law constant-gm current follows 1/(mu Cox R^2), so the one current law cannot also
  hold the divider's swing I R: a 100 uA design gives about 54 uA at ss_cold and 196 uA at
  ff_hot.
* The pair's small area moved every bias current by about 30 % a sigma, so the supply current
  reached 26.1 mA on one of 16 tt draws and the divider stopped on one ss_cold draw.

Two current laws
----------------

The bias cell keeps one start-up and one EN, and makes two currents.

``IB_LNA`` and ``VB_MIX`` follow the constant-gm law. Their reference is an NMOS beta multiplier
with S = 4, at L 4 um, the source device's body tied to its source in an isolated p-well, so the
body effect does not enter the gm relation, and Rref made of four IF load units of res_high_po,
two in series twice, so that its own mismatch stays under half a percent.
The pair runs at a gm/ID of about 12, the transconductors' own, because a pair deeper in square
law left the L 0.18 um copies 12 % short of gm times Rref at ss_cold.

Every device of the core has a cascode, so that no drain in it follows VDD. The NMOS cascodes (L
1 um) take their gates from a line that a resistor of the Rref poly lifts about 0.2 V above the
pair's gate line, and the PMOS cascodes theirs from a line that a second such resistor drops
about 0.2 V under the mirror's gate line, so the core needs no bias branch of its own. The PMOS
mirror is low-Vt, 384/4 um: a standard 1.8 V PMOS at L 2 um needs about 1.3 V of Vsg at -40 C,
which would leave the pair's drain at 0.3 V at 1.62 V, with no room for its cascode. The low-Vt
device matches about three times worse than the nfet (A_VT of 10.9 against 3.4 mV um in the
kit's mismatch parameters), so the mirror is large: at 192/2 um it gave the core current 1.3 %
of its 1.6 % sigma, and the gain 0.35 dB of sigma over 20 draws at tt. Its cascodes are 768/2
um, since the branch with the NMOS diode ends on a line that holds its voltage to ground while
the other follows VDD, and at L 0.5 um they let the core move 1.2 % over the supply. No output
mirrors from the low-Vt line, whose devices lose about 2 % of current over 0.36 V of drain
voltage. Two cascoded NMOS copies of the diode device instead feed two standard PMOS diodes:
``pg`` (99.6/2 um) for the mixer replica and the cascode line, and ``plna`` (400/4 um) for
IB_LNA alone, whose 1792/4 um output has only 0.4 V of drain at ff, 125 C and 1.62 V. The design
aim is that the transconductor's and the LNA input finger's gm times Rref stays within 3 % over
the five locked corners and the crossings, read from an operating point of a bias bench copy of
each. The cascoded core holds the transconductor copy within -4.1 to +1.8 % on the corners and
-8.1 to +4.6 % on the crossings (bias bench, gmr_mix). A gm servo on an L 0.18 replica is the
next step if the spread needs it.

``IB_DIV`` follows a V/R law: the Vgs of a 10/1 um NMOS across a resistor of the latch loads'
own poly, held there by a one-transistor amplifier and a PMOS mirror, so the stack holds a
single Vgs and works at 1.62 V and -40 C. The threshold falls by about 1 mV/K while the
overdrive rises with temperature, so Vgs moves much less than either. IB_DIV times the latch
load, the divider's swing, stays within 0.35 to 0.59 V over the corners and skew corners (not
within 12 % of tt, as an earlier reading had it), and IB_DIV within 0.80 to 1.30 times its
100 uA design. This current feeds the divider tails, the clock bias, the VLOW
replica and the standing current into VLOW. The switch current then also goes as V/R, so the
IF common mode, which is the switch current times the IF load, holds over the poly corners.
The loop is a feedback amplifier with a 20 pF dominant pole.

The vr bench (benches/vr.py) breaks this loop at xamp's gate with a 0 V source that carries
the AC drive, and reads the loop gain from an .ac at the operating point. Voltage injection
alone is enough there because the gate is a small capacitance against the 20 pF on vrx. A row
of the project's own, vr_loop_stability, asks for at least 45 degrees of phase margin at every
corner. On the schematic (`signoff sim signoff/purebandfront.toml vr`) the bench printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Loop gain at 1 Hz (dB)
     - Crossover (MHz)
     - IB_DIV (uA)
   * - tt
     - 78.3
     - 47.4
     - 12.1
     - 99.7
   * - ss_hot
     - 82.2
     - 44.1
     - 6.5
     - 79.5
   * - ff_cold
     - 73.3
     - 49.7
     - 21.2
     - 122.9
   * - ss_cold
     - 76.2
     - 48.9
     - 14.2
     - 93.2
   * - ff_hot
     - 83.1
     - 40.4
     - 7.5
     - 105.9

Both loops start from the one static start-up circuit, which pulls each core's PMOS gate line
while its NMOS gate line is dead, and EN low clamps every gate line and every output line
(``IB_LNA``, ``VB_MIX``, ``IB_DIV``) to its rail. The first circuit's 23 uA at ff_hot with EN low
came from the output lines floating and the off PMOS leakage being mirrored ten to thirty times.

Every output must hold sigma(I)/I of 3 % or less over mismatch draws. With A_VT about 5 mV um
for the nfet and gm/ID of 8 in the mirrors, that asks for about 2 um^2 or more for every mirror
device and at least 20 um^2 for the pair, whose offset divides by I Rref.

LNA reference
-------------

The LNA's reference is a copy of five input fingers under a copy of five cascode fingers, in a
wide-swing cascode mirror. IB_LNA enters on the cascode gate line, which also biases the pair's
two cascodes and carries a 3.2 pF MIM capacitor as their RF ground, and drops about 0.35 V
across an 800 ohm resistor of the Rref poly to the gate line of the reference and, through the
31 kohm feeds, of the pair. Because the reference cascode runs at the pair cascodes' current
density with the same gate voltage, the reference's drain sits where the pair's drains do, at
0.25 to 0.40 V over the corners, and the pair carries its 28 to 5 ratio at any supply. IB_LNA
times the resistor follows the overdrive under the constant-gm law, so that drain voltage
holds over the poly corners too.

The first LNA had its cascode gates at VDD and a diode reference, so the pair's drains sat 0.5 to
0.9 V above the reference's drain and the pair carried 20 % over its ratio at 1.98 V and 9 %
under it at 1.62 V (Design failures, "LNA pair current moves with the supply"). With the cascode
reference the LNA current moved by 4 to 6 % from 1.62 to 1.98 V, and 3.4 to 4.1 % of that was
IB_LNA itself, since the constant-gm core's NMOS xm2 had only 0.27 V of drain voltage at
1.62 V and its current rose with the supply. With the cascoded core and the ``plna`` line the
pair current moves by 1.4 % (ss_hot) to 3.0 % (ff_hot) in the bias bench on the schematics,
and IB_LNA by 0.78 % (tt) to 1.06 % (ff_hot); over the ten crossings of make crossings they
move by 1.8 to 2.8 % and 0.7 to 1.5 %. The rest is the pair's own, because its cascodes'
drains follow VDD and the L 0.15 um pair feels a little of that through its cascode. The bias
bench prints both at the two supply ends of its corner (``lna_1v62_ma``, ``lna_1v98_ma``,
``lna_supply_shift_pct`` and ``ib_lna_supply_shift_pct``), with EN stepping with the supply.

Mixer transconductor and its replica
------------------------------------

Each transconductor gets an NMOS cascode, gate at ``VC_MIX``, so its drain sits at about 0.4 V
instead of near VDD. The bias cell's replica is a scaled copy of one transconductor with the
same cascode in a low-voltage cascode mirror, so both drains sit at the same voltage and DIBL
no longer sets the ratio. Both mixers take the same ``VB_MIX`` and ``VC_MIX``. The mixer cell's
ports grow by ``VC``. The transconductor stays at L 0.18 um and about 1 mA each.

Quads and the current split
---------------------------

The RF current splits between the folding tank (Rp about 950 ohm for 12 nH at Q 8) and the on
switch's 1/gm. A switch at a gm/ID of 12 to 14 would leave the gate driver almost no drive at the
hot corners (R20), so the switches are 100/0.18 um at about 0.62 mA and a gm/ID near 10. The
switch current comes from ``IB_DIV`` through the VLOW replica, whose size sets the ratio. The
model bench reads the split as the quad's RF current over the cascode drain's, and gives eta
0.90 to 0.92 at all five corners (the whole run named in the README's results). The slower gate
edges at ss_hot and ff_hot show instead in the quad's commutation, its IF current over its RF
current against 2/pi: 0.81 and 0.84 there against 0.92 at tt. An earlier reading from the quad
and cascode currents in a copy of the chain bench took both together and gave 0.78 at the hot
corners. A 15 nH folding coil raised that figure at ss_hot by only 0.03 in an exploratory run,
and more switch current would take the IF common mode past 0.8 V, so the hot-corner switching
loss is carried in the gain spread.

LO conversion
-------------

The divider's outputs are CML, about 0.45 V a side around VDD less 0.23 V. In the first drawn
core each of them reached its gate line through an AC-coupled inverter held at its own trip
point by a feedback resistor, then a second stage and a taper. At ss_cold that first stage sat
near threshold, and its output was a 0.75 V triangle whose slope where the second stage trips
was about 2.4 mV/ps, so every mV of trip-point offset between the two stages became 0.4 ps, or
0.25 degree at 1559 MHz. The worst of 100 irr draws at ss_cold rejected the image by 17.75 dB,
with a phase error sigma of 3.5 degrees. Wider devices did not help, because the slope and not
the offset was the lever.

The timing decision is now taken on the divider's differential signal. Each gate line has its
own converter, an NMOS pair DC-coupled to one divider pair with a PMOS mirror load and a tail
mirrored from NB, the latch tails' gate line, so its current follows IB_DIV. The gip converter
takes ip on its output side and in on its diode side, and the gin converter the reverse, and
the Q lines likewise. The two lines of a quad then switch on one differential edge with
opposite signs. Three inverters follow, then the gate driver (24 um PMOS, 80 um NMOS in a deep
n-well returning to VLOW, and a 32 um PMOS pull-down to VLOW). With four inversions after the
converter, a switch conducts while its divider output is high, as before.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Why
   * - pair xa, xb
     - 10/0.15
     - about 4 mV of Vt sigma a device; 20 fF on each divider output, against the 300 fF
       coupling caps of the first core
   * - mirror xla, xlb
     - 16/0.35, low Vt
     - pulls the converter output to VDD, so the first inverter sees a full high level. The
       divider outputs sit 0.23 V under VDD, so a standard PMOS diode (about 1.1 V of Vsg at
       ss, 1.62 V, -40 C) left the pair in triode; the low-Vt device at 16/0.35 also has half
       the offset of an 8/0.15 standard one
   * - tail xtail
     - 72/1, six 12 um fingers
     - about 470 uA at tt from IB_DIV's reference (8/0.25); against that reference the ratio
       is 13 to 15 % higher at -40 C and 11 % lower at 125 C, and IB_DIV itself rises at the
       cold end, so the tail spans about 340 uA (ss_hot) to 670 uA (ff_cold); falls to zero
       with NB when EN is low. The converter's delay goes as its tail
       current, so the tails' mismatch is phase error: at 48/0.25 it was the largest share,
       0.78 of 1.18 degrees rms at ss_cold (Design failures, "Converter and latch tails'
       mismatch as I/Q phase error")
   * - inverters 2, 3, 4
     - 12 and 4, 12 and 12, 32 (L 0.18) and 12
     - taper into the driver's 100 um of gate; the first trips above mid-supply, since the converter
       output swings from its tail node (about 0.6 V) to VDD; the second has equal widths, so
       its strong NMOS pulls the next line low early against the mirror's slower release
   * - driver xp5, xn5, xpd
     - 24, 80 (deep n-well), 32
     - pull-up to VDD, and two pull-downs to VLOW, the PMOS one for the fast-PMOS corners. The
       small pull-up lets a gate rise (switch off) more slowly than its partner falls, so the
       switches of a pair overlap rather than leave a gap: more switch current and gain at
       ss_cold, and less current through the pull-up while xpd pulls down (Design failures,
       "Gain spread and supply current with the converters"). At 20 um the gates' high level
       fell short of 90 % of its swing at three crossings
   * - park xpark
     - 0.5/0.15
     - holds the converter output at VDD with EN low, so every inverter is static and every
       quad gate parks at VDD

The divider's differential edge is about 14 mV/ps at ss_cold, six times the old first stage's
slope. Sigma budget of one gate line's timing at ss_cold:

.. list-table::
   :header-rows: 1

   * - Source
     - Estimate
   * - converter offset, about 5 mV (pair and low-Vt mirror), over 14 mV/ps
     - 0.35 ps
   * - first inverter's trip point, about 5 mV, over the converter's falling edge, which
       the drawn core gives at about 5 mV/ps at 400 uA (not the 16 mV/ps first estimated)
     - 1 ps at 400 uA, about 0.8 ps at 470 uA
   * - delay mismatch of inverters 3 and 4 and the driver, about 1 % of 30 to 60 ps each
     - 0.5 ps
   * - converter tail's current mismatch, about 1 % of its delay
     - first left out; 0.5 ps at 72/1
   * - latch tails, the same for the divider's two halves
     - first left out; about 0.3 ps at 100/0.5
   * - one line
     - about 1.2 ps, 0.7 degree

A quad's differential drive crosses at the mean of its two lines, so the I drive's timing
has about 0.7 times one line's sigma and the phase error between I and Q about one line's.
The irr bench measured more, and running the draws again with one group's mismatch off at a
time (make shares) showed the two tails' terms, which the first budget had left out: with
48/0.25 converter tails and 80/0.25 latch tails they were 0.78 and about 0.4 of 1.18 degrees
rms at ss_cold. The limit of the phase error sigma is 1 degree at every corner with a goal of 0.7 degree;
make mismatch records it (Mismatch). With 0.1 dB of gain
error, 0.7 degree gives about 35 dB on the worst of 100 draws. The lo_quadrature row of the
drawn core is aimed at 0.25 degree, half its limit, so the mixers' drawing has room.

The converters draw 1.9 mA from IB_DIV at tt and the self-biased first stages' standing
current goes. The buffers draw more than the 7.9 mA of the first drawn core (lo bench on the
drawn core, see the LO core layout's README), and the chain at tt stays under 25 mA. No
stage is biased near threshold, but the converter has little headroom at ss, 1.62 V and -40 C:
a DC deck of the converter there puts its common source at 0.41 V at balance and 0.24 V with
the output side on, the diode-side device in triode (0.11 V of Vds against 0.17 V of Vdsat)
when its input is high, and the 72/1 tail near the edge of saturation, its current 4 % down
during the edge. The lo bench and make mismatch at ss_cold judge the result. The first inverter sees the converter's edge, the slowest in
the chain; every later inverter sees an edge of 12 mV/ps or more (irr draw at tt).

Gate drive at the skew corners
------------------------------

The quad gates swing from VDD down to VLOW, and the driver NMOS pulls them down with only VDD
less VLOW, which is the switch's own Vsg. At fs, 1.62 V, 125 C with high passives the PMOS
switch is fast, so its replica puts VLOW at 0.88 V, while the driver NMOS is slow and hot with
0.74 V of drive. The lo bench on the drawn core there leaves every gate between 1.12 and
1.82 V, the switches carry 7 uA against 0.6 mA, and the chain's IF common mode falls to
19 mV. The schematic core reaches 0.84 V for an instant and carries 0.10 mA. At sf, 125 C the
gates reach 0.62 V against a VLOW of 0.77 V and the switches carry 0.37 mA. The cause is the
driver's pull-down at fs_hot, with the wiring's 51 fF a gate line on top of the switch gates,
and the gates overshoot VDD by about 0.2 V at every corner through the switches' own
capacitance. A driver NMOS twice as wide (192 um) did not help in an exploratory run of the
schematic core with the converters (gate low 0.92 V, 49 uA a switch). A PMOS pull-down beside
the NMOS, 32/0.15 um with its gate on the stage before, did: its Vsg is VLOW itself, which is
largest exactly where the PMOS switch is fast, and the gates then reached 0.76 V with 0.31 mA a
switch, and no longer overshot VDD. Its gate leads the NMOS's by one stage, so both pull-downs
briefly overlap the pull-up once a period and dump that charge into VLOW. Each gate must reach
within 10 % of its swing of VLOW, but that alone passes a switch at half its current, so the
skew corners are judged by the chain's gain and IF common mode, and the lo bench prints each
switch's current (``iswitch_ma``); the chain must settle at fs and sf at both temperature
ends.

The divider's swing is set by IB_DIV times the latch load, which the V/R law holds (0.35 to
0.59 V over the corners and skew corners with the latch tails at L 0.5, lo bench and make
crossings on commit 5909cc2), and the latches divide at ss_cold with IB_DIV at
70 uA, 30 % below its design value.

VLOW loop
---------

VLOW is set by a replica PMOS, an eighth of a quad switch, which senses VLOW on a line of its
own. An integrator holds the replica at exactly IB_DIV and sinks the standing current and all
the gate charge through a shunt of its own. A proportional path sets the crossover through a
second shunt that runs at a fixed current whatever the LO does, so the loop's second pole no
longer moves with the drivers' gate charge, which vanishes while EN is high and LO2 idle. A
standing current of 0.5 mA from VDD into VLOW keeps both shunts conducting.

In the first drawn core the proportional shunt's gate diode xz carried the difference of two
mirrors, 2.2 IB_DIV from xpz less twice the replica's current through xsb, about 20 uA with a
sigma of 6 to 7 uA from the two mirrors, so at -2 sigma the pole at z fell to about 95 MHz
against a crossover near 160 MHz and the margin to about 40 degrees.

The diode now runs on a current of its own, a quarter of IB_DIV (25 uA from the pb mirror
through xpzd), and xpz sources twice IB_DIV against xsb, so at DC only the mismatch of that pair
reaches z on top of the diode's own current. The planned 100 uA was not built. Against a 0.4 mA
shunt it leaves a 4 to 1 mirror and cuts the proportional gain fivefold, and an exploratory run
with 50 uA, an 8 to 1 mirror and the old integrator already fell to a 46 MHz crossover and 38
degrees from the step at tt. With 25 uA the diode (13.5/0.15 um) mirrors 16 to 1 into the shunt
(216/0.15 um), which keeps the shunt at 0.4 mA and the pb mirror's load at 2.25 IB_DIV where it
was 2.2. The crossover is a quarter to a third lower than before (84 against 110 MHz at tt), so
the pole at z stays clear of it even at half the diode's current. An exploratory run at ss_hot
with a shunt of 192 um, a 50 by 50 um integrator capacitor and the diode cut to 12 uA gave 65
degrees idle, 56 running and 55 from the step.

The integrator's capacitor went from 40 by 40 to 62 by 62 um (7.7 pF) to move the PI zero down
with the crossover. At 50 by 50 um the step margin was 47.6 degrees at sf_cold and 48.9 at
ss_cold. Note that the integrator's tail after LO2 starts is slower by about the same factor,
by our estimate twice the old time constant, and the chain and irr benches' settling checks
have not been rerun with it.

The vlow bench on the schematic (signoff sim with --schematic, the five corners from
signoff/purebandfront.toml and the skew corners from benches/crossings.toml) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin idle (deg)
     - Margin running (deg)
     - Margin from the step (deg)
     - Crossover idle (MHz)
   * - tt
     - 68.7
     - 66.4
     - 62.1
     - 84.3
   * - ss_hot
     - 70.2
     - 65.9
     - 64.7
     - 54.6
   * - ff_cold
     - 65.6
     - 65.2
     - 62.4
     - 135.9
   * - ss_cold
     - 73.9
     - 62.8
     - 54.6
     - 57.3
   * - ff_hot
     - 66.3
     - 68.2
     - 68.9
     - 89.0
   * - sf_cold
     - 74.0
     - 62.1
     - 54.3
     - 74.9
   * - sf_hot
     - 70.8
     - 68.4
     - 66.7
     - 54.5
   * - fs_cold
     - 71.5
     - 63.3
     - 56.9
     - 87.8
   * - fs_hot
     - 68.6
     - 67.9
     - 72.4
     - 60.6

VLOW stays at 0.793 V at tt and 0.744 V at ss_hot, within 1 mV of the old circuit. The gate
charge in the first 20 ns after LO2 starts falls from 2.19 to 2.11 mA at tt and from 1.97 to
1.85 mA at ss_hot. The slower loop, which lets VLOW rise further in that time, is the likely
cause.

Over 20 mismatch draws each (signoff sim with --samples 20 and --schematic) the idle margin
is at least 63.7 degrees at ss_hot (mean 69.8, sigma 2.7) and 63.0 at ff_hot (mean 66.5, sigma
2.3), and the margin from the step is at least 62.1 (mean 64.9, sigma 2.0) and 67.3 (mean 68.8,
sigma 0.9). The crossover at ss_hot spreads with a sigma of 2.3 MHz, where the old circuit's
spread 9.1 MHz. Three ff_hot draws gave only about 1.5 mA of gate charge in the first 20 ns
against 1.86 mA at the corner, which the old circuit's draws did not (1.76 mA lowest).

The loop is a feedback amplifier with a locked row: phase margin at least 45 degrees at every
corner, from a loop-gain .ac at the idle operating point (the vlow bench, by double injection at
the sense line, which also prints loop gain and crossover, and the same with the running gate
charge injected as DC, its average from 10 to 40 ns after LO2 starts). A row of the project's
own reads the margin again from the overshoot of a small current step into VLOW with LO2
running, 40 ns after LO2 starts, against a second run without the step. Both are also held over 20 mismatch draws at
ss_hot and ff_hot, where the loop is slowest and fastest, at 45 degrees on every draw.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - bias
     - VDD VSS EN IB_LNA VB_MIX VC_MIX IB_DIV
     - constant-gm core, V/R core, start-up, EN clamps, mixer replica and cascode bias
   * - lna
     - VDD VSS RFP RFN OUTP OUTN IB
     - as before; its reference is five input fingers under five cascode fingers, at 425 uA
   * - mixer
     - VDD VSS INP INN FP FN IFP IFN VB VC
     - transconductor with cascode, folding tanks, IF loads
   * - lo_bias
     - VDD VSS EN IB_DIV VCK VLOW VSENSE
     - IB_DIV reference (which is also the divider tails' gate line), clock bias, VLOW regulator
       with its 40 pF; schematic
   * - lo_core
     - VDD VDD_DIV VSS EN LO2P LO2N NB VCK VLOW FIP FIN FQP FQN IFIP IFIN IFQP IFQN
     - divider, four buffer chains, both quads; drawn with gdstk

The VLOW regulator and the clock bias leave lo_core for lo_bias, which stays a schematic, so the
drawn core holds only the divider, the buffers and the quads. Both are leaf cells in signoff.
The divider has a supply pin of its own (VDD_DIV), so a bench can read its current.
The models configuration simulates lo_core from Magic's extraction of the drawing, with each
device's parallel fingers written as one device of the finger's width and m = N
(purebandfront/fingers.py), which keeps every wiring capacitor and runs as fast as the
schematic; signoff/lo_core.toml simulates Magic's own netlist, finger by finger.

Floorplan
---------

The floorplan sets the wire loads that the schematics carry. It is not drawn beyond lo_core,
so every length below is an estimate read from it. We place the LNA at the RF pads on the
bottom edge, the two mixers on either side of lo_core and mirrored about the I/Q axis, and
bias and lo_bias above lo_core, outside every coil's footprint. The eight coils stay lumped
models, and the floorplan gives each one the square footprint of a planar spiral on met5 that
reaches its inductance by the modified Wheeler formula (Mohan et al., "Simple Accurate
Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State Circuits, 1999). Coils
keep 40 um from each other and from any circuit.

.. list-table::
   :header-rows: 1

   * - Block
     - Footprint (um)
     - Place
   * - LNA load coils, 7 nH
     - 315 square, 4 turns of 14 um
     - either side of the LNA, above the degeneration coils
   * - degeneration coils, 1.5 nH
     - 225 square, 2 turns of 16 um
     - either side of the RF pads
   * - folding coils, 12 nH
     - 365 square, 5 turns of 14 um
     - two beside each mixer, one above and one below its centre line
   * - LNA
     - 120 by 150
     - just above the RF pads, centred on them
   * - mixers
     - 90 by 100 each
     - either side of lo_core, level with its quads
   * - lo_core
     - 78.75 by 159.3 (drawn)
     - on the I/Q axis, quads at its bottom
   * - lo_bias, bias
     - about 220 by 110 and 200 by 140
     - above lo_core on the I/Q axis, below the LO2 pads

Take the I/Q axis as x = 0 with y upwards from the RF pads. The folding coils fill two columns
from x = 210 to 575 um on each side, and the LNA's four coils sit below them, mirrored about the
LNA's own axis. The RF pad pair sits on the pad ring's grid 30 um left of the I/Q axis, and
the LNA is centred on it. The LNA output pair runs up the core column between
the coils to a tee just below the mixers, and from there the Q branch is 60 um longer than the
I branch. Every other net of the I side is the mirror image of its Q twin. The IF lines leave
each mixer between its two folding coils for the IF pads on the die's sides, and the LO2 lines
come down from the top edge past bias and lo_bias.

Capacitance per length
~~~~~~~~~~~~~~~~~~~~~~

The per-length figures are Magic's, from straight test lines that layout/wire_lines.py draws
over bare substrate with a grounded p-tap, alone or beside grounded neighbours at minimum
spacing. Each line is drawn 100 and 300 um long, and the difference of the two extracted
capacitances over 200 um is the figure, so the ends drop out. The lines are extracted with
``python layout/wire_lines.py build/wire_lines`` and then ``signoff extract
build/wire_lines/wire_lines.toml wire_lines``. Sheet resistances are the kit's Magic tech
file's (125 mohm/sq for met1 and met2, 47 mohm/sq for met3 and met4).

.. list-table::
   :header-rows: 1

   * - Line
     - Width, spacing (um)
     - Neighbours
     - fF/um
   * - met1
     - 0.5, 0.14
     - none, one
     - 0.0940, 0.1681
   * - met2
     - 0.5, 0.14
     - none, one
     - 0.0843, 0.1613
   * - met3
     - 1, 0.3
     - none, one
     - 0.0944, 0.1610
   * - met3
     - 2, 0.3
     - none, one, two
     - 0.1067, 0.1734, 0.2400
   * - met3
     - 4
     - none
     - 0.1315
   * - met4
     - 2
     - none
     - 0.0902

A neighbour at minimum spacing adds about 0.07 fF/um, as much as the line's own area and
fringe to the substrate. RF lines are shielded, so they take the figure with one neighbour
(each line of a pair has its shield outside and the pair's own gap is wide). Lines over
substrate are the lower bound. A line that crosses other wiring inside a cell sees more, which
is why the drawn lo_core came out several times above its first estimates.

Wires between the cells
~~~~~~~~~~~~~~~~~~~~~~~

Each net between the cells at the top level is a pi of its own (half the capacitance at each
end and the series resistance between) in cells/wires.spice, which the top level and the irr
bench both instantiate. The I and Q mixers each have their own lines, and the two mixers'
lines differ only where the LNA output tees off.

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - To
     - Layer
     - Length (um)
     - C (fF)
     - R (ohm)
   * - RFP, RFN
     - RF pads
     - LNA
     - met3 2 um
     - 60
     - 6.4
     - 1.4
   * - rfop, rfon
     - LNA
     - tee
     - met3 2 um, shielded
     - 755
     - 130.9
     - 17.7
   * - rfop_i, rfon_i
     - tee
     - mixer I
     - met3 2 um, shielded
     - 75
     - 13.0
     - 1.8
   * - rfop_q, rfon_q
     - tee
     - mixer Q
     - met3 2 um, shielded
     - 135
     - 23.4
     - 3.2
   * - fip, fin, fqp, fqn
     - mixer
     - lo_core
     - met3 2 um, shielded
     - 60
     - 10.4
     - 1.4
   * - quad outputs
     - lo_core
     - mixer IF loads
     - met3 1 um
     - 60
     - 5.7
     - 2.8
   * - IFIP, IFIN, IFQP, IFQN
     - mixer IF loads
     - IF pads
     - met3 1 um
     - 470
     - 44.4
     - 22.1
   * - vb_mix, vc_mix
     - bias
     - each mixer
     - met2 0.5 um
     - 335
     - 28.2
     - 83.8
   * - ib_lna
     - bias
     - LNA
     - met3 1 um
     - 1150
     - 108.6
     - 54.0
   * - ib_div
     - bias, then lo_bias
     - lo_bias, then lo_core
     - met2 0.5 um
     - 60 and 60
     - 5.1 each
     - 15.0 each
   * - vck
     - lo_bias
     - lo_core
     - met2 0.5 um
     - 60
     - 5.1
     - 15.0
   * - vlow
     - lo_bias
     - lo_core's VLOW strap
     - met3 4 um
     - 200
     - 26.3
     - 2.4
   * - vsense
     - lo_core's VLOW strap
     - lo_bias
     - met2 0.5 um
     - 200
     - 16.9
     - 50.0
   * - LO2P, LO2N
     - LO2 pads
     - lo_core
     - met3 2 um, two shields
     - 370
     - 88.8
     - 8.7

VLOW is forced over the wide line and sensed at lo_core's strap on a line of its own, so the
drop that the gate charge makes in the force line stays out of the regulator's set point. The
EN line and the supply rails are ideal.

Inside the schematic cells, the lines that are long enough to matter carry a capacitor to VSS
each, with its length and figure in a comment. The largest are the coils' feed lines (LNA load coils
175 um, 23.0 fF a side; degeneration coils 130 um, 17.1 fF; folding coils 100 um plus 40 um to
the cascode drain, 20.1 fF), the LNA's cascode drains (10.4 fF) and the VLOW bus in lo_bias
(250 um, 32.9 fF). The feed lines' resistance, about 2 ohm, is left out in the LNA, where it
adds to Rser and to the degeneration coils' loss. Wire inductance is left out everywhere
(about 1 nH/mm, so about 0.13 nH on each degeneration coil's feed line against 1.5 nH). lo_core keeps its
extracted wiring and gets no estimate.

The loads against the ideal wiring at tt, from single runs of `signoff sim
signoff/purebandfront.toml BENCH --corner tt --samples 0` with bias, lna, mixer and lo_bias on
their schematics and lo_core from its extraction, before (commit f1f8179) and after the loads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Ideal wiring
     - With wire loads
   * - conversion gain (dB)
     - chain
     - 29.40
     - 28.92
   * - LNA gain at its output (dB)
     - chain
     - 16.93
     - 16.64
   * - mixer gain (dB)
     - chain
     - 12.47
     - 12.28
   * - image rejection, nominal (dB)
     - chain
     - 77.5
     - 60.2
   * - phase error (deg)
     - chain
     - -0.015
     - -0.112
   * - IF common mode (V)
     - chain
     - 0.479
     - 0.477
   * - supply current (mA)
     - chain
     - 23.68
     - 23.66
   * - image rejection, nominal (dB)
     - irr
     - 77.4
     - 60.1
   * - S11 (dB)
     - lna
     - -26.2
     - -23.8
   * - noise figure (dB)
     - lna
     - 2.226
     - 2.227

The 60 um by which the Q branch is longer than the I branch sets nearly all of the nominal phase
error, about 0.1 degree, which is small against the 1 degree sigma that the mismatch budget
allows. The lna bench and the model's block runs join the mixers to the LNA directly, so they
carry the cells' own wire loads but not the lines between the cells, and their LNA gain reads
about 0.3 dB above the chain's.

Budgets at tt
-------------

The built figures are from single runs at tt with `signoff sim`: lna and bias on their
schematics, lo and chain with lo_core from its drawing (the merged extracted netlist).

.. list-table::
   :header-rows: 1

   * - Current
     - Budget
     - Built, tt
   * - LNA
     - 5.0 mA
     - 5.0 mA (lna bench)
   * - mixer transconductors, four at about 1.0 mA
     - 4.0 mA
     - 4.1 mA (bias bench, four copies)
   * - quad switches' DC, four folding nodes
     - 2.0 mA
     - 2.1 mA (lo bench on the drawn core, 0.52 mA a switch)
   * - divider
     - 2.2 mA
     - 1.7 mA (lo bench)
   * - LO buffers, four converters at 0.6 mA and their tapers
     - 8.0 mA
     - 8.1 mA (lo bench on the drawn core, CI run of commit d86929d)
   * - lo_bias: VLOW loop, standing current, clock bias
     - 1.0 mA
     - 1.0 mA (lo bench)
   * - bias, both cores, the replica and the LNA's 0.425 mA reference
     - 0.8 mA
     - 1.8 mA (the chain total less the rest)
   * - total
     - 21.5 mA against 25 mA
     - 23.8 mA (chain bench, CI run of commit d86929d; 24.9 mA on the worst of 20 draws)

Gain spread over the five corners, highest less lowest, 3.3 dB planned against 4 dB: the bias
error on the LNA and the mixer together 0.8 dB (they move the same way at the same corner), the
LNA's omega_T against its sloped load 0.8 dB, the mixer load's untracked 10 kohm 0.5 dB, current
split and switching 0.5 dB, tank detuning 0.7 dB.

Image rejection, worst of 20 draws at ss_hot and ss_cold, at least 30 dB: sigma of the phase
error 1 degree or less (goal 0.7 degree, the one phase figure of this plan) and of the gain
error 0.1 dB or less. The drawn core's own quadrature
error (lo_quadrature) is held to 0.5 degree, so layout asymmetry leaves the rest.

Benches and rows
----------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Rows
   * - chain
     - whole front end, two IF periods after 100 ns
     - conv_gain_tt, conv_gain, gain spread, function, supply_current; own rows if_common_mode,
       mixer_gain, and gain and supply current over 20 draws at tt
   * - lna
     - .ac and .noise with the pin model and both mixers as load
     - lna_nf, s11
   * - irr
     - bias, LO chain and both mixers, RF from the LNA's output impedance
     - image_rejection (20 draws at tt and ss_hot); own row at ss_cold
   * - bias
     - supply ramp, EN low and high, from zero, then steps to 1.62 and 1.98 V
     - bias_startup, own rows powerdown_current and lna_supply_current (the LNA current
       moves by 5 % or less from 1.62 to 1.98 V)
   * - model
     - LNA and mixer block runs at five levels (six for the mixers), the chain at 2 mV and at
       the model's own 1 dB point
     - model_agreement, own row compression_agreement (the model's gain drop at its 1 dB point
       within 0.5 dB of the chain's); goal gain_spread_margin_db (3 dB) on the chain
   * - vlow
     - loop gain .ac at the idle point; a current step with LO2 running
     - vlow_stability; own row on the step's margin; both again over 20 draws at ss_hot and
       ff_hot
   * - lo (lo_core.toml)
     - lo_core alone with lo_bias, the mixers' tanks and IF loads as load
     - lo_quadrature, on the extracted core

The bias bench's start-up window follows the two laws per corner: each final current must lie
within 0.5 to 2 times its own typical value at that corner, so a dead reference fails.

``make crossings`` runs the shortest bench of each block once at ss 1.98 V -40 C, ss 1.62 V
-40 C with low passives, ss 125 C with low passives, ff 1.98 V -40 C with high passives, tt
with high and with low passives, and the four process skew corners sf and fs at 1.62 V, -40 C
with low passives and 125 C with high passives. The chain, lo and vlow benches run there too.
Results go to doc/crossings.rst and doc/lo_crossings.rst. At every skew corner the chain must
give at least 18 dB, settle, and keep its IF common mode within 0.25 to 0.8 V.

``make mismatch`` runs the irr bench over 100 draws at ss_hot and ss_cold, 50 at tt and 20 at
fs_cold and sf_cold, and records the worst draw, the draws refused as not settled and the
sigmas of the gain and phase errors in doc/mismatch.rst. The worst draw must reject the image
by at least 30 dB at each, with no refused draw, and the phase error's sigma must be 1 degree
or less (0.7 degree aimed).

CPU budget for a whole CI run, at about 34 s a chain run and 33 s an irr run on the schematic:
chain 25 runs (14 CPU-minutes), irr 60 (33), lna, bias and vlow 5 each (2), lo_core with DRC,
LVS and five lo runs (6), the start-up and layout faults (2), about 57 CPU-minutes before the
model, and somewhat more with the drawn core's wiring in every transient; the lo bench on
Magic's own netlist takes about 2 minutes a corner.
