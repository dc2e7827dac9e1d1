# PureBandFront

PureBandFront is the GPS L1 receive front end of an automotive positioning chip, on SKY130 1.8 V
devices (nfet_01v8, pfet_01v8). It takes the package pin at 1575.42 MHz to quadrature I and Q at
a 2 to 20 MHz low IF (15.75 MHz in the benches). Its promise is conversion gain that holds within
4 dB from -40 to 125 C over a 1.62 to 1.98 V supply.

A differential inductively degenerated cascode LNA drives two LC-folded cascode mixers. Each
mixer has a cascoded NMOS transconductor, an LC resonator to VDD in place of the folding current
source, and a PMOS switching quad. A divide-by-two of two cross-clocked CML latches turns the
3118.5 MHz LO into quadrature, and inverter chains drive the quad gates. One bias cell with a
static start-up makes two currents, a constant-gm one for the LNA and the mixers and a V/R one
for the LO side, and EN switches it.

```
            board                       |                PureBandFront                    |  load
 100 ohm --[C, L Q30]------+- pin ------+-> LNA --AC-->  mixer I (gm, LC fold) -> quad I -+-> IFI  10k||2p
 diff source               500 fF/side  |   |   '--AC--> mixer Q (gm, LC fold) -> quad Q -+-> IFQ  10k||2p
                                        |   |                      ^            ^         |
 LO2 3118.5 MHz --[100 ohm/side]--------+---+--> divider /2 --> 4 inverter chains (I+-,Q+-)
 EN ------------------------------------+-> bias (gm law, V/R law) -> LNA, mixers, LO bias|
                                        |   drawn core (lo_core): divider, buffers, quads |
```

## Design

Gain holds still because of three ratios. The mixers' gm comes from a constant-gm reference
whose resistor is one unit of the IF load's own res_high_po, so gm times the load tracks the
poly. The reference pair runs at L 4 um and at the transconductors' own gm/ID, with the source
device's body on its source. Every device of that core is cascoded, on a low-Vt PMOS mirror,
and the outputs mirror from standard PMOS lines fed by cascoded copies, so IB_LNA moves by
1.6 % or less from 1.62 to 1.98 V at the corners and crossings (bias bench). The transconductors are cascoded too, with a replica that
shares their cascode bias, so their drains and the replica's sit at the same voltage. The LNA's Gm
follows omega_T as its square root and falls where the poly is high. Its load is the damped
resonator of the thesis on low-voltage CMOS RF front ends (Section 3.5), sized off the flat
point of its Equation 26 so that the load rises as Rsh^0.5 and cancels that fall.

A constant-gm current goes as 1/(mu Cox R^2), which moves by a factor of three over the corners,
so the LO side takes a second current instead: the Vgs of an NMOS across a resistor of the
latch loads' poly (IB_DIV, 100 uA at tt). The divider's swing and the quad switches' current,
and with them the IF common mode, then hold over the corners.

The quads are saturated switches. Their gates swing from VDD down to VLOW, a rail set by a PMOS
replica of the switch, an eighth of its size, so each on switch carries about 0.6 mA into its
IF load at VSS. An integrator holds the replica at IB_DIV and sinks the drivers' gate charge, and
a proportional shunt at a fixed current sets the loop's crossover, so its margin does not move
when the LO starts. A triode quad with loads to VDD lost about 5 dB of mixer gain to the folding
capacitance (Design failures, "Triode quads lose the mixer gain").

The plan behind these choices is in Architecture, its review in Design review and the failures
met on the way in Design failures (all three under doc/).

### Model

The model (purebandfront/model.py) predicts the conversion gain, the I/Q error, the noise and
the compression of the front end from block runs at one corner. The model bench
(benches/model.py, bench model) makes those runs with lo_core from its drawing and the other
blocks from their schematics, fits the model, and compares its gain with one whole-chain
transient made the way the chain bench makes it. The chain run is only the comparison, so no
parameter is taken from it. The block runs are:

| Run | What it simulates |
|---|---|
| lna | the LNA with the pin model, the match and both mixers as load: .op, .ac at 1575 MHz, an .ac sweep of the output impedance from 1175 to 1975 MHz, .noise, and five RF levels from -30 to -6 dBm in 50 ns transients |
| mixer | bias, lo_bias, lo_core and both mixers, fed from a Thevenin source with the LNA's own output impedance at 1575 MHz and its common-mode second harmonic: one IF period after 100 ns (the benches' settling time) at 8, 150, 300, 450, 525 and 600 mV (differential peak at the mixer input), with ammeters in the cascode drains, the folding nodes and the IF outputs |
| noise | both mixers with the schematic quad held in one state (one gate of each pair at VLOW, the other at VDD), .noise at 1575.42 MHz |

The LNA's gain from half the source EMF e to its differential output is Gm |Z_L|. The power
that reaches each pin is the available power less the reflection and the loss of the Q 30
coil, and it is burnt in the pin's real part R_in, so the gate drive is
|vgs/e| = sqrt(eps (1 - |S11|^2) / (2 Rs R_in)) / (omega C_in) with Rs = 100 ohm, and
Gm = a gm |vgs/e|. Z_L is the damped resonator of the thesis on low-voltage CMOS RF front ends
(Section 3.5), Rpar in parallel with the coil, its loss and Rser, and with the capacitance on
the output. L and Q come from the lna cell, and Rpar, Rser and C are fitted to the impedance
sweep. The mixer's conversion gain is (2/pi) k c gm eta |Z_IF|. Each IF output sees the cell's
own RL and capacitors, twice the 2 pF and half the 10 kohm of the load across the pair, which
sets the IF pole. The I and Q gains come from each mixer's own parameters, the phase error
from the mixer run's outputs, and the image rejection from both.

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. We add to the LNA's noise figure the mixer's own noise read
at 1575.42 MHz with the quads held, times pi^2/8 (white noise ahead of a hard-switched quad
against the signal of both sidebands), and the IF loads' thermal noise at the IF, by Friis at
the LNA output. Noise folded from the LO harmonics and the switches' noise while they commute
are left out.

For compression each stage's fundamental output amplitude is fitted against its input amplitude
as a memoryless odd-order stage, y = x (g1 + g3 x^2 + g5 x^4 + g7 x^6), through its smallest
level: the LNA at fifth order on its five levels and each mixer at seventh order on its six. A
fit that misses any level by more than 0.1 dB is refused. The cascade's 1 dB point is quoted as
the available power of the 100 ohm source, and it must fall within the measured levels of both
stages. The bench then runs the chain bench's deck once more at that input and prints the
model's gain drop against the chain's (compression_error_db).

| Name | Unit | Meaning | Run |
|---|---|---|---|
| gm_lna_ms | mS | gm of one LNA input device (.op) | lna |
| c_in_ff | fF | gate capacitance, pin current over omega vgs | lna |
| r_in_ohm | ohm | real part at one LNA pin | lna |
| match_efficiency | | share of the power into the match that reaches the pins (eps) | lna |
| s11_db | dB | reflection into 100 ohm at 1575 MHz | lna |
| cascode_share | | share of gm vgs delivered into the load (a) | lna |
| l_load_nh | nH | load coil, read from the lna cell | netlist |
| r_par_ohm, r_ser_ohm | ohm | damped resonator's Rpar and Rser, per side | lna |
| c_load_pf | pF | capacitance on each LNA output | lna |
| lna_nf_db | dB | LNA noise figure, source at 290 K | lna |
| gm_lna_eff_ms, z_load_ohm | mS, ohm | the LNA's Gm and its differential load at 1575 MHz, from the model | lna |
| r_lna_out_ohm | ohm | the LNA's own output impedance per side, which the mixer run's source copies | lna |
| lna_g1, lna_g3_per_v2, lna_g5_per_v4 | 1, 1/V^2, 1/V^4 | LNA compression fit | lna |
| gm_mix_i_ms, gm_mix_q_ms | mS | transconductor's RF current at the cascode drain over its gate voltage | mixer |
| coupling_i, coupling_q | | gate voltage over the mixer input, through the 1 pF coupling (c) | mixer |
| eta_i, eta_q | | share of the transconductor's RF current that reaches the quad rather than the folding resonator | mixer |
| commutation_i, commutation_q | | quad's IF current over its RF current, relative to 2/pi (k) | mixer |
| rl_i_ohm, rl_q_ohm | ohm | IF load resistor, DC level over DC current | mixer |
| c_if_i_pf, c_if_q_pf | pF | cell's own capacitance on each IF output | mixer |
| f_if_pole_i_mhz, f_if_pole_q_mhz | MHz | IF pole of the loaded output | mixer |
| phase_error_deg | deg | I/Q phase error of the LO core, on the mixers' outputs | mixer |
| mixer_g1_i, mixer_g3_i_per_v2, mixer_g5_i_per_v4, mixer_g7_i_per_v6 | 1, 1/V^2, 1/V^4, 1/V^6 | mixer compression fit (and the same for Q) | mixer |
| mixer_noise_nv | nV/sqrt(Hz) | mixer's own noise at its input, quads held | noise |

The bench prints these and the figures gain_error_db (the larger of the I and Q differences
between the model's conversion gain and the chain's), ip1db_dbm, dsb_nf_db, the model's and the
chain's gains, the I/Q gain error and the image rejection. The results table below gives the
three row figures at the five corners, and the page PureBandFront datasheet the rest. The model
reads 0.3 to 0.6 dB above the chain (model_agreement in the table), because its LNA and mixer
runs join the LNA to the mixers without the lines between the cells that the chain carries
(pending, wire_loads_in_block_benches). One corner of the bench takes about 5 CPU-minutes, most
of it in the six mixer transients and the two chain transients.

## Results

The table is generated by `make readme` from the spec/values.csv of the last whole
`signoff run signoff/purebandfront.toml`, and names that run. Gains run from half the source
EMF to each IF output. In that configuration lo_core is simulated from its drawing and the
other blocks from their schematics. Draws are fixed-seed mismatch samples. The page
PureBandFront datasheet under doc/ (`make datasheet`) is generated from the same run.

<!-- results: begin -->
Generated by purebandfront/report.py from `signoff run signoff/purebandfront.toml` (commit 610cea3, 2026-12-23 19:06 UTC); do not edit.

| Row | Limit | Unit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| conv_gain_tt | at least 22 | dB | 28.41 to 28.42 |  |  |  |  | schematic | met on the schematic |
| conv_gain | at least 18 | dB | 28.41 to 28.42 | 27.57 | 29.87 | 27.47 | 28.58 | schematic | met on the schematic |
| lna_nf | at most 4.5 | dB | 2.373 | 3.09 | 1.775 | 2.039 | 2.852 | schematic | met on the schematic |
| s11 | at most -8 | dB | -19.51 | -21.05 | -23.2 | -18.06 | -20.94 | schematic | met on the schematic |
| image_rejection | at least 30, 20 draws | dB | 36.27 to 52.43 | 37.31 to 53.39 |  |  |  | schematic | met on the schematic |
| supply_current | at most 25 | mA | 23.47 |  |  |  |  | schematic | met on the schematic |
| gain_highest | at most 99 (stretch) | dB | 28.41 to 28.42 | 27.57 | 29.87 | 27.47 | 28.58 | schematic | met on the schematic (stretch) |
| function_tt | at least 30 | dB | 60.15 |  |  |  |  | schematic | met on the schematic |
| function | at least 30 | dB | 60.15 | 56.41 | 62.23 | 57.07 | 59.41 | schematic | met on the schematic |
| bias_startup | at most 5 | us | 1.749 | 1.9 | 1.533 | 2.005 | 1.516 | schematic | met on the schematic |
| vlow_stability | at least 45 | deg | 67.89 | 69.6 | 64.73 | 73.94 | 65.49 | schematic | met on the schematic |
| model_agreement | at most 1 | dB | 0.475 | 0.612 | 0.3102 | 0.5905 | 0.376 | schematic | met on the schematic |
| input_p1db | at least -25 (stretch) | dBm | -19.86 | -19.9 | -20.2 | -21.59 | -19.39 | schematic | met on the schematic (stretch) |
| chain_nf | at most 7 (stretch) | dB | 3.53 | 4.659 | 2.51 | 3.246 | 4.1 | schematic | met on the schematic (stretch) |
| powerdown_current | at most 10 | uA | 2.478 | 2.739 | 1.871 | 2.423 | 5.036 | schematic | met on the schematic |
| if_common_mode | at least 0.25, at most 0.8 | V | 0.4769 to 0.477 | 0.4787 to 0.4791 | 0.5091 | 0.547 to 0.5474 | 0.4546 to 0.4548 | schematic | met on the schematic |
| mixer_gain | at least 9.5 | dB | 12.28 | 11.44 | 13.08 | 11.94 | 12.22 | schematic | met on the schematic |
| conv_gain_draws | at least 22, 20 draws | dB | 28.13 to 28.71 |  |  |  |  | schematic | met on the schematic |
| conv_gain_sigma_i | at most 0.25, 20 draws (sigma) | dB | 0.1216 |  |  |  |  | schematic | met on the schematic |
| conv_gain_sigma_q | at most 0.25, 20 draws (sigma) | dB | 0.149 |  |  |  |  | schematic | met on the schematic |
| supply_current_draws | at most 25, 20 draws | mA | 22.9 to 23.86 |  |  |  |  | schematic | met on the schematic |
| image_rejection_cold | at least 30, 20 draws | dB |  |  |  | 37.26 to 54.73 |  | schematic | met on the schematic |
| lna_supply_current | at most 5 | % | 2.043 | 1.41 | 2.665 | 1.91 | 2.968 | schematic | met on the schematic |
| vlow_step_margin | at least 45 | deg | 62.77 | 65.16 | 60.17 | 56.01 | 68.85 | schematic | met on the schematic |
| vlow_stability_draws | at least 45, 20 draws | deg |  | 61.47 to 75.35 |  |  | 58.66 to 70.34 | schematic | met on the schematic |
| vlow_step_margin_draws | at least 45, 20 draws | deg |  | 63.54 to 66.93 |  |  | 66.18 to 70.39 | schematic | met on the schematic |
| vr_loop_stability | at least 45 | deg | 78.22 | 82.21 | 73.27 | 76.14 | 83.06 | schematic | met on the schematic |
| compression_agreement | at most 0.5 | dB | 0.0673 | 0.1416 | 0.0666 | 0.0753 | 0.0522 | schematic | met on the schematic |
<!-- results: end -->

signoff's Netlist column and status lines say schematic because bias, lna, mixer and lo_bias
are simulated from their schematics; every row in the table simulates lo_core from its drawing.
input_p1db and chain_nf come from the model (chain_nf is an estimate from .noise), and
model_agreement compares the model with the chain transient that the model bench runs itself.
The drawn core is judged on its own in signoff/lo_core.toml: DRC, LVS and the lo bench's
quadrature on Magic's netlist of the drawing at the five corners (the page LO core layout,
under layout/, describes the drawing). In signoff/purebandfront.toml every bench simulates
lo_core from the same extraction with each device's parallel fingers merged into one
multiplied device (purebandfront/fingers.py, `make extracted`), because Magic writes every
finger as a device and a chain run on that netlist takes about six times as long; `make pex`
runs the lo bench on both netlists into the page Extracted core (Design failures, "The
extracted core slowed the transients sixfold"). The other runs outside CI are recorded on pages
of their own: Crossings (`make crossings`) and Image rejection over mismatch, 100 draws at
ss_hot and ss_cold, 50 at tt and 20 at fs_cold and sf_cold (`make mismatch`).

![Conversion gain over temperature and supply](doc/datasheet_gain.png)

The gain plot is one of the datasheet's (purebandfront/datasheet.py): the model's gain and the
model bench's own chain transient at tt process over temperature at three supplies, from `make
datasheet-runs`.

![LO core layout](doc/lo_core_layout.png)

The picture is made by layout/plot.py (`make layout-plot`) from the GDS of layout/lo_core.py.

## Set-up

The project needs ngspice 45, the sky130A kit under PDK_ROOT, Python 3 (numpy, scipy, pytest,
gdstk and matplotlib come from PyPI into a venv) and `signoff`, the sign-off command installed on the
machine, which also runs Magic, netgen and KLayout for the drawn core. Only a run of `signoff`
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list (signoff/pending).

```
make typ                  # the whole chain at tt, once (no mismatch draws), with its results
make test                 # Python tests, the layout, then signoff run on every configuration in signoff/
```

Both make the venv in build/venv on their first run. `bash .ci/run` does what CI does: it checks
for the tools and runs `make test`. Longer runs are make targets:

| Target | What it runs |
|---|---|
| make corners | chain, lna and bias at the five corners |
| make model | the model bench at the five corners (block runs, the fitted model and one chain transient each) |
| make datasheet | the model over temperature and supply at tt and the LNA and IF curves (make datasheet-runs), then doc/datasheet.rst and its plots from the last whole run (make datasheet-doc) |
| make crossings | bias, lna, chain and vlow, then lo on the drawn core, at six crossings outside the locked corners and at the four process skew corners (sf and fs at 1.62 V, -40 C with low R and C and at 125 C with high R and C), into doc/crossings.rst and doc/lo_crossings.rst |
| make mismatch | irr with 50 draws at tt, 100 at ss_hot and ss_cold and 20 at fs_cold and sf_cold, into doc/mismatch.rst |
| make shares | after make mismatch: draws 1 to 20 at ss_cold run again with one group's MOSFET mismatch off at a time (220 irr runs, about 35 minutes on 8 cores), each group's share of the phase and gain errors into doc/shares.rst |
| make layout | the drawn LO core, build/gds/lo_core.gds |
| make layout-plot | doc/lo_core_layout.png from the GDS (needs the klayout module of $PYTHON_EXE) |
| make extracted | Magic's netlist of the drawn core (signoff extract) and the merged one that signoff/purebandfront.toml simulates |
| make pex | the lo bench on both netlists of the drawn core, side by side, into doc/pex.rst |
| make tables | the gm/ID and inverter-delay tables in tables/ |
| make lna-sweep | the LNA input-width sweep |
| make readme | the results table above, from the last whole run |

## Interfaces

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | in | pads; 500 fF per side of pad, ESD and package; matched off chip by a series capacitor per side and one floating Q 30 coil across the pins (100 ohm differential source) |
| LO2P, LO2N | in | 3118.5 MHz differential square wave, 0.6 V peak to peak per side, 25 ps edges, from 100 ohm per side; AC-coupled and biased inside |
| IFIP, IFIN, IFQP, IFQN | out | I and Q at the low IF, each pair loaded by 10 kohm and 2 pF across it; common mode 0.45 to 0.55 V at the five sign-off corners, and lower at 1.98 V and 125 C (chain bench in the run named under Results, lo_core from its drawing), so a direct-coupled next stage needs PMOS inputs (an NMOS pair would be off); AC coupling also works |
| EN | in | CMOS level; high runs the front end, low turns every bias current off, clamps every bias line and VLOW to its rail, stops the first LO buffer stages and parks every quad gate at VDD |

With EN high the Q output leads the I output by 90 degrees for RF above the LO.

The leaf cells that signoff lists are bias, lna, mixer, lo_bias and lo_core. lo_bias stays a
schematic and sits beside the drawn core:

| Cell | Ports | Contents |
|---|---|---|
| lo_bias | VDD VSS EN IB_DIV VCK VLOW VSENSE | IB_DIV's diode reference, which is also the latch tails' gate line; clock bias; VLOW regulator with its 40 pF |
| lo_core | VDD VDD_DIV VSS EN LO2P LO2N NB VCK VLOW FIP FIN FQP FQN IFIP IFIN IFQP IFQN | divider, four buffer chains and both quads, drawn by layout/lo_core.py |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, lna, mixer, lo_bias, lo_core (divider, latch, lobuf, quad), coil, and the top level purebandfront |
| benches/ | ngspice decks chain, lna, irr, bias, vlow and lo, the vr and model command benches (benches/vr.py, benches/model.py), the datasheet's curve decks (lna_curves, if_response) and their configuration, the board model, the stimulus they share, and the crossings' and drawn-core configurations |
| layout/ | the gdstk script of the drawn LO core, its plot script and its page |
| purebandfront/ | the IF extractors, the post script, the front-end model, the report, mismatch and datasheet pages, the table generators and the LNA sweep |
| tables/ | generated device tables, each naming its generator |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | Python tests, their cases, and the planted faults |
| doc/ | the datasheet and its plots, the plan, the design review, the design failures, the crossings and mismatch pages, and the layout picture |

## CPU time

`bash .ci/run` on a fresh clone of commit 1f5e7cf (CI=true, an empty HOME, 8 cores, the machine
to itself) took 36 min 51 s of wall time and 218 CPU-minutes (12991 s user and 81 s system,
from /usr/bin/time), over the project's CI budget of 170 CPU-minutes. The run of commit
610cea3, the same circuits, took 67 min 32 s while make crossings and the datasheet sweeps ran
beside it, and the run of commit d91a6a9, on the earlier bias core, 29 min 51 s. The venv and the Python tests take
about 1 minute and signoff/lo_core.toml about 6 minutes (DRC, LVS, extraction, five lo runs on
Magic's netlist of the drawing and the layout fault). The rest goes to
signoff/purebandfront.toml: 25 chain runs, 60 irr draws, the lna, bias, vlow (with 40 draws)
and vr benches at five corners, and the model bench, which now runs the chain twice at each
corner (about 5 minutes a corner), and then its two planted faults.
