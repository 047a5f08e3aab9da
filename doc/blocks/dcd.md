# dcd: duty-cycle detector

`.subckt dcd VDD VSS CK0 CK90 CK180 CK270 SEL0 SEL1 CHOP CLK OUT` (analog/dcd.sp) compares the mean
voltage of one spine phase with a reference near half the supply. A transmission-gate mux picks the
phase SEL = 2 x SEL1 + SEL0, a second-order RC low-pass takes its mean, and the same RC fed from a
resistive divider is the reference. CHOP swaps the comparator's inputs. A StrongARM clocked by CLK's
rising edge (31.25 MHz) compares them, and a NOR SR latch behind two inverters holds OUT for the cycle.
OUT = 1 when the chosen phase's duty is above 50 % with CHOP = 0. The logic's SAR runs both chop states
and takes the mean code, which cancels the comparator's offset.

## Design

| part | size | reason |
|---|---|---|
| mux gates | 2 + 2 fins, about 2 kohm | in series with 100 kohm, unequal high and low resistance moves the mean by well under 0.1 % duty |
| low-pass | 2 x (100 kohm, 30 fF) | about 5600 times attenuation at 4 GHz; slow pole about 8 ns (11 ns at ss) |
| reference | 200.8 + 199.2 kohm, same RC | 0.498 VDD, with supply ripple and kickback reaching both inputs alike |
| chopper | four 1 + 1-fin gates | the comparator's gates draw no DC current |
| StrongARM | tail 2, input pair 4 fins | 32 ns per decision |
| output inverters, NOR latch | 1/1 fins; NOR 2-fin series PMOS, 1-fin NMOS | sa and sb see the same load whatever the latch holds |

The low-pass reads the mean voltage, which equals the crossing duty only when both edges of the phase
have the same shape. The buffers' two edges come from fixed devices at every trim code. Near 50 % the
spine's mean reads 0.01 to 0.04 % (tt) and 0.11 to 0.16 % (ff) of duty above its crossing duty, and
0.17 to 0.18 % below it at ss, where the rise has the longer tail. The mux node's mean reads a further
0.1 to 0.2 % lower. The reference therefore sits at 0.498 VDD rather than VDD/2, which leaves the
reading error between -0.21 and +0.24 % over the corners. Two inverters after the mux, to square the phase up before
the low-pass, were tried and dropped, because each inverter's delay follows the slope of its input:
they read between -1.0 and +1.3 % of duty away from the crossing duty over the corners. The reference
is tied to the buffers' edges and must be read again whenever those change.

The StrongARM's outputs once drove a NAND latch directly. The side whose NAND stack was on carried more
gate load, so the comparator leaned towards the decision already held and kept it against a few mV of
input. Each output now drives an inverter, and the inverters drive the NOR latch.

## Figures

Schematic, bench outputs: `signoff sim -j 1 signoff/azorq.toml outputs --corner C --out DIR`. The
detector's spine comes from the four output buffers on the replayed ring near 4.0 GHz (see the obuf
note). After the buffers' trim sweep, the bench takes the trim code whose duty lies nearest 49.5 % and
the one nearest 50.5 %, and runs the buffers again on the ring at each, into 1 fF of wire and 20 fF of
spine. One settled period of each spine phase is cut at the same times. Its falling edge is then moved
along the high and low levels, by the residual between the code's duty and the target (at most a few
tenths of a ps), so that the harmonic sum that replays it crosses half the supply at exactly 49.5 or
50.5 % duty. The edges keep their shape. The phases are replayed onto the same 21 fF through 10 ohm. Each
replayed phase carries the mux inputs of eight detectors, two of them on, which through 10 ohm do not
move its voltage.

Sixteen detectors run in one deck, one for each input, duty and chop state, and each takes one
decision, on one CLK edge 4 ns after the start, read 1 ns later. Every node that holds a level between
decisions starts at it. Both low-pass ladders start at the reference's own level (read from an
operating point of one detector), the phase's side with the ripple that its periodic state has at time
0, so that side moves from the reference towards the phase's mean and no answer is assumed. At 4 ns the
comparator sees about a fifth (ss) to a half (ff) of its settled input. Each latch starts at the wrong
decision, so a right decision must flip it. The right decision comes from the replayed crossing duty.
The reading error below is the mean of the mux node against the reference node over whole periods
before the decision, less the phase's crossing duty, which is what the low-pass settles to.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| trim codes for 49.5 % and 50.5 % | 18, 15 | 20, 18 | 16, 13 | |
| crossing duty at those codes before the move (%) | 49.38-49.44, 50.46-50.52 | 49.60-49.64, 50.31-50.36 | 49.38-49.42, 50.50-50.54 | |
| dcd_wrong (of 16 decisions) | 0 | 0 | 0 | 0 |
| reading error at 49.5 % / 50.5 % (% of duty, four inputs) | +0.05 to +0.07 / +0.06 to +0.08 | -0.19 to -0.20 / -0.20 to -0.21 | +0.19 to +0.20 / +0.23 to +0.24 | |
| dcd_ripple_mv (comparator input, peak to peak, trend removed) | 0.159 | 0.071 | 0.407 | at most 0.5 |

The runs are build/try/obuf-7-tt, obuf-7-ss and obuf-7-ff, each the whole outputs bench on commit
11ac5eb. The detector deck runs under gear with abstol 1e-9 and chgtol 1e-15 at a largest step of 2 ps,
and the buffer decks before it at 1 ps. The crossings of the same netlists are in Crossings, outputs.

## Open

The reading error is now nearly the same at 49.5 and 50.5 %, since the buffers' edges no longer depend
on the trim code, but it follows the corner, from -0.21 % (ss) to +0.24 % (ff), without mismatch. It
enters the trimmed duty whole. The detector's offset under mismatch and after chopping belongs to the
duty bench, and mismatch is not run here. After a duty step the low-pass leaves about 2 % (tt) to 7 %
(ss) of the step at the next CLK edge, so the SAR should allow two CLK cycles a bit. Detector power is
not read by this bench.
