Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reading and
hand calculation. A second reading of the plan added R10 and R11, and R12 came from the first
circuit. Each row gives the failing
case, its severity, what we did about it and the test or run that now covers it.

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
     - not yet in CI: pending ``vlow_loop_stability``; the irr and chain benches run through it
