# LO core layout

The drawn LO core (lo_core) is one flat cell of rectangles, written with gdstk by
layout/lo_core.py (`make layout`, into build/gds/lo_core.gds). It holds the divider, the four
LO buffer chains and both switching quads, and it measures 72.1 by 163.8 um (11813 um2). The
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
* The four buffer inputs (MIM), then the feedback resistors, then four buffer columns side by
  side in the order ip, in, qn, qp. Each column has its PMOS in an n-tap ring on one side and
  its NMOS in a p-tap ring on the other, stages going down, with the stage-to-stage wiring in
  the gap between the rings. Neighbouring columns are mirror images and share their rings.
* One deep n-well under the four columns with the four driver NMOS, each in its own p-tap ring
  at VLOW, and an n-well and n-tap ring at VDD around the well. A long driver is centred in
  its column, so that the rings of mirrored neighbours stay apart.
* Quad I under the ip and in columns and quad Q, its mirror image, under qn and qp. Each quad is
  one row of half switches in the order pp, pn, np, nn, nn, np, pn, pp with a dummy at each end,
  so every switch has its centroid in the middle of the row. Gate and IF buses lie above the
  row and the fold buses below it. A quad narrower than its pair of columns is widened, with
  its row centred, so that its gate buses reach both LO lines.

## LO lines

Every LO line is a straight met4 line with a met4 shield on each side, tied to VSS between the
divider and the buffers and to VDD between the drivers and the quads. The four lines
from the divider start on the top channel track and end on the buffer input caps, and the
four lines from the drivers start at the driver drains and end on the lower gate bus, so
the lines of each group have one length. Inside the quads every stub runs to the farther bus
of its pair, and each gate bus lies between two shields at VDD. The extracted wiring
capacitance of the LO nets (signoff extract, Magic, capacitance to every other net) is:

| Net | fF | Net | fF |
|---|---|---|---|
| ip | 49.69 | gip | 51.42 |
| in | 49.29 | gin | 51.20 |
| qp | 49.48 | gqp | 51.42 |
| qn | 49.65 | gqn | 51.20 |
| ckp | 37.06 | ckn | 36.94 |

Of each gate line's 51 fF, about 18 fF is to VLOW and 18 fF to VDD. Each divider output has
24.5 to 25.4 fF to ground and 1.1 to 1.5 fF to each output a quarter period away. Why the
outputs and clock lines are shielded this way is in the design failures page ("Quadrature of
the drawn core").

## Ports

Every port and the inner nets ip, in, qp, qn, gip, gin, gqp and gqn are labelled in the top
cell.

| Port | Metal | Where |
|---|---|---|
| VDD | met1 | n-tap ring of the deep n-well, joined to every PMOS ring |
| VDD_DIV | met1 | strap over the latch loads |
| VSS | met3 | strap under the buffer columns, joined to the latch rings |
| EN | met3 | strip across the columns at the enable row |
| LO2P, LO2N | met4 | top plates of the clock coupling caps |
| NB | met3 | tail-bias track |
| VCK | met1 | link between the clock bias resistors |
| VLOW | met3 | strap over the driver rings |
| FIP, FIN, FQP, FQN | met3 | fold buses under the quads |
| IFIP, IFIN, IFQP, IFQN | met3 | IF buses above the quads |

## Sizes

The device sizes stand in a table at the top of lo_core.py, one line a device, as in the cells'
netlists. When the cells are resized, that table is updated and the script rerun. Widths and
finger counts move the rows, columns and rings, and the floorplan follows. A device added to a
cell needs a place and wiring in the script. Wide devices are split into fingers of at most
4 um (buffer PMOS and drivers), 2 um (buffer NMOS) or 2.5 um (latch), which LVS merges back.
The latch tails keep the 10 um fingers of their netlist, because the kit scales its corner
threshold shift with each finger's width and a tail of 2.5 um fingers carried 17 % less at
ss, -40 C.
The drivers take wider fingers only if 4 um ones would not fit in a column.
The quad switches keep the finger width of their netlist.

## Checks

`signoff run signoff/lo_core.toml` checks the drawing: DRC in the KLayout deck and in Magic's
full rules, LVS against cells/lo_core.spice, and the lo bench at the five corners on Magic's
own netlist. On the drawing described here it gave no DRC error, an LVS match and a quadrature
error of 0.03 to 0.45 degree (worst at ss_cold), and SIGNOFF PASS. `make extracted` writes
Magic's netlist (signoff extract) and the merged one that signoff/purebandfront.toml
simulates; `make pex` compares the two on the lo bench (doc/pex.rst).
