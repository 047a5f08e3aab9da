# bbpd: bang-bang phase detector

`.subckt bbpd VDD VSS CK D DB UP UPB` (analog/bbpd.sp) samples DIVR (D) against DIVRB (DB) at REFCK's
rising edge (CK). A StrongARM latch makes the decision, a NOR SR latch holds it for the reference cycle,
and one inverter per output drives UP and UPB into the DCO's proportional cell and the logic. UP = 1 and
UPB = 0 when DIVR is still low at the reference edge, which means the DCO is late.

## Design

D and DB reach the latch through crossed inverters (di = not DB drives the D side), which hold the
latch's kickback off DIVR and DIVRB and delay the data by about the latch's own aperture, so that the
sampling instant falls on REFCK's crossing. Their strong pull-up and weak pull-down make di and dbi
cross above half supply, which gives the input pair overdrive at the decision.

The inverters' trip point sets where the decision turns for a given edge rate at D and DB. The
divider's output stage drives the pins with edges of 6.6 ps (tt) and 11 ps (ss) from 20 to 80 % (read on
the decks of build/try/front-5; no bench prints them), where the detector was first sized on 25 ps linear
ramps through 50 ohm. On the divider's edges a
single-fin pull-down put the turning point 1.4 ps late at tt and ss, and a stack of two 1-fin devices
1.1 ps early at ss. The pull-down is therefore a 1-fin device over a 2-fin device.

The tail is sized so that the aperture follows the input inverters' delay over corners. With 8 fins
the decision turned 1.5 ps later at ss (125 C) than at ff. With 20 fins the turning point stays within
0.5 ps over ss, tt and ff.

CK low precharges the latch outputs sa and sb and the pair's drains xa and xb to VDD. Inverters on sa
and sb drive the SR latch, so the latch's state never loads one side of the StrongARM more than the
other. Both measures remove memory from the decision (see Memory below).

| device | fins | reason |
|---|---|---|
| NBPA, NBPB / NBNA over NBNA2, NBNB over NBNB2 | 4 / 1 over 2 | input inverters, crossing high |
| NT | 20 | tail: an aperture that tracks the input inverters |
| NIA, NIB | 7 | input pair; 10 fins moved the turning point at no corner |
| NLA, NLB, NPLA, NPLB | 2 | regeneration |
| NPRA, NPRB, NPXA, NPXB | 1 | precharge of sa, sb, xa and xb, 2 ns available |
| NPSA, NNSA, NPSB, NNSB | 1 | buffers between the StrongARM and the SR latch |
| NOR SR latch | 2 (p, series) / 1 (n) | holds the decision |
| output inverters | 3 / 3 | UP and UPB into about 3.5 fF |

## Memory

A detector whose decision depends on the previous decisions has hysteresis, which acts as a dead zone
and lengthens the loop's limit cycle. The bench therefore finds the turning point three ways: in a scan
approached from early DIVR edges (after a run of DN decisions), in a scan approached from late edges
(after a run of UP decisions), and with each probe following one cycle 5 ps late or 5 ps early, so that
the decisions alternate below or above the turn.

With the previous latch (NAND SR latch on sa and sb, xa and xb left at VDD - Vt) the turning point was
1.0 ps apart after the two runs at every corner. At ss the two inverters removed 0.75 ps of it and
the precharge of xa and xb the rest. These trials ran the bench's decks by hand with the scan changed
(schematic), on D and DB driven by 25 ps ramps through 50 ohm, and are recorded in the failure notes.

| turning point, ps | ss | tt | ff |
|---|---|---|---|
| previous latch, after DN / after UP | +1.625 / +0.625 | +0.375 / -0.625 | +0.125 / -0.875 |
| inverters only, after DN / after UP | +1.125 / +0.875 | | |
| inverters and xa/xb precharge, 8-fin tail | +1.875 / +1.875 | +0.625 / +0.625 | +0.375 / +0.375 |

## Bench

The frontend bench drives the detector from the divider's own output stage (`divider_out`, analog/divider.sp),
instantiated as in the chip: its CK0 comes from the divider's standard input stage on a 4 GHz P1 with
50 ps edges, loaded by cell 0's clock pins, and its data from a 1-fin inverter in place of the first
retimer flop. DIVR and DIVRB each carry 1 fF of wire into the detector, so their swing, edges, skew and
source impedance are the divider's at the corner. The ring clock runs only from two cycles before each
move of the data to the edge that retimes it, since the output stage's latches are static between them.
REFIN, a 0/VDD source with 30 ps edges through 50 ohm and 1 fF of wire, drives the receiver, and REFCK
carries 1 fF of wire and 2 fF of logic input. UP and UPB each carry the DCO's own load, its replica of
the eight proportional cells (dco_replica) with the 8-fin bias device, as the DCO presents them, 1 fF of
wire and a logic input.

DIVR's edges are periodic, so a short first run gives their times and the receiver's delay, and each
REFIN fall is then placed so that REFCK crosses at its target offset from DIVR at the pins. Every
offset at the pins must land within 0.1 ps of its target, or the bench fails. The run holds 43
decisions at a 1 ps step:

| cycles | offsets | judged |
|---|---|---|
| tests, each after a cycle of the opposite sign | -20, -2, -1, +1, +2, +20 ps | bbpd_wrong, bbpd_tres_ps (2 ps), bbpd_ck_up_ps (20 ps) |
| rising scan after DN decisions | -1 to +1 ps in 0.25 ps steps | bbpd_offset_ps |
| falling scan after UP decisions | +1 to -1 ps in 0.25 ps steps | bbpd_offset_late_ps |
| probes after one cycle 5 ps late, and 5 ps early | -1, 0, +1 ps | bbpd_offset_alt_ps |

A turning point is given as the midpoint between the two offsets where the decision turns, so the
scans read it to within 0.125 ps and the probes to within 0.5 ps. A scan that never turns reads
1.125 ps and probes that never turn read 1.5 ps, beyond either row.

## Figures

Schematic, bench frontend, at commit af773c3 (receiver of commit 0fa74f9):
`signoff sim -j 1 signoff/azorq.toml frontend --corner C --out build/try/front-final-C` for tt, ss and ff, and
`signoff sim -j 1 signoff/azorq.toml frontend --corner ss --at temp=-40 --out build/try/front-final-ss-cold`.
The ff corner is at -40 C already. Each command also starts the run at -40 C that the receiver's cold row
asks for, and that part was stopped in the tt, ss and ff folders, so those folders report it as failed.

| figure | tt | ss | ff | ss, -40 C | row |
|---|---|---|---|---|---|
| bbpd_offset_ps (after DN) | +0.375 | +0.125 | +0.375 | +0.875 | within 1 |
| bbpd_offset_late_ps (after UP) | +0.375 | +0.125 | +0.375 | +0.875 | within 1 |
| bbpd_offset_alt_ps (alternating, worse phase) | +0.5 | +0.5 | +0.5 | +0.5 | within 1 |
| bbpd_memory_ps (after DN less after UP) | 0 | 0 | 0 | 0 | |
| bbpd_wrong (at 1, 2 and 20 ps either way) | 0 | 0 | 0 | 0 | 0 |
| bbpd_tres_ps (REFCK to UP and UPB at their rails, 2 ps) | 73.4 | 108.4 | 48.9 | 108.1 | at most 150 |
| bbpd_ck_up_ps (REFCK to UP at half swing, 20 ps) | 55.5 | 81.3 | 39.1 | 70.9 | at most 100 |
| divr_skew_ps (DIVRB falling less DIVR rising, at the pins) | +0.24 | +0.08 | +0.20 | +0.64 | |
| bbpd_power_uw (250 MHz) | 1.34 | 1.52 | 1.54 | 0.93 | |
| power_uw (receiver and detector) | 2.67 | 2.82 | 3.04 | 2.10 | at most 200 at tt |
| cpu_minutes | 4.09 | 4.28 | 4.46 | 5.88 | |

The whole CI run on a clean clone of commit 29b8d21 gave the same figures on the same netlists, except
the CPU minutes (3.26, 3.12, 3.32 and 3.64). Those runs loaded UP and UPB with 2 fF in place of the
DCO's own load. With the DCO's replica cell and bias device on each (0.84 LSB proportional cell of
commit 21ba17e; `signoff sim -j 1 signoff/azorq.toml frontend --corner C --out build/try/lead-front-C`,
schematic) every row is met: offsets +0.375, +0.125 and +0.375 ps (+0.625 at tt and +0.875 at ss at
-40 C), bbpd_tres_ps 70.5, 98.8 and 50.1, bbpd_ck_up_ps 54.7, 77.4 and 40.4 at tt, ss and ff, and
bbpd_power_uw 2.71, 3.60 and 2.81, the bank's gates now charged each decision. Every offset at the pins landed within 0.071 ps of its
target. A decision at +1 ps resolves slower
than one at 2 ps (83.6 ps at tt, 113.7 ps at ss, 157.3 ps at ss and -40 C), since the input pair starts
from a smaller difference. At ss and -40 C the slave latch of the divider's output stage, whose clocks
are one inverter apart, overcorrects the gates' own skew, so DIVRB falls 0.64 ps after DIVR rises
there. The turning point there is +0.875 ps, inside the offset rows, which are not judged at that
crossing.

The bench runs longer than the plan's 3 minutes a corner on one core. Its receiver deck (the trip
ramp, 56 ns, slow only between 0.2 and 0.8 VDD) takes about a minute, and the detector's deck, 160 ns
(40 reference cycles, each test at 20 ps also the condition of the test after it) at a 1 ps step with
the divider's output stage, about three.

The specification's other crossings (ff at 125 C and 0.665 V, passives at 0.8 and 1.2) have not been
run on this detector and bench.

## Open

The plan's figure of resolution within 150 ps at 1 mV is judged here at 2 ps of timing, about 30 mV at
the input pair. Input-referred offset under mismatch is not run.
