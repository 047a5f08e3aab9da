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
| mux gates | 2 + 2 fins, about 2 kohm | unequal high and low resistance in series with 100 kohm lowers the mean by 0.09 % (ff) to 0.32 % (ss) of duty |
| low-pass | 2 x (100 kohm, 30 fF) | about 5600 times attenuation at 4 GHz; slow pole about 8 ns (11 ns at ss) |
| reference | 200.8 + 199.2 kohm, same RC | 0.498 VDD, with supply ripple and kickback reaching both inputs alike |
| chopper | four 3 + 3-fin gates, 2-fin CHOP inverter | the input pair's gate current at the clock edge flows through them (Offset) |
| StrongARM input pair | 24 fins a device | sets most of the raw offset |
| StrongARM tail, cross-coupled NMOS, PMOS | 4, 4, 2 fins | decision within about 0.15 ns at ss |
| output inverters, NOR latch | 1/1 fins; NOR 2-fin series PMOS, 1-fin NMOS | sa and sb see the same load whatever the latch holds |

The low-pass reads the mean voltage, which equals the crossing duty only when both edges of the phase
have the same shape. The buffers' two edges come from fixed devices at every trim code. Near 50 % the
spine's mean at the trimmed codes reads -0.01 to +0.06 % (tt) and +0.07 to +0.17 % (ff) of duty from
its crossing duty, and 0.13 to 0.26 % below it at ss, where the rise has the longer tail. The mux gate carries the ladder's
current and lowers the mux node's mean by a further 0.14 to 0.18 % (tt), 0.26 to 0.32 % (ss) and 0.09
to 0.13 % (ff), as the duty bench measures it. The reference therefore sits at 0.498 VDD rather than
VDD/2. Two inverters after the mux, to square the phase up before the low-pass, were tried and
dropped, because each inverter's delay follows the slope of its input: they read between -1.0 and
+1.3 % of duty away from the crossing duty over the corners. The reference is tied to the buffers'
edges and must be read again whenever those change.

The StrongARM's outputs once drove a NAND latch directly. The side whose NAND stack was on carried more
gate load, so the comparator leaned towards the decision already held and kept it against a few mV of
input. Each output now drives an inverter, and the inverters drive the NOR latch.

## Offset

Chopping cancels the comparator's offset in the mean code, but each chop state's SAR must still reach
the untrimmed error plus the raw offset before it runs into a rail. With the untrimmed duty within
50 +- 3 % and about 5.4 % of trim below mid code, that leaves about 2.4 % of duty for the raw offset.
The raw offset is half the difference of the thresholds in the two chop states.

The devices that set it were found on the duty bench's threshold decks, one device at a time moved by
+10 mV of delvtrand, the rest without mismatch. The shift is in % of duty; the sigma is the shift scaled
to the device's own sigma, 15 mV over the square root of its fins.

| device | fins | shift for 10 mV, ss | sigma, ss | shift for 10 mV, tt |
|---|---|---|---|---|
| input pair (one device), before | 4 | 1.53 | 1.15 | |
| cross-coupled NMOS, before | 2 | 0.22 | 0.23 | |
| cross-coupled PMOS, before | 2 | 0.09 | 0.10 | |
| input pair (one device) | 24 | 1.59 | 0.49 | 1.53 |
| cross-coupled NMOS | 4 | 0.28 | 0.21 | 0.22 |
| cross-coupled PMOS, precharge, tail, output inverters, chopper gates | | within 0.03 | | within 0.03 |

The thresholds lie on a grid of 0.031 % of duty, so a shift within 0.03 % is none. The tail moves
both thresholds alike and leaves the raw offset alone. The rows before the change are from
build/try/dcd-1 on the detector of commit 11ac5eb. The present rows are from build/try/dcd-11, on a
detector that differed from this one only in its 6-fin chopper gates, which moved the raw offsets of
the eight seeds by at most 0.09 % (build/try/dcd-3/thr_ss against dcd-16-3/thr_ss). The input pair's two
devices give 0.69 % of duty sigma at ss and the cross-coupled NMOS 0.30 %, about 0.75 % together,
against 1.66 % before. The eight seeds of the duty bench give 0.73 % rms at ss, against 1.52 %.

A wider pair draws more gate current at the clock edge, and that current flows through the chopper's
gates onto the low-pass capacitors. Each chop state uses its own gates, so their mismatch is not
cancelled. On the duty bench's threshold decks at ss, with the 24-fin pair, the chopped offset of the
eight seeds spread as follows.

| chopper gates | chopped offset, ss (% of duty) | run |
|---|---|---|
| 1 + 1 fins | -0.69 to +0.19 | build/try/dcd-2/thr_ss |
| 2 + 2 fins | -0.28 to +0.09 | build/try/dcd-16-2/thr_ss |
| 3 + 3 fins | -0.16 to +0.03 | build/try/dcd-16-3/thr_ss |
| 6 + 6 fins | -0.03 to +0.03 | build/try/dcd-3/thr_ss |

Wider gates leak more at 125 C, which pulls the reference towards a phase input held at a rail, and the
outputs bench reads its reference that way (Figures). The gates are 3 + 3 fins, which keeps the chopped
offset near that of commit 11ac5eb (-0.125 to +0.063 %). The second low-pass capacitors were also tried
on cp and cn, behind the chopper, where they supply the gate current themselves. That kept the chopped
offset within 0.03 % on 1-fin gates, but the ripple at inp, which the outputs bench reads, rose to
1.79 mV at ff, 125 C and 0.665 V (build/try/dcd-14).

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
decisions starts at it. Both low-pass ladders start at the reference's own level, read from an
operating point of one detector with every phase input at 0 V, the phase's side with the ripple that
its periodic state has at time 0, so that side moves from the reference towards the phase's mean and no
answer is assumed. At 4 ns the comparator sees about a fifth (ss) to a half (ff) of its settled input.
Each latch starts at the wrong decision, so a right decision must flip it. The right decision comes
from the replayed crossing duty. The reading error below is the mean of the mux node against the
divider node over whole periods before the decision, less the phase's crossing duty.

| figure | tt | ss | ff | ff, 125 C, 0.665 V | row |
|---|---|---|---|---|---|
| trim codes for 49.5 % and 50.5 % | 18, 15 | 20, 18 | 16, 13 | 17, 14 | |
| dcd_wrong (of 16 decisions) | 0 | 0 | 0 | 0 | 0 |
| reading error at 49.5 % / 50.5 % (% of duty, four inputs) | -0.08 to -0.06 / -0.07 to -0.05 | -0.18 to -0.17 / -0.19 to -0.18 | +0.02 to +0.03 / +0.06 to +0.07 | +0.12 to +0.14 / +0.15 to +0.17 | |
| reference from the operating point (mV) | 348.42 | 327.50 | 366.02 | 325.73 | |
| dcd_ripple_mv (comparator input, peak to peak, trend removed) | 0.156 | 0.073 | 0.391 | 0.368 | at most 0.5 |
| cpu_minutes | 1.61 | 1.55 | 1.88 | 1.53 | |

The runs are build/try/dcd-20 (tt), dcd-18 (ss), dcd-21 (ff) and dcd-17 (ff at 125 C and 0.665 V,
`--at temp=125 --at vdd=0.665`), each the whole outputs bench on commit adfa921 with the buffer of
commit 9b423e3. The detector deck runs under gear with abstol 1e-9 and chgtol 1e-15 at a largest step
of 2 ps, and the buffer decks before it at 1 ps. The slow, cold crossing and the two passives crossings
were run on the detector of commit 11ac5eb (Crossings, outputs). Of them only the slow, cold one
was run again on this detector (`--corner ss --at temp=-40`, build/try/dcd-24), and that run took the
buffer of commit 2bf591d: dcd_wrong 0, ripple 0.069 mV, reading error -0.22 to -0.20 %. The two
passives crossings have not been run on it.

With a running phase the reference sits at 0.498 VDD, 331.17 mV at ss, and the chopper's off gates
see only a few mV. The bench's operating point holds the phase inputs at 0 V, so the off gates see
half the supply and their leakage reads the reference low, by 3.7 mV at ss and 5.4 mV at ff, 125 C and
0.665 V with 3-fin gates. The ladder then starts low and has not recovered by the decision, which
shifts the reading error above and takes margin from the decisions at 49.5 %. The 1-fin gates of
commit 11ac5eb read 1.3 and 2.0 mV low, and 6-fin gates 6.9 and 9.9 mV, which made all eight
decisions at 49.5 % wrong at the hot, low-supply crossing (build/try/dcd-12). The reading errors at tt
and ff also moved with the chopper's size by up to 0.15 % of duty, although the duty bench's readings
did not move (-0.501 % worst at ss with 6-fin and with 3-fin gates), so they are taken as the start of
this deck and not as the detector's reading.

Schematic, bench duty: `signoff sim -j 1 signoff/azorq.toml duty --corner C --out DIR`, on commit
adfa921 with the buffer of commit 9b423e3. Mismatch is 15 mV over the square root of the fins, eight
seeds (Duty cycle after trim, Mismatch).

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| raw offset, (CHOP 0 less CHOP 1) / 2 (% of duty) | -1.19 to +1.12 | -1.38 to +1.19 | -1.06 to +1.09 | |
| raw offset on commit 11ac5eb (% of duty) | -2.28 to +2.88 | -2.53 to +3.00 | -2.09 to +2.75 | |
| chopped offset (% of duty) | -0.156 to +0.031 | -0.156 to +0.031 | -0.156 to +0.031 | |
| least distance of a trim range beyond both thresholds (% of duty) | 2.78 | 1.73 | 3.62 | |
| trim_errors | 0 | 0 | 0 | |
| trimmed crossing duty (%) | 49.64-50.34 | 50.03-50.56 | 49.57-50.16 | |
| err_pct | 0.358 | 0.561 | 0.427 | at most 1.5 |
| err_pct on commit 11ac5eb | 0.248 | 2.592 | 0.427 | |
| cpu_minutes | 9.60 | 7.36 | 10.67 | |

The runs are build/try/dcd-22 (tt), dcd-19 (ss) and dcd-23 (ff). The thresholds lie on a grid of
0.031 % of duty. On commit 7df2686, with 6-fin chopper gates, the same bench gave err_pct 0.286, 0.560
and 0.312 % and chopped offsets within 0.062 % (build/try/dcd-9, dcd-7, dcd-10). At ss every phase now
trims to 50.03-50.56 %, so the row is set there by the reading error (-0.50 % worst) and not by the
detector's offset. At tt the figure is worse than on commit 11ac5eb (0.358 against 0.248 %), because the
3-fin chopper leaves chopped offsets down to -0.156 %, where the 6-fin one left -0.062 %, and the
mean codes round differently. At ff it is unchanged.

## Open

Every figure above except the slow, cold crossing is on the buffer of commit 9b423e3. The buffer of
commit 2bf591d changes the edges that the reference was set for, so the 0.498 VDD reference and the
duty bench must be read again on it. The outputs bench reads the reference with the phase inputs at 0 V, where the chopper's leakage moves
it (Figures). Reading it with the inputs at half the supply, as the duty bench does, would remove that
from the decisions at 49.5 and 50.5 %. The duty bench's cadence check by hand (three decisions 32 ns
apart) was made on the detector of commit 11ac5eb and has not been repeated on the wider pair, whose
kickback onto the ladders is about six times larger. The reading error still follows the corner, from
-0.50 % (ss) to +0.07 % (ff) at the trimmed codes, and enters the trimmed duty whole. After a duty step
the low-pass leaves about 2 % (tt) to 7 % (ss) of the step at the next CLK edge, so the SAR should allow
two CLK cycles a bit. CLK now loads the logic's driver with 8 fins of gate (tail 4, precharge 4), where
it was 6. Detector power is not read by any bench.
