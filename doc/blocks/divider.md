# divider: programmable divider with counting mode and retimer

`.subckt divider VDD VSS IN M0 M1 M2 M3 M4 CNT RST DIV DIV4 DIVR DIVRB` (analog/divider.sp) divides the
ring phase P1 by M = 12..18. In counting mode (CNT = 1) every cell divides by 2 and DIV4 gives f/4 to
the logic's counters. A two-stage retimer gives DIVR and DIVRB a fixed delay after an edge of IN, for
the phase detector.

## Design

IN drives the standard input stage (2/2 fins), whose output CK0 clocks cell 0, so the chain counts on
IN's falling edges. Four 2/3 cells form a modulus chain of edge-triggered TSPC flops, each cell clocked by
the A output of the one before:

| output | next state | job |
|---|---|---|
| A | NOR(A, B) | prescaler, high one input cycle of every 2 or 3 |
| B | A and p and modin | swallows one input cycle once a chain cycle |
| E | A and modin | modout to the cell before |

modin of a cell is E of the next, and cell 3 has modin = 1. The extension gate makes modin of cell 2 =
E3 or not M4, so M4 = 0 leaves a chain of three cells dividing by 8 + M[2:0] (12..15 with M3 = 1), and
M4 = 1 gives all four cells and 16 + M[3:0] (16..18). p of each cell is M and not CNT. DIV is A3 with four
cells and B2 with three (one AOI22). The retimer's first flop samples DIV on A0 falling, one input period
after the launch; the second samples it on IN rising, about half a period from the first flop's data
edge either way. DIVR is the second flop through two inverters, DIVRB through an always-on transmission
gate and one inverter, so the two cross together. RST resets cell 0 synchronously while IN keeps
running, which stops cells 1..3 and the first retimer flop with their clocks low; a PMOS on each flop
output holds A = B = E = 0.

| device | size | reason |
|---|---|---|
| input stage | 2 / 2 fins | the ring's standard load |
| TSPC flops of cells 1..3 and the retimer | 1 fin; evaluate and clocked foot 2 fins | slow cells; Y falls before QB can dip |
| cell 0 flops | stacks and clock gate 2 fins | cell 0 runs at the full input rate, 5.5 GHz |
| A0 driver | 2 / 2 | clocks cell 1 and the retimer's clock inverter |
| DIVR, DIVRB last stages | 2 / 2 | the detector's input inverter and 1 fF of wire |
| DIV4 last stage | 2 / 2 | up to 1.4 GHz into 1 fF and the logic |
| reset PMOS | 1 fin | holds a node whose pull-down is off |

## Bench

Schematic, bench divider: `signoff sim signoff/azorq.toml divider --corner C`. The divider is driven by
the transistor DCO's own P1 waveform at the corner, in three runs of one bench.

1. Probe. The ring holds both ends of every range in one short run, its phases loaded as in the loop
   top (1 fF of wire each, a standard input stage on P0, P1, P2, P4 and P6). Each case takes the code
   nearest its frequency from the line of period against load, preferring a code near mid-scale as the
   estimator does.
2. Capture. The ring holds every case's code in turn under the same loads, and one settled period of
   P1 is kept for each case. A period that differs from the one before it by more than 1 % fails the
   bench, since the banks had not settled.
3. Count. The cases run back to back in one transient of the divider alone, with IN driven through
   10 ohm and 1 fF of wire by a B source that sums the captured period's harmonics (within 1 mV of
   the capture). Each case sets M and CNT under reset, and after release one full period of DIV and
   of DIVR is counted in IN falling edges.

P1 is captured under the same input stage and wire that IN has in the third run, so the replay keeps
the ring's swing and edges at that code. The ring's source impedance is not modelled beyond the
10 ohm, which matters only for the divider's kickback on IN through its input stage. A case is wrong if
a count differs from M (16 when counting, 4 for DIV4), if DIVRB misses a DIVR edge, or if the retimed
delay spreads by more than 3 ps. A case whose frequency the ring cannot reach within 3 % in any range
is reported as failed and not run, and the cases row then fails.

| case | frequency | mode |
|---|---|---|
| m12 .. m18 | M x 250 MHz | divide by M |
| cnt_1g0 | 1.0 GHz | counting, M = 16 |
| cnt_5g5 | 5.5 GHz | counting, M = 16 |

Every deck of the bench runs with abstol 1e-9 and chgtol 1e-15 under gear at every corner. The ring's
runs take a largest step of 2 ps and the divider's run 1.5 ps, because 2 ps stopped the divider at ff
(-40 C) with "Timestep too small" whether or not the ring was in the deck.

## Figures

Schematic, bench divider, `signoff sim signoff/azorq.toml divider --corner C` (runs build/try/blocks2-16
at tt, blocks2-17 at ss and blocks2-18 at ff). Each case's ring code and the frequency it ran at:

| case | tt | ss | ff |
|---|---|---|---|
| m12 | R1 C15 F110, 3.006 GHz | R3 C20 F120, 3.011 GHz | R0 C25 F123, 3.001 GHz |
| m13 | R1 C12 F72, 3.257 GHz | R3 C17 F50, 3.265 GHz | R0 C21 F80, 3.253 GHz |
| m14 | R1 C9 F91, 3.508 GHz | R3 C14 F43, 3.520 GHz | R0 C17 F113, 3.503 GHz |
| m15 | R2 C20 F26, 3.760 GHz | R3 C11 F84, 3.772 GHz | R0 C14 F84, 3.755 GHz |
| m16 | R2 C17 F28, 4.013 GHz | R3 C9 F45, 4.022 GHz | R0 C11 F105, 4.005 GHz |
| m17 | R2 C14 F73, 4.267 GHz | R3 C7 F39, 4.272 GHz | R0 C9 F45, 4.255 GHz |
| m18 | R2 C12 F32, 4.517 GHz | R3 C5 F60, 4.519 GHz | R1 C21 F30, 4.507 GHz |
| cnt_5g5 | R3 C16 F78, 5.530 GHz | R3 C0 F0, 5.451 GHz | R1 C11 F91, 5.514 GHz |
| cnt_1g0 | not run (ring 1.585-8.777 GHz) | R0 C28 F32, 1.000 GHz | not run (ring 2.711-13.915 GHz) |

Every case that ran counted M (16 and DIV4 4 when counting) on both DIV and DIVR, with DIVRB falling
with every DIVR rise (2.3 ps before it at tt, 3.5 ps at ss, 1.6 ps at ff). The first DIV and DIVR
edges come 5 and 6 IN cycles after release with three cells and 1 and 2 with four.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| wrong_counts | 0 | 0 | 0 | 0 (divider_counts) |
| cases (run within 3 % of their frequency) | 8 | 9 | 8 | at least 9 (divider_cases) |
| retime_margin_ps (least over M = 12..18, R2 at M = 18) | 78.9 | 66.4 | 87.1 | |
| R2 margin counting at 5.5 GHz (ps) | 58.5 | 47.2 | 66.8 | |
| delay_ps (IN rising to DIVR rising, M = 16) | 49.6 | 71.1 | 35.7 | |
| divr_duty_min_pct (M = 12) | 33.3 | 33.3 | 33.3 | |
| power_mw (M = 16, the divider's own supply) | 0.0117 | 0.0111 | 0.0133 | |
| minutes (one core of a loaded machine) | 7.63 | 8.81 | 7.85 | |

The ring cannot reach 1.0 GHz in any range at tt or ff, so the counting case at 1.0 GHz fails there and
the cases row stays open. R1's least margin at M = 16 (112 ps at tt, 89 ps at ff) follows the phase of
IN at the reset's release, which the replay sets differently from the earlier bench (155 ps at tt).
Against that earlier bench (ring in the deck, default abstol, whole CI on a clean clone of commit
7fe8dd1) the tt figures moved by at most 0.2 ps of delay and 0.2 ps of least margin, and the power
by 0.2 %. The bench takes longer than the plan's 4 minutes. Its probe and capture runs of the ring take
about 1.4 minutes each and the divider's own run, 63 ns at a 1.5 ps step (86 ns at ss with the 1.0 GHz
case), the rest.

With the planted extension-gate fault applied to a copy of commit a674f06 the bench found 6 wrong
cases at tt, ss and ff (M = 12..15 and 17..18, `signoff sim` in that copy), where the clean divider
has none.
