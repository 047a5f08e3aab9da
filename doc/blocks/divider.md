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
the transistor DCO, its phases loaded as in the loop top (1 fF of wire each, the buffers' input stages on
P0, P2, P4 and P6, the divider on P1). A first short run probes the ring at both ends of every range,
and each case takes the code nearest its frequency from the line of period against load, preferring a
code near mid-scale as the estimator does. The cases then run back to back in one transient: each sets
its code, M and CNT under reset, and after release one full period of DIV and of DIVR is counted in IN
falling edges. A case is wrong if a count differs from M (16 when counting, 4 for DIV4), if DIVRB misses
a DIVR edge, or if the retimed delay spreads by more than 3 ps. A case whose frequency the ring cannot
reach within 3 % in any range is reported as failed and not run, and the cases row then fails.

| case | frequency | mode |
|---|---|---|
| m12 .. m18 | M x 250 MHz | divide by M |
| cnt_1g0 | 1.0 GHz | counting, M = 16 |
| cnt_5g5 | 5.5 GHz | counting, M = 16 |

## Figures

Schematic, bench divider at tt, `signoff sim signoff/azorq.toml divider --corner tt`. The probe found
the ring between 1.585 GHz (R0, C31, F127) and 8.774 GHz (R3, C0, F0).

| case | ring code | ring frequency | counts DIV / DIVR | first DIV / DIVR after reset (IN cycles) | margin R1 / R2 | DIVR duty |
|---|---|---|---|---|---|---|
| m12 | R1 C15 F111 | 3.005 GHz | 12 / 12 | 5 / 6 | 288.6 / 135.0 ps | 33.3 % |
| m13 | R1 C12 F74 | 3.255 GHz | 13 / 13 | 5 / 6 | 263.1 / 122.1 ps | 38.5 % |
| m14 | R1 C9 F93 | 3.506 GHz | 14 / 14 | 5 / 6 | 241.0 / 111.1 ps | 42.9 % |
| m15 | R2 C20 F26 | 3.759 GHz | 15 / 15 | 5 / 6 | 221.7 / 101.4 ps | 46.7 % |
| m16 | R2 C17 F28 | 4.012 GHz | 16 / 16 | 1 / 2 | 175.0 / 92.8 ps | 50.0 % |
| m17 | R2 C14 F73 | 4.265 GHz | 17 / 17 | 1 / 2 | 159.7 / 85.3 ps | 47.1 % |
| m18 | R2 C12 F32 | 4.516 GHz | 18 / 18 | 1 / 2 | 146.8 / 78.8 ps | 44.4 % |
| cnt_5g5 | R3 C16 F78 | 5.530 GHz | 16 / 16, DIV4 4 | 1 / 2 | 106.2 / 58.4 ps | 50.0 % |
| cnt_1g0 | none | | not run | | | |

| figure | tt | row |
|---|---|---|
| wrong_counts | 0 | 0 (divider_counts) |
| cases (run within 3 % of their frequency) | 8 | at least 9 (divider_cases) |
| retime_margin_ps (least over M = 12..18) | 78.8 | |
| delay_ps (IN rising to DIVR rising, M = 16) | 49.8 | |
| power_mw (M = 16, the divider's own supply) | 0.0118 | |
| minutes (one core, loaded machine) | 16.9 | |

DIVRB falls 2.4 ps before DIVR rises at every M. The ring cannot reach 1.0 GHz in any range, so the
counting case at 1.0 GHz fails at every corner and the cases row stays open. The bench takes about four
times the plan's 4 minutes, because the ring of 556 devices and the divider run together for about
60 ns at a 2 ps step (3 and 4 ps stopped with "Timestep too small" at the ring's control inputs). The
ss and ff corners were not run here; the crossings note lists the runs near them.
