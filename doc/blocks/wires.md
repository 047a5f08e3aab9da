# Azorq wire doubling

No analog block of Azorq is drawn on ASAP7, so the layout step of this IP is its wire load: every wire
capacitor in the netlists is written {C*cscale*wire}, 0.15 fF on a local net, 1 fF on a net between
blocks and 20 fF of spine on each phase output, and wire = 2 doubles all of them at once. The three
stretch rows range_low_wire2, range_high_wire2 and quadrature_wire2 run the dco bench and the quad
bench at wire = 2 at every corner. At wire = 2 the dco bench measures fmin and fmax alone.

## Figures

Schematic. The range figures come from the dco bench and the quadrature figures from the quad bench
(8 seeds of threshold mismatch, 15 mV over the square root of the fin count), each at wire = 1 and
wire = 2. Every figure comes from the whole CI run on a clean clone of commit 171e639, whose dco bench
loads every ring node as the chip does (commit 2cc4bc2). The margin is the distance to the row's bar,
positive where the row is met.

| corner | fmin, wire = 1 / 2 (GHz) | margin to 3.0 GHz | fmax, wire = 1 / 2 (GHz) | margin to 4.5 GHz | qerr, wire = 1 / 2 (ps) | margin to 2.5 ps |
|---|---|---|---|---|---|---|
| tt | 1.490 / 1.483 | 1.510 / 1.517 | 7.638 / 7.319 | 3.138 / 2.819 | 0.999 / 1.017 | 1.501 / 1.483 |
| ss | 0.885 / 0.880 | 2.115 / 2.120 | 4.857 / 4.628 | 0.357 / 0.128 | 1.137 / 1.154 | 1.363 / 1.346 |
| ff | 2.517 / 2.507 | 0.483 / 0.493 | 11.845 / 11.425 | 7.345 / 6.925 | 0.844 / 0.843 | 1.656 / 1.657 |

The binding margins are range_low at ff, range_high at ss and quadrature at ss. No margin goes
negative at wire = 2, so no block is changed for it.

## What moved them

- **Fastest code (range_high).** At C = 0 each ring node carries only its own stages' gates, its
  reader, the bank switches' drains at their smallest and its wires, so the wires are a larger share of
  the load than anywhere else on the tuning curve. Doubling them takes 4.2 % (tt), 4.7 % (ss) and 3.5 %
  (ff) off fmax, and the margin at ss from 0.357 to 0.128 GHz (2.8 % of 4.5 GHz). This is the margin
  that a drawn ring would spend first: if the loss stays linear in the wire, 4.5 GHz at ss holds for
  wires up to about 2.5 times the estimate.
- **Slowest code (range_low).** At C = 31 the coarse bank's plates dominate each node, and the wires
  move fmin by 0.4 to 0.5 % only, downwards, which is the side of the bar (at most 3.0 GHz) that gains.
- **Quadrature.** Each buffer drives 42 fF in place of 21 fF, so its rising delay grows from 54.6 to
  62.5 ps (tt), 75.1 to 88.9 ps (ss) and 40.8 to 45.2 ps (ff) without mismatch. The worst interval error
  grows by 0.02 ps at tt and ss and stays at 0.84 ps at ff, where the bench's own resolution is about
  0.1 ps (Azorq quad, Figures). The ring's own share does not move (qerr_ring_ps 0.476 / 0.477 ps at tt,
  0.360 / 0.359 ps at ss and 0.341 / 0.341 ps at ff), and the 4.0 GHz code found moves one coarse step
  down on the heavier nodes (R2 C12 to R2 C11 at tt, R3 C6 to R3 C5 at ss, R1 C22 to R1 C21 at ff).

Every other row runs at wire = 1, and these three stretch rows gate nothing.
