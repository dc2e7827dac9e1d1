# PureBandFront

PureBandFront is the GPS L1 receive front end of an automotive positioning chip, on SKY130 1.8 V
devices (nfet_01v8, pfet_01v8). It takes the package pin at 1575.42 MHz to quadrature I and Q at
a 2 to 20 MHz low IF (15.75 MHz in the benches). Its promise is conversion gain that holds within
4 dB from -40 to 125 C over a 1.62 to 1.98 V supply.

A differential inductively degenerated cascode LNA drives two LC-folded cascode mixers. Each
mixer has an NMOS transconductor, an LC resonator to VDD in place of the folding current source,
and a PMOS switching quad. A divide-by-two of two cross-clocked CML latches turns the 3118.5 MHz
LO into quadrature, and inverter chains drive the quad gates. One constant-gm reference with a
static start-up biases every block, and EN switches it.

```
            board                       |                PureBandFront                    |  load
 100 ohm --[C, L Q30]------+- pin ------+-> LNA --AC-->  mixer I (gm, LC fold) -> quad I -+-> IFI  10k||2p
 diff source               500 fF/side  |   |   '--AC--> mixer Q (gm, LC fold) -> quad Q -+-> IFQ  10k||2p
                                        |   |                      ^            ^         |
 LO2 3118.5 MHz --[100 ohm/side]--------+---+--> divider /2 --> 4 inverter chains (I+-,Q+-)
 EN ------------------------------------+-> constant-gm bias -> LNA, mixers, divider      |
                                        |   drawn core (lo_core): divider, buffers, quads |
```

Gain holds still because of three ratios. The mixers' gm comes from the constant-gm reference,
whose resistor is two units of the IF load's own res_high_po, so gm times the load tracks the
poly. The LNA's Gm follows omega_T as its square root and falls where the poly is high; its load
is the damped resonator of the thesis on low-voltage CMOS RF front ends (Section 3.5), sized off
the flat point of its Equation 26 so that the load rises as Rsh^0.5 and cancels that fall.

The quads are saturated switches. Their gates swing from VDD down to VLOW, a rail that a PMOS
replica of the switch sets, so each on switch carries about 0.5 mA into its IF load at VSS. A
triode quad with loads to VDD lost about 5 dB of mixer gain to the folding capacitance (Design
failures, "Triode quads lose the mixer gain"). At tt the quad takes 0.82 of the transconductor's RF current and the folding
tank the rest; that split (eta) was read from the device currents over one IF period, in a copy
of the chain bench that saves them.

## Results

Every figure below is from the schematic (no layout is drawn yet), from one whole `signoff run
signoff/purebandfront.toml`; the bench that made it is named in the first column. Gains run from half the source EMF to each IF
output. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, high R and C), ff_cold (1.98 V,
-40 C, low R and C) and ss_cold (1.62 V, -40 C, high R and C).

| Row | Limit | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|---|
| Conversion gain, I and Q (chain) | at least 22 dB at tt, 18 dB at every corner | 29.25 dB | 27.97 dB | 30.30 dB | 29.73 dB |
| Gain spread over the corners | at most 4 dB | 2.33 dB | | | |
| LNA noise figure at 1575.42 MHz (lna, .noise) | at most 4.5 dB | 2.15 dB | 2.90 dB | 1.58 dB | 1.85 dB |
| Worst S11, 1570 to 1581 MHz (lna) | at most -8 dB | -27.8 dB | -26.5 dB | -18.0 dB | -27.7 dB |
| Image rejection, worst of 20 mismatch draws (irr) | at least 30 dB | 38.35 dB | 35.73 dB | | |
| Image rejection of the nominal chain (chain) | at least 30 dB | 113.7 dB | 113.7 dB | 113.5 dB | 113.8 dB |
| Supply current (chain) | at most 25 mA at tt | 22.19 mA | 20.92 mA | 23.24 mA | 18.32 mA |
| Bias start-up (bias) | at most 5 us | 1.23 us | 1.30 us | 1.18 us | 1.27 us |
| Power-down current, EN low, LO2 running (bias) | at most 10 uA (own row) | 5.59 uA | 7.23 uA | 5.66 uA | 3.51 uA |
| IF common mode (chain) | 0.25 to 0.8 V (own row) | 0.476 V | 0.458 V | 0.463 V | 0.338 V |
| Mixer gain, LNA output to I output (chain) | at least 9.5 dB (own row) | 11.64 dB | 10.54 dB | 11.71 dB | 12.55 dB |
| LNA gain, half the source EMF to the LNA output (chain) | | 17.62 dB | 17.43 dB | 18.59 dB | 17.18 dB |
| Model agreement, input compression, chain noise figure | from the model | not built | | | |

The supply current is a row at tt alone; the other corners' figures are printed for reference.
The image rejection of the nominal chain is that of a chain with no mismatch, so it only shows
that the outputs are in quadrature with the right sideband. The mismatch figure is the irr
bench's. The model (make model) is not written yet, so its rows stand in signoff/pending.

## Set-up

The project needs ngspice 45, the sky130A kit under PDK_ROOT, Python 3 with numpy and scipy, and
`signoff`, the sign-off command installed on the machine. Only a run of `signoff` whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list (signoff/pending).

```
make typ                  # the whole chain at tt, with its results
make test                 # extractor tests, then signoff run on every configuration in signoff/
```

Both make a Python venv in build/venv with numpy, scipy and pytest on their first run.
`bash .ci/run` does what CI does: it checks for the tools and runs `make test`. Longer runs are make targets: `make corners` (chain, lna and bias at every corner),
`make mismatch` (irr with 20 samples at tt and ss_hot), `make tables` (the gm/ID and
inverter-delay tables in tables/) and `make lna-sweep` (the LNA input-width sweep).

## Interfaces

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFP, RFN | in | pads; 500 fF per side of pad, ESD and package; matched off chip by a series capacitor per side and one floating Q 30 coil across the pins (100 ohm differential source) |
| LO2P, LO2N | in | 3118.5 MHz differential square wave, 0.6 V peak to peak per side, 25 ps edges, from 100 ohm per side; AC-coupled and biased inside |
| IFIP, IFIN, IFQP, IFQN | out | I and Q at the low IF, each pair loaded by 10 kohm and 2 pF across it; common mode about 0.34 to 0.48 V over the corners, so a direct-coupled next stage needs PMOS inputs (an NMOS pair would be off); AC coupling also works |
| EN | in | CMOS level; high runs the front end, low turns every bias current off, stops the first LO buffer stages and parks every quad gate at VDD |

With EN high the Q output leads the I output by 90 degrees for RF above the LO.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, lna, mixer, lo_core (divider, latch, lobuf, quad), coil, and the top level purebandfront |
| benches/ | ngspice decks chain, lna, irr and bias, the board model, and the stimulus they share (frequency plan, LO2 source, IF load) |
| purebandfront/ | the IF extractors, the post script, the table generators and the LNA sweep |
| tables/ | generated device tables, each naming its generator |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review and the design failures met |

## CPU time

One chain run takes 34 s and one irr run 33 s on one core at tt (signoff sim with -j 1). A whole
`signoff run signoff/purebandfront.toml` (4 chain, 4 lna, 4 bias and 40 irr runs) took 3.5
minutes on 8 cores and 24.5 CPU-minutes, against a budget of 200 CPU-minutes for a whole CI run,
so a 2-core machine needs about 13 minutes. The extractor tests take about 8 s.
