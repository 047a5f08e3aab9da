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
cells and B2 with three (one AOI22). RST resets cell 0 synchronously while IN keeps running, which stops
cells 1..3 and the first retimer flop with their clocks low. A PMOS on each flop output holds A = B = E = 0.

The retimer's first flop (R1, TSPC) samples DIV on A0 falling, one input period after the launch. The
output stage, `.subckt divider_out VDD VSS CK0 D DIVR DIVRB`, holds the second flop (R2) and the drivers
of DIVR and DIVRB. It is a subcircuit of its own so that the frontend bench drives the detector with
exactly this circuit. R2 is a master-slave flop of transmission gates that samples R1 when CK0 falls
(IN rising), about half an input period from R1's data edge either way. Its slave is a static latch
whose two nodes, s and sb, are written at the same instant from the master's two complementary nodes,
and two equal chains of two inverters carry s to DIVR and sb to DIVRB. Each chain has one rising and one
falling transition on either edge, so the chains add no skew of their own beyond what their loads make.

The slave's gates take their nmos clock (ckc) one inverter after their pmos clock (ck). With the nmos
on ckb, an inverter before ck, the nmos that passes the falling node opened first, and the falling slave
node led the rising one by 0.4 ps (tt) to 0.9 ps (ss). The gates' 3-fin pmos against 2-fin nmos and the
equal 4/4 drivers hold the two pins within 0.25 ps at tt, ss and ff with the detector's input inverters as
their load. The correction rests on one inverter's delay, which outgrows the gates' own skew when cold:
at ss and -40 C DIVRB falls 0.64 ps after DIVR rises (frontend bench).
The previous output stage, a transmission gate against an inverter after a TSPC flop, let DIVRB lead
DIVR by 1.6 to 3.5 ps (Azorq design review, DR-33).

| device | size | reason |
|---|---|---|
| input stage | 2 / 2 fins | the ring's standard load |
| TSPC flops of cells 1..3 and R1 | 1 fin; evaluate and clocked foot 2 fins | slow cells; Y falls before QB can dip |
| cell 0 flops | stacks and clock gate 2 fins | cell 0 runs at the full input rate, 5.5 GHz |
| A0 driver | 2 / 2 | clocks cell 1 and R1's clock gate |
| R2 clock inverters ckb, ck, ckc | 1, 2, 1 fins | ckb keeps CK0's load at the 2 fins it always had |
| R2 master gate, keeper | 1 / 1 | |
| master inverters (mb, m2) | 2 / 2 | write the slave against its cross pair |
| slave gates | nmos 2 on ckc, pmos 3 on ck | s and sb cross together |
| slave cross pair | 1 / 1 | holds s and sb while the slave is closed |
| DIVR, DIVRB chains | 2 / 2, then 4 / 4 | the detector's input inverter and 1 fF of wire |
| DIV4 last stage | 2 / 2 | up to 1.4 GHz into 1 fF and the logic |
| reset PMOS | 1 fin | holds a node whose pull-down is off |

## Bench

Schematic, bench divider: `signoff sim signoff/azorq.toml divider --corner C`. The divider is driven by
the transistor DCO's own P1 waveform at the corner, in three runs of one bench.

1. Probe. The ring holds both ends of every range in one short run, its phases loaded as in the loop
   top (1 fF of wire each, a standard input stage on P0, P1, P2, P4 and P6). Each case takes the code
   nearest its frequency from the line of period against load, preferring a code near mid-scale as the
   estimator does. The slowest code that the probe held gives the slow counting case. Each range is
   held from its fast end (C = 0) to its slow end, so that no bank plate opens within a range: an
   opened plate recharges over several periods, and at ss the fast end held after the slow end read
   periods 2.8 % apart.
2. Capture. The ring holds every case's code in turn under the same loads, and one settled period of
   P1 is kept for each case. The codes are held from the fastest case to the slowest for the same
   reason. A period that differs from the one before it by more than 1 % fails the bench, since the
   banks had not settled.
3. Count. The cases run back to back in one transient of the divider alone, with IN driven through
   10 ohm and 1 fF of wire by a B source that sums the captured period's harmonics (within 1 mV of
   the capture). Each case sets M and CNT under reset, and after release one full period of DIV and
   of DIVR is counted in IN falling edges.

DIVR and DIVRB each carry 1 fF of wire and the detector's input inverter (4-fin pmos over a 1-over-2-fin
nmos stack) into a 7-fin gate, as in the detector. DIV and DIV4 carry 1 fF and a logic input. A case is
wrong if a count differs from M (16 when counting, 4 for DIV4), if DIVRB misses a DIVR edge, or if the
retimed delay spreads by more than 3 ps. A case whose frequency the ring cannot reach within 3 % in any
range is reported as failed and not run, and the cases row then fails. The bench prints DIVRB's falling
edge less DIVR's rising edge and DIVRB's rising edge less DIVR's falling edge at half swing for every
case, and the one of largest magnitude over the cases as divr_skew_ps.

| case | frequency | mode |
|---|---|---|
| m12 .. m18 | M x 250 MHz | divide by M |
| cnt_slow | the slowest code that the probe held | counting, M = 16 |
| cnt_5g5 | 5.5 GHz | counting, M = 16 |

The slow counting case holds cells 2 and 3 for the longest time the loop ever asks of them, since the
sequencer counts at C = 31 of the slowest range first.

Every deck of the bench runs with abstol 1e-9 and chgtol 1e-15 under gear at every corner. The ring's
runs take a largest step of 2 ps and the divider's run 1.5 ps, because 2 ps stopped the divider at ff
(-40 C) with "Timestep too small" whether or not the ring was in the deck. On the present divider the
bench's ff deck ran through at 2 ps by hand, under gear and under trap (build/try/front-x/prof), but took
as long as at 1.5 ps, since the error control sets the step there.

## Figures

Schematic, bench divider, at commit 0619502 (DCO of commit 1861538):
`signoff sim -j 1 signoff/azorq.toml divider --corner C --out build/try/front-final-div-C` for tt, ss and
ff. Each case's ring code and the frequency it ran at:

| case | tt | ss | ff |
|---|---|---|---|
| m12 | R1 C12 F44, 2.992 GHz | R3 C19 F57, 3.013 GHz | R0 C21 F114, 2.980 GHz |
| m13 | R1 C8 F113, 3.245 GHz | R3 C15 F82, 3.269 GHz | R0 C17 F43, 3.225 GHz |
| m14 | R2 C20 F29, 3.505 GHz | R3 C12 F51, 3.524 GHz | R0 C13 F51, 3.474 GHz |
| m15 | R2 C16 F87, 3.756 GHz | R3 C9 F73, 3.777 GHz | R0 C9 F123, 3.724 GHz |
| m16 | R2 C13 F77, 4.010 GHz | R3 C7 F16, 4.026 GHz | R1 C23 F97, 3.994 GHz |
| m17 | R2 C10 F111, 4.263 GHz | R3 C4 F116, 4.273 GHz | R1 C20 F23, 4.244 GHz |
| m18 | R2 C8 F60, 4.515 GHz | R3 C2 F124, 4.519 GHz | R1 C16 F119, 4.493 GHz |
| cnt_slow | R0 C31 F127, 1.511 GHz | R0 C31 F127, 0.894 GHz | R0 C31 F127, 2.565 GHz |
| cnt_5g5 | R3 C14 F14, 5.535 GHz | not run (ring 0.894-4.955 GHz) | R2 C23 F65, 5.507 GHz |

Every case that ran counted M (16, and 4 on DIV4, when counting) on both DIV and DIVR, and DIVRB fell
with every DIVR rise. The first DIV and DIVR edges come 5 and 6 IN cycles after release with three
cells, and 1 and 2 with four (2 and 3 at ss for M = 16).

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| wrong_counts | 0 | 0 | 0 | 0 (divider_counts) |
| cases (run within 3 % of their frequency) | 9 | 8 | 9 | at least 9 (divider_cases) |
| DIVRB falling less DIVR rising (ps, every case) | +0.10 to +0.11 | -0.15 to -0.04 | +0.05 to +0.07 | |
| DIVRB rising less DIVR falling (ps, every case) | 0 to +0.01 | +0.20 to +0.21 | +0.01 to +0.03 | |
| divr_skew_ps (the larger of the two over the cases) | +0.11 | +0.21 | +0.07 | |
| retime_margin_ps (least over M = 12..18, R2 at M = 18) | 71.6 | 55.7 | 82.4 | |
| R2 margin counting at 5.5 GHz (ps) | 51.1 | not run | 61.9 | |
| delay_ps (IN rising to DIVR rising, M = 16) | 50.2 | 69.6 | 37.1 | |
| divr_duty_min_pct (M = 12) | 33.3 | 33.3 | 33.3 | |
| power_mw (M = 16, the divider's own supply) | 0.0174 | 0.0163 | 0.0196 | |
| cpu_minutes | 5.62 | 4.48 | 5.15 | |

The whole CI run on a clean clone of commit 29b8d21 gave the same codes and figures on the same
netlists, except the CPU minutes (3.64, 3.69 and 3.52), and its faults check caught the extension-gate
fault below with 6 wrong cases at tt, ss and ff.

The ring at ss reaches 4.955 GHz at most (R3, C = 0, F = 0), so the counting case at 5.5 GHz cannot be
driven there and the cases row misses at ss. The bench takes longer than the plan's 4 minutes a corner
on one core. At tt its probe and capture of the ring took about 1.1 minutes each and the divider's own
run, 65 ns at a 1.5 ps step, 3.4 minutes, on a machine shared with seven other simulations.

With the planted extension-gate fault (tests/faults/divider_extension_bit.patch) applied to a copy of
the tree with this divider, its DCO as it stood before commit 1861538, the bench at tt found 6 wrong
cases (M = 12..15, 17 and 18) where the clean divider has none (`signoff sim -j 1 signoff/azorq.toml
divider --corner tt --out build/try/front-fault-1` in build/try/front-fault).
