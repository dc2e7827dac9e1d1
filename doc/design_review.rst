Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reading and
hand calculation. A second reading of the plan added R10 and R11, and R12 came from the first
circuit. R13 to R15 came from running the first circuit at the crossings and over mismatch, and
R16 to R19 from a reading of the revised plan by hand. R20 to R26 came from a fresh reading of
the revised plan (Architecture), given only the specification and the plan, with hand
calculation and small ngspice decks of the reviewer's own at the five corners. R27 to R29
came from running the whole built front end with lo_core drawn: 100 mismatch draws, the process
skew corners and the VLOW loop's mirrors by hand. R34 to R41 came from a fresh reading of the
plan changed for them (Architecture, "LO conversion", "Gate drive at the skew corners" and
"VLOW loop"), given only the specification and the changed plan, with hand calculation and
ngspice decks of the reviewer's own on the schematic cells. R30 to R33 came from the whole run
with lo_core redrawn, and R42 to R50 from a fresh reading of the plan changed for them
(Architecture, "LNA reference", "Floorplan" and "LO conversion"), given only the
specification and the changed plan, with a filament model of the coils, hand calculation
and ngspice decks of the reviewer's own. R51 to R55 came from a fresh reading of the plan
changed for the cascoded constant-gm core (Architecture, "Two current laws" and "LNA
reference"), given only the specification and the changed plan, on a core of the reviewer's
own sizes, since the plan gives few. Each row gives
the failing case, its severity, what we did about it and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Quads with IF loads to VSS and rail-to-rail gates tie the coil-fed folding node to the
       load, so each IF output draws about 1.7 V over RL, 5.7 to 6.8 mA unbudgeted, and the
       switches sit in deep triode.
     - high
     - The plan moved the IF loads to VDD. R11 then showed that triode switches cost too much
       gain, so we took the planned fallback instead: the IF loads return to VSS, and the quad
       gates swing from VDD down to a low level set by a PMOS replica, so each on switch is
       saturated at a current that a mirror sets (about 0.5 mA), not at 1.7 V over RL.
     - ``supply_current``; the chain bench prints ``if_cm_v`` and ``fold_dc_v``;
       ``conv_gain_tt``
   * - R2
     - A single-ended match drawn per side (a coil from each pin to VSS) holds both LNA gates
       at 0 V.
     - high
     - One floating Q 30 coil across RFP and RFN with a series capacitor per side; the gates
       are biased on chip through resistors.
     - the lna bench prints ``lna_gate_v``; ``lna_nf``, ``s11``
   * - R3
     - Gain spread from the LNA's omega_T and the mixer's gm times a partly fixed load adds to
       4.0 to 4.7 dB against 4 dB.
     - high
     - The LNA load is the damped resonator sized off the point of the thesis's Equation 26
       (Section 3.5), so it rises as Rsh^0.5; RL is 1 kohm; the bias cell's Rref is two RL
       units in series.
     - ``conv_gain`` at four corners, goal ``gain_spread_db``
   * - R4
     - Image rejection budgeted at typical only; separate mirror outputs for I and Q add a gm
       difference.
     - high
     - Budget at ss_hot; one gate bias line VB_MIX feeds both mixers; the bias cell is inside
       the irr bench.
     - ``image_rejection``, 20 samples at tt and ss_hot
   * - R5
     - A start-up figure taken against the run's own final value passes a reference that never
       starts.
     - high
     - The bias bench prints ``startup_us`` only when every final bias current lies within 0.5
       to 2 times its typical value; the start-up circuit is static, so zero current is no DC
       solution; EN low clamps the gate lines to the rails.
     - ``bias_startup`` at every corner
   * - R6
     - The CPU time of a whole CI run was underestimated.
     - high
     - The chain and irr runs are timed and the budget redone from them (README, CPU time).
     - every CI run's time
   * - R7
     - An unsettled run reads as low gain with good image rejection.
     - medium
     - At least 30 ns and six slowest time constants of settling; one latch starts from an
       offset; each IF period is fitted on its own and a run whose periods differ by more than
       0.05 dB or 0.2 degree is rejected.
     - extractor tests, including a late-starting tone; chain and irr benches
   * - R8
     - EN low stops the bias but not the buffers, and a quad gate left low keeps its switch on.
     - medium
     - EN stops the first buffer stages and parks every quad gate at VDD.
     - own row ``powerdown_current`` (bias bench, LO running with EN low)
   * - R9
     - The gain budget left out the match's parallel loss and the IF pole; ss_hot noise was
       underestimated.
     - medium
     - Both losses are in the budget; the noise figure is planned at 3.8 dB at ss_hot.
     - ``conv_gain_tt``, ``lna_nf`` at ss_hot
   * - R10
     - The interface table offered PMOS inputs on IF outputs that sit at VDD, where a PMOS pair
       is off.
     - medium
     - With the saturated quads the IF outputs sit at 0.34 to 0.48 V, so the README's
       interface table now states that common mode and asks the next stage for PMOS inputs or
       AC coupling (an NMOS pair would be off there).
     - own row ``if_common_mode`` on the chain bench's ``if_cm_v``
   * - R11
     - Triode quads let the folding capacitance load the IF outputs through the LO harmonics,
       and a trigger on the current split never fires because that loading raises it.
     - high
     - Confirmed in an exploratory run: 9.4 dB with triode switches against 14.6 dB with
       saturated ones (Design failures, "Triode quads lose the mixer gain"). The
       saturated-switch quad was taken from the start.
     - ``conv_gain_tt``; own row ``mixer_gain`` (chain bench, LNA output to I output, at least
       9.5 dB at every corner)
   * - R12
     - The plan has no feedback amplifier, but a diode replica cannot hold the quads' low gate
       level: the drivers dump about 1.6 mA of gate charge into VLOW, which a diode can only
       source into. The rail would drift up and the switches starve.
     - high
     - A shunt NMOS on VLOW, steered by a current loop that holds the replica PMOS at its
       design current, on 40 pF of MIM. Exploratory loop-break .ac runs over the four corners,
       IB_DIV from 60 to 150 uA and 1.2 to 2.2 mA of gate charge gave a loop gain of 19 to 45,
       crossover at 160 to 450 MHz and 70 to 84 degrees of phase margin.
     - ``vlow_stability`` (vlow bench, loop gain at the idle point) and own row
       ``vlow_step_margin`` (a current step with LO2 running) at every corner; the loop itself
       was redesigned (R18, R22)
   * - R13
     - ff, 1.62 V, 125 C, low R and C: chain gain 20.2 dB against 29.3 dB at tt (mixer 4.85 dB,
       LNA 15.3 dB), IF common mode 0.228 V, no start-up figure, 23 uA with EN low. The
       reference's gm was 0.30 mS there against 0.40 mS at tt, DIBL moved the transconductors'
       ratio from 26.6 to 20.0, and the quad gates fell over about 400 ps.
     - high
     - Fifth locked corner ff_hot. Long-channel constant-gm reference, cascoded transconductors
       with a drain-matched replica, EN clamps on every bias line, gate drive sized at ff_hot.
     - ``conv_gain``, goal ``gain_spread_db``, ``bias_startup`` and ``powerdown_current`` at
       ff_hot
   * - R14
     - Mismatch: 16 chain draws at tt gave 15.1 to 26.1 mA and 24.8 to 30.4 dB; of 20 irr draws
       at ss_cold one stopped dividing and two rejected the image by 26.1 and 27.2 dB.
     - high
     - sigma(I)/I of 3 % or less on every bias output; the divider divides at ss_cold with its
       current 30 % low.
     - own rows ``conv_gain_draws``, ``conv_gain_sigma``, ``supply_current_draws``,
       ``image_rejection_cold``
   * - R15
     - The VLOW loop is a feedback amplifier with no stability row.
     - medium
     - Locked row at the idle operating point, and an own row from a current step with LO2
       running.
     - ``vlow_stability`` (vlow bench)
   * - R16
     - A square-law constant-gm current follows 1/(mu Cox R^2): a 100 uA design gives about
       54 uA at ss_cold and 196 uA at ff_hot, so a divider fed from it stops at ss_cold.
     - high
     - IB_DIV follows a V/R law in the latch loads' poly; the bias bench's start-up window
       follows each law per corner.
     - bias bench at five corners; ``function`` and ``conv_gain`` at ss_cold
   * - R17
     - The five-corner spread budget summed to exactly 4.0 dB, and about 5 dB with a 10 % gm
       error and eta moving with the switch current.
     - high
     - gm times Rref aimed within 3 %; the LNA's and mixer's bias errors as one line; budget
       3.3 dB.
     - goal ``gain_spread_db``; make crossings
   * - R18
     - With LO2 idle the VLOW loop's second pole loses the drivers' gate charge, and its margin
       falls to about 35 to 42 degrees.
     - high
     - A standing current of about 0.5 mA into VLOW.
     - ``vlow_stability`` at five corners
   * - R19
     - The CPU budget left out the third planted fault and undercounted the model.
     - medium
     - All faults and the model counted, about 100 CPU-minutes.
     - the README's CPU time of the whole CI run
   * - R20
     - The last buffer NMOS pulls the quad gates down with VDD less VLOW, which is the switch's
       own Vsg. With switches at a gm/ID of 12 to 14 this is 0.43 V at ff_hot, where an L 0.15
       NMOS carries about 0.09 uA/um even with its body tied, so a 60 ps fall would need tens of
       thousands of um. VLOW rises from 0.88 to 1.19 V there.
     - high
     - Switches at a gm/ID near 10 (100/0.18 um at about 0.6 mA), so their Vsg leaves the
       driver real drive, and a 96 um driver. The gates fall in about 100 ps at ss_hot and
       ff_hot (lo bench), against 60 ps planned, which is carried as the eta item in the
       pending list.
     - quad gate fall at ff_hot, ss_hot and tt (lo bench run); ``mixer_gain`` at ff_hot
   * - R21
     - A long-channel beta multiplier (L 2 um, S 4, body tied) alone holds gm times R of an
       L 0.18 transconductor only to 0.93 to 1.08 of tt (60/0.18) or 0.87 to 1.18 (20/0.18),
       which alone takes 1.3 to 2.7 dB of the spread.
     - high
     - The pair runs at the transconductors' own gm/ID (about 12) at L 4 um, which holds the
       transconductor copy within -5.3 to +2.0 % over the corners and -9.6 to +5.4 % over the
       crossings. The bias bench prints gm times Rref at every corner. No gm servo was built;
       the 3 % aim stays open in the pending list (gm_rref).
     - bias bench figures; goal ``gain_spread_db``; make crossings
   * - R22
     - With LO2 running the drivers dump about 2.6 mA into VLOW, so the shunt carries about
       3.1 mA against 0.5 mA idle; a loop with 45 degrees at idle could fall to 9 to 22 degrees.
     - medium
     - An integrator takes the gate charge through a shunt of its own, and the proportional
       shunt runs at a fixed 0.4 mA, so the crossover does not move when LO2 starts. The vlow
       bench also prints the margin with the running current injected, and an own row reads it
       from a current step with LO2 running.
     - ``vlow_stability``; own row on the step
   * - R23
     - 2 um^2 mirror devices and a 20 um^2 pair give 4 to 4.5 % sigma per output and 6 to 7 %
       through the chain of mirrors.
     - medium
     - About 11 um^2 or more per mirror device and 27 um^2 or more for the pair's small device.
     - own rows over 20 draws at tt
   * - R24
     - With the switch current following IB_DIV, eta spans 0.81 at ss_hot to 0.89 at ff_cold,
       0.89 dB of spread against a 0.5 dB line.
     - medium
     - The model bench reads eta as the quad's RF current over the cascode drain's: 0.90 to
       0.92 at every corner. The hot corners lose instead in the quad's commutation (0.81 at
       ss_hot, 0.84 at ff_hot, 0.92 at tt), which an earlier reading took together with the
       split as 0.78. More switch current would take the IF common mode past 0.8 V, so that
       loss is carried in the gain spread, which holds (3.83 dB on the drawn core).
     - ``mixer_gain`` at ss_hot; goal ``gain_spread_db``; the model bench's ``eta_i`` and
       ``commutation_i`` at every corner
   * - R25
     - The current budget left out the switches' DC, 2.0 mA for the four folding nodes.
     - low
     - Added: 21.5 mA against 25 mA.
     - ``supply_current``, ``supply_current_draws``
   * - R26
     - A threshold-referenced V/R loop that stacks two Vgs and a PMOS saturation voltage needs
       about 1.9 V at ss_cold with a 10/1 device.
     - low
     - A loop with a single Vgs in its stack.
     - bias bench at ss_cold
   * - R27
     - Image rejection over mismatch on the drawn core: the worst of 100 draws at ss_cold gave
       17.75 dB (phase error sigma 3.49 degrees), because each first buffer stage, an
       AC-coupled inverter at its own trip point, sat near threshold, and its output's slope at
       the second stage's trip point was about 2.4 mV/ps, so each mV of trip-point offset
       became 0.25 degree.
     - high
     - The timing decision is taken on the divider's differential edge (about 14 mV/ps at
       ss_cold): each gate line has a differential converter DC-coupled to its divider pair,
       with a low-Vt PMOS mirror 16/0.35 and a 72/1 tail (about 470 uA), then inverters that
       see full-swing edges only (Architecture, "LO conversion").
     - ``image_rejection`` and ``image_rejection_cold``: in the whole run of commit d86929d
       the worst of 20 draws gave 32.05 dB at tt, 34.47 dB at ss_hot and 31.85 dB at ss_cold.
       make mismatch on commit 0dc1382: worst 29.24 dB of 100 at ss_cold (missed), phase
       error sigma 0.68 to 1.13 degrees. The converter and latch tails' mismatch was the
       largest share (make shares' method on those draws), and with the tails at 72/1 and
       100/0.5 make mismatch on commit 5909cc2 gave worst draws of 34.86 dB of 50 at tt,
       33.05 and 33.21 of 100 at ss_cold and ss_hot, 35.85 and 35.61 of 20 at fs_cold and
       sf_cold, none refused, phase error sigma 0.70 to 0.89 degree
   * - R28
     - At fs, 1.62 V, 125 C with high passives the drawn core left the quads off: the gates
       swung only between 1.14 and 1.82 V against a VLOW of 0.88 V, and the chain's IF common
       mode fell to 19 mV.
     - high
     - The cause was the driver NMOS's pull-down, which has only VDD less VLOW of drive and is
       slow there while the PMOS replica puts VLOW high. A PMOS pull-down to VLOW beside it
       (xpd, 32/0.15 um, gate on the stage before) has VLOW itself as Vsg (Architecture, "Gate
       drive at the skew corners").
     - make crossings (doc/crossings.rst, doc/lo_crossings.rst): chain and lo at sf and fs at
       both temperature ends. On the final core (make crossings, commit 97295ca) the chain gave
       29.00, 28.55, 28.96 and 28.36 dB at sf_cold, sf_hot, fs_cold and fs_hot with IF common
       modes of 0.46 to 0.60 V, all settled; the lo bench at fs_hot took the gates to 0.78 V
       against a VLOW of 0.87 V with 0.41 mA a switch
   * - R29
     - The VLOW loop's proportional diode carried the difference of two mirrors (2.2 IB_DIV
       less twice the replica's current, about 20 uA with a sigma of 6 to 7 uA), so at -2
       sigma its pole fell near the crossover and the margin to about 40 degrees.
     - high
     - The diode takes a quarter of IB_DIV of its own (xpzd), the shunt mirrors it 16 to 1 and
       the integrator's capacitor is 62 by 62 um (Design failures, "VLOW margin rode on a
       difference of two mirrors").
     - ``vlow_stability_draws`` and ``vlow_step_margin_draws``, 20 draws each at ss_hot and
       ff_hot, 45 degrees or more on every draw; in the whole run on a fresh clone of the 500 uA core, at least
       60.3 degrees idle (ff_hot, draw 6) and 60.6 from the step (ss_hot, draw 20)
   * - R30
     - The headline spread was 3.83 dB against 4 (27.86 dB at ss_cold, 31.69 at ff_cold):
       the LNA's reference sat at its own Vgs while the pair's drains sat at VDD less a cascode
       Vgs, so the pair carried 20 % over its ratio at 1.98 V and 9 % under it at 1.62 V.
     - high
     - The reference is a wide-swing cascode mirror whose cascode line also biases the pair's
       cascodes, so its drain sits at the pair's (Architecture, "LNA reference"); the project's
       goal ``gain_spread_margin_db`` holds the spread to 3 dB, leaving 1 dB for drawing the LNA
       and mixers.
     - goal ``gain_spread_margin_db`` and row ``lna_supply_current``; in the whole run of
       commit ce8aaf8 on the loaded schematics the spread was 2.64 dB (27.26 dB at ss_cold,
       29.90 at ff_cold), and the LNA current moved by 1.8 to 5.9 % from 1.62 to 1.98 V,
       missing 5 % at ff_cold and ss_cold (pending, Design failures, "LNA pair current moves
       with the supply")
   * - R31
     - lna, mixer, bias and lo_bias carried no wire loads and every net between the cells was
       an ideal wire, and the benches joined both mixers to one LNA output node.
     - high
     - A floorplan sets each inter-cell net's length (Architecture, "Floorplan"), the
       per-length capacitance comes from Magic's extraction of straight lines in the kit
       (layout/wire_lines.py), the top level and the irr bench take the lines from
       cells/wires.spice with the Q branch of the LNA output 60 um longer, and the long nets
       inside the cells carry their own capacitors.
     - every row of the whole run of commit ce8aaf8 on the loaded schematics; at tt the gain
       fell by 0.48 dB and the nominal chain's image rejection from 77.5 to 60.2 dB (0.11 degree
       of phase from the longer Q branch), in single runs at tt against the ideal wiring
   * - R32
     - The mixer's compression fit had three levels for three coefficients, so its check
       could not fail, and the model read about 1 dB optimistic against the chain at -20 dBm.
     - medium
     - Five levels a stage, a fifth-order fit refused past 0.1 dB of miss (tests/test_model.py
       plants a stage the fit's order cannot follow), and mixer runs that carry the LNA's
       common-mode second harmonic, which was the cause (Design failures, "Model compression
       about 1 dB optimistic"). The model bench reruns the chain at the model's 1 dB point.
     - row ``compression_agreement`` (at most 0.5 dB at every corner); whole run of commit
       ce8aaf8: 0.05 to 0.14 dB, met at every corner
   * - R33
     - Supply current met 25 mA at typical passives only: 27.53 mA at tt with low R and C.
     - medium
     - The datasheet gives the supply's maximum over the passives at tt beside its typical
       value, from make crossings; the specification sets it at typical.
     - make crossings on commit ce8aaf8 (23.26 mA at typical passives, 27.06 mA at tt_low_rc, the largest over the passives) and the datasheet's electrical section
   * - R34
     - The converter's mismatch was three to five times its budget: an 8/0.15 PFET mirror has
       about 9.4 mV of Vt sigma, and the reviewer's decks gave a gate line's timing sigma of
       2.4 degrees at ss_cold, 1.5 at ss_hot and 1.3 at tt.
     - high
     - The mirror is a low-Vt PMOS at 16/0.35 (about half the offset) and the tail 600 uA; the
       budget in Architecture, "LO conversion", is at the final sizes.
     - irr draws at tt, ss_hot and ss_cold (Design failures, "Gain spread and supply current
       with the converters"); make mismatch on commit 5909cc2 with the tails at 72/1 and
       100/0.5: phase error sigma 0.89, 0.84 and 0.74 degree at tt, ss_hot and ss_cold, 0.70
       and 0.81 at fs_cold and sf_cold
   * - R35
     - With a standard PMOS diode at about 1.1 V of Vsg at ss, 1.62 V, -40 C, the converter's
       pair sits in triode: common source 0.40 V, 52 mV across the pair, tail 240 against
       280 uA.
     - high
     - The low-Vt mirror (R34) lifts the diode's drain, so the pair keeps its saturation.
     - lo bench at ss_cold (``signoff run signoff/lo_core.toml``); ``image_rejection_cold``
   * - R36
     - At fs, 125 C the reviewer's isolated driver decks gave the switches 0.30 to 0.79 mA
       against about 0.6 mA, depending on the pull-down, and the drivers dump 2.0 to 2.4 mA
       of gate charge into VLOW.
     - medium
     - The PMOS pull-down (R28) and the VLOW loop's shunt take that charge; the chain at
       fs_hot is judged by its gain and IF common mode.
     - make crossings: chain, lo (``iswitch_ma``) and vlow at fs and sf at both ends
   * - R37
     - The gate-reach rule (within 10 % of the swing of VLOW) passes a switch at half its
       current.
     - medium
     - The skew corners are judged by the chain's gain and IF common mode, and the lo bench
       prints each switch's current (Architecture, "Gate drive at the skew corners").
     - make crossings (chain gain, ``if_cm_v``, lo ``iswitch_ma``)
   * - R38
     - The VLOW draws should include ff_cold, where the loop runs fastest.
     - medium
     - No row was added. A run outside CI, ``signoff sim signoff/purebandfront.toml vlow
       --corner ff_cold --samples 20`` on the schematic, gave at least 55.9 degrees idle, 55.8
       running and 58.2 from the step over the 20 draws.
     - that run only; the rows over draws stay at ss_hot and ff_hot
   * - R39
     - The plan said the divider's swing holds within 12 % of tt, but it spans 0.33 to 0.47 V
       over the corners and skew corners.
     - low
     - The plan now gives the range (Architecture, "Two current laws"); with the latch tails
       at 100/0.5 it is 0.35 to 0.59 V (lo bench at the corners and make crossings on commit
       5909cc2).
     - lo bench ``divider_swing_v`` at the corners and crossings
   * - R40
     - The plan gave the phase error's limit three ways (0.7, 0.9 and 1.0 degree).
     - low
     - One figure: a sigma of 1 degree or less, 0.7 degree aimed.
     - make mismatch on commit 5909cc2 (1 degree met at every corner, 0.70 to 0.89 degree;
       the 0.7 degree aim met at fs_cold alone)
   * - R41
     - Mismatch at the skew corners is run at the cold ends only.
     - low
     - Not run: the hot skew corners have no mismatch draws yet; make crossings runs them
       without draws.
     - make mismatch (fs_cold, sf_cold)
   * - R42
     - The floorplan keeps the LNA load coils 40 um from the lower folding coils. A filament
       model of the plan's coil positions gives a mutual inductance of 258 and 308 pH (k of
       0.028 and 0.034) to the Q and I mixers' coils, unequal because the LNA sits 30 um off
       the I/Q axis, and an AC deck of ideal elements turns that into about 1.3 degrees of
       fixed I/Q phase error, which would take the nominal image rejection to about 39 dB and
       the worst of 100 draws to about 31 dB.
     - high
     - Not yet built: the coils stay lumped with no coupling. Listed as pending
       (``coil_coupling``). At 300 um of spacing the same model gives k of 0.005 and about
       0.2 degree.
     - none yet; the chain bench with coupling between all eight coils, then make mismatch
   * - R43
     - The same 40 um gap couples each LNA load coil to its own degeneration coil (k of
       0.034), which feeds the output back to the input: S11 moved from -24.0 to between -9.8
       and -34 dB with the winding sense in the reviewer's deck.
     - medium
     - Not yet built (``coil_coupling``).
     - none yet; the lna bench with coil coupling at every corner
   * - R44
     - The phase-error budget used the 600 uA converter current and said the 72/1 tail rises
       6 % at -40 C; at a fixed reference it rises 13 to 15 %, and with IB_DIV the tail spans
       about 340 uA (ss_hot) to 670 uA (ff_cold). The total by scaling the measured shares is
       0.77 to 0.84 degree, above the 0.7 degree aim.
     - medium
     - The budget and the tail's comment now give those figures (Architecture, "LO
       conversion").
     - make mismatch on commit 5909cc2: 0.74 degree at ss_cold and 0.70 to 0.89 degree over the
       five corners, which matches the estimate; the 0.7 degree aim is missed but the 1 degree
       limit holds
   * - R45
     - At ss, 1.62 V, -40 C a DC deck of the converter gives a common source of 0.41 V at
       balance (not near 0.6 V), the diode-side device in triode (0.11 V of Vds against 0.17 V
       of Vdsat) when its input is high, and the tail near the edge of saturation, 4 % down
       during the edge.
     - medium
     - The plan states these figures (Architecture, "LO conversion"); the converter still
       gives the quadrature and the mismatch figures there.
     - lo bench at ss_cold (lo_quadrature 0.042 degree) and make mismatch at ss_cold
   * - R46
     - The resistance of the LNA coils' feed lines is not in the schematic: 2.06 ohm for each
       175 um met3 line on
       top of the coil's 8.66 ohm, which lowers the load's parallel resistance from 554 to
       448 ohm and can cost up to 1.8 dB of LNA gain if the coil sets the load.
     - low
     - Not yet built (``coil_coupling``, which lists the feed lines' resistance).
     - none yet; the lna and chain benches with the feed lines' resistance
   * - R47
     - The lna bench and the model's block runs leave out the lines between the cells, so NF
       and S11 omit the 1.4 ohm pin line (about 0.07 dB of NF) and the model's block runs read
       about 0.3 dB above the chain.
     - low
     - The lna bench now takes the top level's pin, RF and bias lines; the model's block runs
       do not yet (``wire_loads_in_block_benches``).
     - rows lna_nf and s11 in the whole run; a single lna run at tt gave 2.37 dB of NF against
       2.34 dB without the lines, and S11 of -19.5 dB against -21.2 dB. model_agreement in the
       whole run of commit ce8aaf8: 0.31 to 0.62 dB, against about 0.07 dB before the wire
       loads, still under 1 dB
   * - R48
     - The Q branch of the LNA output is 60 um longer than the I branch (0.12 degree), which a
       30 um jog of the trunk onto the I/Q axis would remove.
     - low
     - Kept as the floorplan's asymmetry; its share of the worst draw is small (the reviewer's
       Monte Carlo worst of 20 did not move).
     - chain bench's nominal phase error (0.11 degree at tt)
   * - R49
     - The LNA currents do not close: 28 to 5 on 425 uA gives 4.76 mA for the pair against
       5.0 mA in the lna bench, and the bias cell draws 1.8 mA against its 0.8 mA budget.
     - low
     - With the cascode reference the pair carries its ratio: the bias bench gives 4.51 mA at
       tt and 1.62 V and 4.72 mA at 1.98 V. The budget table is not yet restated.
     - bias bench ``lna_1v62_ma`` and ``lna_1v98_ma``; ``supply_current_draws``
   * - R50
     - The IF lines run 20 um or less from the folding coils against the plan's own 40 um
       keep-out, and the VLOW force line's inductance (about 0.2 nH) is left out, which with
       gate-charge peaks near 15 mA may give about 0.1 V of L di/dt at the strap.
     - low
     - Not quantified on the circuit; listed with the coil items (``coil_coupling``).
     - none yet; the lo bench with the force line's R and L at fs_hot
   * - R51
     - The cascode lines' lift is I Rn with I Rref going as 1/(gm/ID), so it grows hot and with
       low passives (0.155 to 0.304 V in the reviewer's core), and at fs, low passives, 125 C
       the PMOS cascode on the diode side leaves saturation; the reviewer's core (96/2 mirror)
       then moved 2.1 % over the supply.
     - medium
     - The built core's sizes were chosen over nineteen process, passive and temperature
       points, fs and sf at 125 C with low passives among them: 768/2 cascodes and both
       resistors 2.85/16 um. With a 192/2 mirror its current moved 0.51 % at fs, low
       passives, 125 C, where xm3c sits 77 mV under BSIM's Vdsat, and 0.2 to 0.5 % elsewhere
       (operating-point deck of the bias cell and the LNA, outside the project); the mirror is
       now 384/4, the same W/L, for mismatch (R54).
     - row lna_supply_current at the five corners and ``ib_lna_supply_shift_pct`` in make
       crossings: 0.70 to 1.49 % for IB_LNA over the ten crossings (ss_hot_low_rc worst)
   * - R52
     - The pg and plna diodes are standard PMOS, so pg sits at 0.23 to 0.35 V at 1.62 V and
       -40 C and the pg copy's cascode leaves saturation at sf with low passives at both
       temperature ends; the pg current then moves 0.9 to 2.3 % over the supply.
     - low
     - Kept. In the built cell the mixer transconductor copy moves 1.5 to 3.9 % from 1.62 to
       1.98 V over the same nineteen points (worst sf, low passives, 125 C) against 3.4 to
       6.0 % with the earlier core (operating-point deck, outside the project), so the mixer's
       share of the gain over the supply improved everywhere.
     - conversion gain rows at the five corners and make crossings
   * - R53
     - IB_LNA's 1792/4 output has only VDD less Vgs_ref less IB times 800 ohm of drain, 0.23 V
       at fs with low passives at 125 C in the reviewer's core, where IB_LNA moved 6.0 %, so
       lna_supply_current may fail at ss or fs, 125 C with low passives.
     - medium
     - On the built LNA (8 um fingers) the pair current moved 2.05 % at ss and 2.78 % at fs,
       both at 125 C with low passives (operating-point deck), and the bias bench gave 1.98 %
       at ss_hot_low_rc.
     - row lna_supply_current; make crossings: 1.79 to 2.79 % for the pair over the ten
       crossings, against 7 of them over 5 % with the earlier core
   * - R54
     - The plan's mismatch rule takes A_VT of 5 mV um for every mirror, but the kit's low-Vt
       PMOS has 10.9 mV um, and Rref's own mismatch doubles in I; the reviewer's 20 draws at tt
       gave 2.1 % for the core and IB_LNA.
     - medium
     - With a 384 um^2 low-Vt mirror the whole run failed the gain's sigma at tt (0.35 dB
       against 0.25), and the supply reached 25.0 mA on one draw. In 60 draws at tt of an
       operating-point deck (outside the project) the mirror gave the core 1.3 % of its 1.6 %
       sigma and one Rref unit most of the rest. The mirror is now 1536 um^2 a device and
       Rref four units, and the same deck gives 0.75 % for the core and 0.83 % for IB_LNA
       (1.39 % with the earlier core). The LNA's own 5 to 28 reference mirror is about 3 %.
     - rows conv_gain_sigma_i, conv_gain_sigma_q and supply_current_draws (20 draws at tt):
       0.12 and 0.15 dB and at most 23.86 mA in a single chain run with 20 draws at tt
   * - R55
     - The 3 % gm times Rref aim is already missed (-5.3 to +2.0 % on the corners), which is
       about 0.65 dB a stage and eats the gain-spread budget; the plan states no point at which
       the gm servo becomes necessary.
     - medium
     - Open (``gm_rref``). On the cascoded core the copy holds -4.1 to +1.8 % on the corners
       and -8.1 to +4.6 % on the crossings. The spread goal of 3 dB is the threshold: the servo
       is built when gain_spread_margin_db misses it.
     - goal gain_spread_margin_db in the whole run; bias bench gmr_mix at the five corners and
       in make crossings
   * - R56
     - The datasheet gave the IF common mode and power-down current from the five corners alone,
       which never pair 1.98 V with 125 C.
     - low
     - The datasheet and README now bound both ranges to those corners.
     - the datasheet generator's tests
