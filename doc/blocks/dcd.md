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

Schematic, bench outputs: `signoff sim signoff/azorq.toml outputs --corner C`. Four 4 GHz test clocks
in quadrature with equal 20 ps edges through 50 ohm, CK0 and CK180 at 48 %, CK90 and CK270 at 52 %. The
filters start at their means and four decisions follow, 10 ns after the start and then one a CLK
cycle: (SEL, CHOP) = (0, 0), (1, 0), (2, 1), (3, 1). CLK, SEL and CHOP each come through two inverters.

| figure | tt | row |
|---|---|---|
| dcd_wrong (of four decisions) | 0 | 0 |
| dcd_ripple_mv (comparator input, peak to peak, trend removed) | 0.148 | at most 0.5 |
| dcd_power_uw | 1.28 | |

The comparator's input difference at the four decisions was -13.8, +12.0, -14.6 and +11.8 mV at tt
(ideally -14.0 and +14.0 mV). The ss and ff corners were not run here; the crossings note has the runs
near them.

## Open

The detector's inputs in this bench are ideal-edge test clocks through 50 ohm rather than the buffers'
own edges; its error against the crossing duty of the real buffer edges belongs to the duty bench. After
a duty step the filter leaves about 2 % (tt) to 7 % (ss) of the step at the next CLK edge, so the SAR
should allow two CLK cycles a bit. Mismatch is not run here.
