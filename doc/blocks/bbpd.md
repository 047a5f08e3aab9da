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

The tail is sized so that the aperture follows the input inverters' delay over corners. With 8 fins
the decision turned 1.5 ps later at ss (125 C) than at ff. With 20 fins the turning point stays within
0.5 ps over ss, tt and ff.

CK low precharges the latch outputs sa and sb and the pair's drains xa and xb to VDD. Inverters on sa
and sb drive the SR latch, so the latch's state never loads one side of the StrongARM more than the
other. Both measures remove memory from the decision (see Memory below).

| device | fins | reason |
|---|---|---|
| NBPA, NBPB / NBNA, NBNB | 4 / 1 | input inverters, crossing high |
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
(schematic), and are recorded in the failure notes.

| turning point, ps | ss | tt | ff |
|---|---|---|---|
| previous latch, after DN / after UP | +1.625 / +0.625 | +0.375 / -0.625 | +0.125 / -0.875 |
| inverters only, after DN / after UP | +1.125 / +0.875 | | |
| inverters and xa/xb precharge, 8-fin tail | +1.875 / +1.875 | +0.625 / +0.625 | +0.375 / +0.375 |

## Figures

Schematic, bench frontend: `signoff sim signoff/azorq.toml frontend --corner C --out build/try/front3-C`
(ff with `--at temp=-40`, its own temperature, in build/try/front3-ff2). DIVR and DIVRB are a
complementary clock with 25 ps edges through 50 ohm, placed against REFCK at the pins to within 0.1 ps
by a short first run. Test cycles at 1, 2 and 20 ps either way each follow a cycle of the opposite sign,
so UP and UPB must flip. The scans run from -2.5 to +2.5 ps in 0.25 ps steps, and the alternating probes
from -1 to +1 ps in 0.5 ps steps.

| figure | ss | tt | ff | ss, -40 C | row |
|---|---|---|---|---|---|
| bbpd_offset_ps (after DN) | +0.125 | -0.375 | -0.125 | +0.125 | within 1 |
| bbpd_offset_late_ps (after UP) | +0.125 | -0.375 | -0.125 | +0.125 | within 1 |
| bbpd_offset_alt_ps (alternating, worse phase) | +0.25 | -0.25 | -0.25 | +0.25 | within 1 |
| bbpd_memory_ps (after DN less after UP) | 0 | 0 | 0 | 0 | |
| bbpd_wrong (at 1, 2 and 20 ps either way) | 0 | 0 | 0 | 0 | 0 |
| bbpd_tres_ps (REFCK to UP and UPB at their rails, 2 ps) | 97.5 | 62.9 | 42.9 | 86.0 | at most 150 |
| bbpd_ck_up_ps (REFCK to UP at half swing, 20 ps) | 68.5 | 46.8 | 33.2 | 60.0 | at most 100 |
| bbpd_power_uw (250 MHz) | 1.19 | 1.09 | 1.32 | 0.75 | |
| power_uw (receiver and detector) | 2.15 | 2.07 | 2.40 | 1.63 | at most 200 at tt |

The turning points are read to 0.25 ps (scans) and 0.5 ps (alternating probes), the steps used. The
bench took 4.91 (ss), 4.24 (tt) and 4.45 (ff) minutes on one core on a loaded machine.

The specification's crossings were run once on the committed netlist with the same command and the
crossing's `--at` settings, and every row was met at each.

| crossing (run folder) | after DN | after UP | alternating | bbpd_tres_ps | bbpd_ck_up_ps |
|---|---|---|---|---|---|
| ss, -40 C (front3-ss2) | +0.125 | +0.125 | +0.25 | 86.0 | 60.0 |
| ff, 125 C, 0.665 V (front3-ffhot) | -0.125 | -0.125 | -0.25 | 55.5 | 41.7 |
| ss, passives at 0.8 (front3-sspas) | +0.375 | +0.375 | +0.25 | 77.6 | 57.6 |
| ff, passives at 1.2 (front3-ffpas) | -0.375 | -0.625 | -0.75 | 52.1 | 38.6 |

## Open

The plan's figure of resolution within 150 ps at 1 mV is judged here at 2 ps of timing, about 30 mV at
the input pair. Input-referred offset under mismatch is not run.
