# dcd: duty-cycle detector

`.subckt dcd VDD VSS CK0 CK90 CK180 CK270 SEL0 SEL1 CHOP CLK OUT` (analog/dcd.sp) compares the mean
voltage of one spine phase with half the supply. A transmission-gate mux picks the phase SEL =
2 x SEL1 + SEL0, a second-order RC low-pass takes its mean, and the same RC fed from a VDD/2 divider is
the reference. CHOP swaps the comparator's inputs. A StrongARM clocked by CLK's rising edge (31.25 MHz)
compares them, and a NAND SR latch holds OUT for the cycle. OUT = 1 when the chosen phase's duty is above
50 % with CHOP = 0. The logic's SAR runs both chop states and takes the mean code, which cancels the
comparator's offset.

## Design

| part | size | reason |
|---|---|---|
| mux gates | 2 + 2 fins, about 2 kohm | in series with 100 kohm, unequal high and low resistance moves the mean by well under 0.1 % duty |
| low-pass | 2 x (100 kohm, 30 fF) | about 5600 times attenuation at 4 GHz; slow pole about 8 ns (11 ns at ss) |
| reference | 200 + 200 kohm, same RC | supply ripple and kickback reach both inputs alike |
| chopper | four 1 + 1-fin gates | the comparator's gates draw no DC current |
| StrongARM | tail 2, input pair 4 fins | 32 ns per decision; 2 % duty is about 14 mV |

## Figures

Schematic, bench outputs: `signoff sim signoff/azorq.toml outputs --corner C`. The detector's spine is
driven by the four output buffers on the transistor ring near 4.0 GHz. After the buffers' trim sweep
(see the obuf note), the bench picks the trim code whose duty lies nearest 48 % and the one nearest
52 %, and runs the ring again with CK0 and CK180 at the first and CK90 and CK270 at the second, each
buffer into 1 fF of wire and 20 fF of spine. One settled ring period of the four spine phases is kept,
cut at the same times, and replayed onto the same 21 fF of each phase through 10 ohm by B sources that
sum the period's harmonics. The harmonics follow each phase within 5 mV, and its mean, which the
detector reads, is kept exactly. The filters start at their means and four decisions follow, 10 ns
after the start and then one a CLK cycle: (SEL, CHOP) = (0, 0), (1, 0), (2, 1), (3, 1). CLK, SEL and
CHOP each come through two inverters. The right decision is taken from each phase's crossing duty as
measured on the buffers' run, and a phase that no trim code puts at least 1 % away from 50 % fails the
bench.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| trim codes (CK0 and CK180, CK90 and CK270) | 22, 7 | 17, 10 | 31, 4 | |
| crossing duty of the four spine phases (%) | 47.94, 52.23, 47.94, 52.23 | 47.93, 51.66, 47.94, 51.68 | 48.23, 52.19, 48.22, 52.20 | |
| comparator input difference at the four decisions (mV) | -14.61, +17.95, -14.97, +17.83 | -13.49, +9.87, -12.98, +9.87 | -14.11, +20.22, -15.14, +20.70 | |
| dcd_wrong (of four decisions) | 0 | 0 | 0 | 0 |
| dcd_ripple_mv (comparator input, peak to peak, trend removed) | 0.142 | 0.057 | 0.381 | at most 0.5 |
| dcd_power_uw | 1.28 | 1.04 | 1.74 | |

The runs are build/try/blocks2-15 (tt), blocks2-11 (ss) and blocks2-13 (ff), each the whole outputs
bench. The input difference differs from what the crossing duty gives (duty less 50 %, times VDD) by
-0.20 to +0.62 % of duty over the three corners. That includes the buffers' unequal edges and the
filter's residual from the phase read before. The deck runs under gear with abstol 1e-9 and chgtol
1e-15 at a largest step of 2 ps at every corner. Its figures cannot be set against the earlier bench's
ideal 48 and 52 % clocks (0.148 mV of ripple at tt), since the drive itself changed.

## Open

The detector reads the mean voltage, so the buffers' unequal edges move its balance against the
crossing duty (up to 0.62 % of duty above). Its budget under mismatch belongs to the duty bench, which
is not built. After a duty step the filter leaves about 2 % (tt) to 7 % (ss) of the step at the next
CLK edge, so the SAR should allow two CLK cycles a bit. Mismatch is not run here.
