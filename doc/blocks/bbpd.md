# bbpd: bang-bang phase detector

`analog/bbpd.sp`, `.subckt bbpd VDD VSS CK D DB UP UPB`, 25 transistors. Crossed input inverters, a
StrongARM latch clocked by CK's rising edge, a NAND SR latch that holds the decision for the reference
cycle, and one inverter per output (UP, UPB full swing into the DCO's proportional bank, about 3 fF with
wire, and the logic). UP = 1, UPB = 0 when D (DIVR) is still low at CK's rising edge.

## Sizes and why
- Input inverters 4/1 fins, crossed (di = not DB drives the D side): the bare latch decides about 11 ps
  after CK crosses VDD/2; one inverter's delay on D/DB puts the sampling instant back on CK's edge. The
  strong pull-up makes di/dbi cross above VDD/2, so the input pair has overdrive at the decision.
- Tail 8 fins, input pair 7 fins, cross-coupled 2/2, output precharge 1 fin, no precharge of the input
  drains: the shortest decision and the least spread of the sampling instant over corners (failures
  F-S1, F-S2 in the design failure notes).
- SR latch with 1-fin PMOS and 2-fin NMOS: light, equal loads on both latch outputs.

Zero-offset point (the D offset at which the decision changes sign), from scans of the frontend bench:
+0.0 ps (tt), +1.8 ps (ss), -0.8 ps (ff). The +2 ps test at ss passes with 0.2 ps to spare: thin.

## Figures (schematic, bench frontend)
Command: `signoff sim signoff/azorq.toml frontend --corner C`. D/DB: complementary clock with 25 ps edges
through 50 ohm, rising edge at -20, -5, -2, -1, +1, +2, +5, +20 ps from CK's rising edge at the pins
(checked to 0.1 ps); each test cycle follows one of the opposite sign.

| figure | ss | tt | ff | bar |
|---|---|---|---|---|
| bbpd_wrong (wrong signs at abs(offset) >= 2 ps) | 0 | 0 | 0 | 0 |
| bbpd_tres_ps (CK edge to UP and UPB within 10 % of rails, worst at +-2 ps) | 105.8 | 63.5 | 41.1 | 150 |
| bbpd_ck_up_ps (CK edge to UP at VDD/2, worst at +-20 ps: the proportional path's latency) | 62.6 | 41.8 | 29.0 | |
| bbpd_power_uw (250 MHz) | 0.95 | 0.92 | 0.92 | 200 (with refrx) |
| power_uw (refrx + bbpd) | 1.84 | 1.80 | 1.87 | 200 |

Not run: the DC +-1 mV resolution test of the design review's text (the +-1 ps cycles resolve in 72-76 ps
at tt, about 30 mV of input difference); input-referred offset under mismatch.
