# bbpd: bang-bang phase detector

`.subckt bbpd VDD VSS CK D DB UP UPB` (analog/bbpd.sp) samples DIVR (D) against DIVRB (DB) at REFCK's
rising edge (CK). A StrongARM latch makes the decision, a NAND SR latch holds it for the reference cycle,
and one inverter per output drives UP and UPB into the DCO's proportional cell and the logic. UP = 1 and
UPB = 0 when DIVR is still low at the reference edge, which means the DCO is late.

## Design

D and DB reach the latch through crossed inverters (di = not DB drives the D side), which hold the
latch's kickback off DIVR and DIVRB and delay the data by about the latch's own decision time, so that
the sampling instant falls near REFCK's crossing. Their strong pull-up and weak pull-down make di and dbi
cross above half supply, which gives the input pair overdrive at the decision.

| device | fins | reason |
|---|---|---|
| NBPA, NBPB / NBNA, NBNB | 4 / 1 | input inverters, crossing high; 3-fin pull-ups moved the ss offset from +1.9 to +2.1 ps |
| NT | 8 | tail: a short integration whose instant varies little over corners |
| NIA, NIB | 7 | input pair |
| NLA, NLB, NPLA, NPLB | 2 | regeneration |
| NPRA, NPRB | 1 | precharge of the latch outputs, 2 ns available |
| SR latch | 1 (p) / 2 (n) | light, equal loads on both latch outputs |
| output inverters | 3 / 3 | UP and UPB into about 3.5 fF |

## Figures

Schematic, bench frontend: `signoff sim signoff/azorq.toml frontend --corner C`. DIVR and DIVRB are a
complementary clock with 25 ps edges through 50 ohm, placed against REFCK at the pins to within 0.1 ps by
a short first run. Test cycles at 1, 2 and 20 ps either way each follow a cycle of the opposite sign, so
UP and UPB must flip. A scan from -2.5 to +2.5 ps in 0.25 ps steps, approached from early DIVR edges,
gives the offset at which the decision turns.

| figure | ss | tt | ff | ss, -40 C | row |
|---|---|---|---|---|---|
| bbpd_offset_ps (decision turns) | +1.875 | +0.375 | +0.125 | +0.125 | within 1 |
| bbpd_wrong (at 1, 2 and 20 ps either way) | 1 (+1 ps) | 0 | 0 | 0 | 0 |
| bbpd_tres_ps (REFCK to UP and UPB at their rails, 2 ps) | 106.1 | 63.7 | 41.1 | 91.7 | at most 150 |
| bbpd_ck_up_ps (REFCK to UP at half swing, 20 ps) | 62.6 | 41.8 | 29.0 | 53.1 | at most 100 |
| bbpd_power_uw (250 MHz) | 0.99 | 0.80 | 1.02 | 0.61 | |
| power_uw (receiver and detector) | 1.87 | 1.68 | 1.96 | 1.42 | at most 200 at tt |

The offset is read to 0.25 ps, the step of the scan.

## Open

The decision turns 1.9 ps late at ss, so a DIVR edge 1 ps late reads as early there. Because the offset
is static, it shifts the loop's locked phase and moves neither lock nor the limit cycle. The input
inverters' delay and the latch's sampling instant do not scale alike over corners, and a data-path delay
that tracks the latch's aperture has not been tried.

The plan's figure of resolution within 150 ps at 1 mV is judged here at 2 ps of timing, about 30 mV at
the input pair. Input-referred offset under mismatch is not run.
