# LO core layout

The drawn LO core (lo_core) is one flat cell of rectangles, written with gdstk by
layout/lo_core.py (`make layout`, into build/gds/lo_core.gds). It holds the divider, the four
LO buffer chains and both switching quads, and it measures 78.75 by 159.3 um (12543 um2). The
picture doc/lo_core_layout.png is made from the GDS by layout/plot.py (`make layout-plot`).

![LO core](../doc/lo_core_layout.png)

## Floorplan

From the top down:

* The clock coupling caps (LO2P and LO2N on their top plates) with the two clock bias
  resistors between them.
* The divider: the I latch left of the centre line and the Q latch as its mirror image on the
  right. Each latch has its two loads on top, then a channel of met3 tracks (Q, QB, D, DB) two
  pitches apart with a grounded shield between each pair and outside them, then its NMOS in
  one p-tap guard ring: data and cross-coupled pairs, the clock pair and the tail. The two
  clock tracks run across both latches between two grounded shields, and the tail-bias (NB)
  track below them. The crossing that closes the divide-by-two loop sits on the centre line;
  grounded met2 lines separate its side-by-side jogs, and each clock line from its
  neighbouring jog.
* The LO channel: two met3 tracks between three grounded shields, which carry the divider
  outputs to the converters (see "LO lines").
* Four buffer columns side by side in the order ip, in, qn, qp. Each column has its PMOS in an
  n-tap ring on one side and its NMOS in a p-tap ring on the other, stages going down, with
  the stage-to-stage wiring in two lanes in the gap between the rings. Neighbouring columns
  are mirror images and share their rings. The rows are:

  | Row | PMOS side (ring to gap) | NMOS side (gap outwards) |
  |---|---|---|
  | converter | xla (diode), xlb | xb, xa |
  | tail | xpark, 1 um lower | xtail |
  | 2 to 4 | xp2, xp3, xp4 | xn2, xn3, xn4 |
  | driver | xp5 | |
  | pull-down | xpd | |

  The converter's two drain nets cross the gap at two heights (dg above, o1 below), and the
  pair's sources join on one bar that drops to the tail's drain. The EN strip (xpark's gate)
  and the NB strip (the tails' gates) cross all four columns 1 um apart. xpd takes its gate
  (o3) from xp4's gate over met3 and returns its source to the driver's VLOW ring over met4,
with a jog along the ring's top where the two do not overlap.
* One deep n-well under the four columns with the four driver NMOS, each in its own p-tap ring
  at VLOW, and an n-well and n-tap ring at VDD around the well. A long driver is centred in
  its column, so that the rings of mirrored neighbours stay apart.
* Quad I under the ip and in columns and quad Q, its mirror image, under qn and qp. Each quad is
  one row of half switches in the order pp, pn, np, nn, nn, np, pn, pp with a dummy at each end,
  so every switch has its centroid in the middle of the row. Gate and IF buses lie above the
  row and the fold buses below it. A quad narrower than its pair of columns is widened, with
  its row centred, so that its gate buses reach both LO lines.

## LO lines

Each divider output leaves the top channel track of its latch as a straight met4 line with a
grounded met4 shield on each side, lands on the LO channel above the columns and runs along
it to its two converters: the pair gate xb in its own column and xa in its
neighbour. ip and qn take the upper track, in and qp the lower one, and every track has a
grounded shield on each side. The drawing keeps the four lines alike:

* Each pair of columns is mirrored about its shared NMOS ring, and in is the mirror image of
  ip (qp of qn). The Q pair is the I pair moved right by two columns.
* Every met4 line runs down to the lower track, and every gate stub runs up to the upper one,
  so each line crosses the other line of its pair once (a gate stub under the other's
  track) and all four have one length.
* The met4 shields stand up to 1.6 um off their line, as far as the met4 crossing on the
  divider's centre line allows (1.09 um with the present columns).

The lines from the drivers to the quads are straight met4 from the driver drain to the lower
gate bus, between two shields at VDD, and inside the quads every stub runs to the
farther bus of its pair, with each gate bus between two shields at VDD. The extracted wiring
capacitance of the LO nets (`signoff extract signoff/lo_core.toml lo_core`, Magic,
capacitance to every other net) is:

| Net | fF | Net | fF |
|---|---|---|---|
| ip | 39.61 | gip | 54.06 |
| in | 39.28 | gin | 53.83 |
| qp | 39.37 | gqp | 54.06 |
| qn | 39.66 | gqn | 53.83 |
| ckp | 37.29 | ckn | 37.17 |

Each divider output has about 26.7 fF to ground, 2.4 fF to the other output of its latch
and about 1.2 fF to the output a quarter period away (ip shown). Of each gate line's 54 fF,
21 fF is to VLOW and 17 fF to VDD. Why the outputs and clock lines are shielded this way is in the design
failures page ("Quadrature of the drawn core").

## Ports

Every port and the inner nets ip, in, qp, qn, gip, gin, gqp and gqn are labelled in the top
cell.

| Port | Metal | Where |
|---|---|---|
| VDD | met1 | n-tap ring of the deep n-well, joined to every PMOS ring |
| VDD_DIV | met1 | strap over the latch loads |
| VSS | met3 | strap under the buffer columns, joined to the latch rings |
| EN | met3 | strip across the columns at xpark's gate |
| LO2P, LO2N | met4 | top plates of the clock coupling caps |
| NB | met3 | tail-bias track of the latches, joined on the centre line to the strip across the converter tails |
| VCK | met1 | link between the clock bias resistors |
| VLOW | met3 | strap over the driver rings, which also take xpd's source |
| FIP, FIN, FQP, FQN | met3 | fold buses under the quads |
| IFIP, IFIN, IFQP, IFQN | met3 | IF buses above the quads |

## Sizes

The device sizes stand in a table at the top of lo_core.py, one line a device (width, length
and finger count, as in the cells' netlists). When a cell is resized, that table is updated
and the script rerun. Widths and finger counts move the rows, columns and rings, and the
floorplan follows. A device added to a cell needs a place and wiring in the script. Wide
devices are split into fingers of at most 4 um (buffers) or 2.5 um (latch), which LVS
merges back. The driver NMOS, xpd and the converter tails keep the finger width of their
netlist (10, 8 and 12 um),
and the driver NMOS takes wider fingers only if it would not fit in a column. The kit shifts a
narrow finger's threshold further at the slow corners, and with narrower fingers the drawn
chain was too weak there (design failures, "Drawn converter chain too weak at the slow
corners"). The latch tails
keep the 10 um fingers of their netlist (100/0.5 in ten), because the kit scales its corner threshold shift with
each finger's width and a tail of 2.5 um fingers carried 17 % less at ss, -40 C.
The quad switches keep the finger width of their netlist.
The converter mirror (xla, xlb) is the kit's low-Vt PMOS: one LVTN marker covers the whole
mirror of a column, enclosing every gate by 0.18 um, because two markers would stand closer
than lvtn.2 allows.

## Checks

`signoff run signoff/lo_core.toml` checks the drawing: DRC in the KLayout deck and in Magic's
full rules, LVS against cells/lo_core.spice, and the lo bench at the five corners on Magic's
own netlist. On the drawing described here (`signoff run signoff/lo_core.toml` on commit 5909cc2) it gave no DRC error, an LVS match, the planted
fault caught by LVS and SIGNOFF PASS, with these quadrature errors and quad gate levels:

| Corner | Quadrature error (deg) | Gate low (V) | Gate high (V) | VLOW (V) |
|---|---|---|---|---|
| tt | 0.019 | 0.69 | 1.795 | 0.80 |
| ss_hot | 0.075 | 0.65 | 1.586 | 0.75 |
| ff_cold | 0.004 | 0.81 | 1.980 | 0.93 |
| ss_cold | 0.042 | 0.36 | 1.555 | 0.47 |
| ff_hot | 0.035 | 0.73 | 1.611 | 0.83 |

Every gate reaches below VLOW, so the 10 % reach rule holds with room at every corner. The
worst, 0.075 degree at ss_hot, is about a seventh of the 0.5 degree limit and inside the 0.25
degree aimed at. The buffers draw 8.06 mA at tt in this run (6.97 to 9.24 mA over the five
corners), and each switch 0.40 to 0.61 mA. The gates' high level stands 53 mV over the
bench's 90 % edge mark at ss_hot and 50 mV over it at ss_cold. The core measures 78.75 by
159.3 um (12543 um^2). The lo bench measures from 100 ns, when VLOW has
settled.
`make extracted` writes
Magic's netlist (signoff extract) and the merged one that signoff/purebandfront.toml
simulates; `make pex` compares the two on the lo bench (doc/pex.rst).
