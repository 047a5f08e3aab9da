# obuf: phase output buffer

`.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT` (analog/obuf.sp) carries one ring phase to the 20 fF spine.
The four buffers take P0, P2, P4 and P6 and drive CK0, CK90, CK180 and CK270. The trim code T = T4..T0
moves only the falling edge, by a fixed step a code, and leaves the rising (sampling) edge in place. A
higher T gives a lower duty.

## Design

The rising edge is the sampling edge, so its delay must match between the four buffers. Its path is a
wide input stage and a chain of fast inverters to the gate of the last PMOS, with no ramp. The falling
edge carries the trim. It is made by a resistor ramp into switched capacitance, started as soon as IN
falls. The last stage's PMOS and NMOS have separate gate drivers, gp and gn, and each driver waits for
the other device to be off.

| node | made by | rises | falls |
|---|---|---|---|
| a1 | input stage (N1N 32, N1P 20 fins) | IN falls | IN rises |
| a2, f, e | three inverters on a1 | IN rises | IN falls |
| d1..d12 | chain of 12 inverters from a2 | with a2 (even stages) | |
| gp | NAND of d12 and f | f falls | d12 rises, f high |
| r | ramp: NRP and RR up, NRN down, both gated by e | through RR into the trim, once e falls | at once, when e rises |
| x | inverter on r (8 N, 2 P fins) | r low | r passes its threshold |
| gn | NOR of f and x | x falls, f low | f rises |

When IN rises, f rises one stage after a1 and turns the last NMOS off at once through gn. The PMOS turns
on only when the edge has passed the chain and gp falls, eleven stages later. When IN falls, f falls and
gp rises at once, so the PMOS is off before the ramp of r even starts, and gn rises when r reaches x's
threshold. The last stage never conducts through, and the rise never sees the load on r, so the trim
does not move it. Each device of the last stage is on for nearly half a period and takes OUT to the
rail.

The trim is switched capacitance on r. Bit k is 2^k units, each a 3-fin NMOS switch from r to a 12-fin
PMOS capacitor whose channel is at VDD. The switch's gate is driven to the inverse of Tk by an inverter
of 2^k fins, so a bit is in when Tk is low. An open unit loads r with its switch's drain alone, so the
fixed part of the ramp stays short. PMOS capacitors with their gate on r and their plate driven low, as
in the ramp buffer, keep about half their capacitance when off. Each bit's node between switch and
capacitor carries 2^k units of wire, so the bits stay binary. RR (1.065 kohm) sets the step at about 0.9
ps a code. NRP is 192 fins, so that its channel adds little to RR at any corner.

The step is R times a capacitance that is mostly gate oxide, and the kit's slow and fast cards carry
thicker and thinner oxide where the sign-off corners put R at 1.2 and 0.8, so the step moves little with
the corner. The wire of the units goes with R, and the step is about 1.14 times larger at ss than at ff.
The chain's length sets the untrimmed duty. Its delay follows the transistors and the ramp's part
follows R and the oxide, so the untrimmed duty falls from ff to ss by about 3.5 %.

| device | fins | reason |
|---|---|---|
| N1N / N1P | 32 / 20 | N1N switches on the rising edge and sets most of its offset |
| N2P / N2N | 16 / 6 | a2, first stage of the rising path |
| N3P / N3N | 16 / 16 | f, the gate drivers' fast input |
| N5P / N5N | 32 / 32 | e, the ramp's switches |
| NDkP / NDkN | 6 / 12 or 16 / 6 | chain, wide on the device that acts on the rising edge |
| NGPP, NGPF / NGPN, NGPS | 14, 14 / 28, 28 in series | gp, NAND of d12 and f |
| NRP / NRN | 192 / 32 | ramp start and reset of r |
| RR | 1.065 kohm | about 0.9 ps a code |
| NXN / NXP | 8 / 2 | x, a light load on r |
| NGNP, NGNX / NGNF, NGNY | 32, 32 in series / 14, 4 | gn, NOR of f and x |
| NSk / NCk | 3 x 2^k / 12 x 2^k | trim switch and capacitor of bit k |
| NKkP / NKkN | 2^k / 2^k | switch drivers, the inverse of Tk |
| N4P / N4N | 40 / 36 | last stage into the spine |

P3, P5 and P7 of the DCO carry a dummy of this input stage and its three inverters, and P1 the part that
the divider's input stage lacks (Azorq DCO, Banks).

## Mismatch

The quadrature row reads the rising edges of the four buffers against each other, so the rising delay's
spread is what counts. One sigma of threshold offset on each device in turn (15 mV over the root of its
fin count, as the mismatch seeds draw it) moves the rising delay by the amounts below, each read against
a nominal copy of the buffer on the same replayed ss ring at T = 16.

| device | fins | rising delay per mV (ps) | one sigma (ps) |
|---|---|---|---|
| N1N | 32 | -0.081 | 0.216 |
| N4P | 40 | -0.035 | 0.083 |
| N2P | 16 | -0.021 | 0.080 |
| chain, NDkN and NDkP | 12 or 16 on the acting side | -0.010 to -0.013 | 0.039 to 0.055 each, 0.161 together |
| N1P | 20 | +0.015 | 0.050 |
| gp driver (NGPN, NGPS, NGPP, NGPF) | 28, 28, 14, 14 | | 0.042 together |
| N2N | 6 | | 0.017 |
| f and e inverters, ramp, x, gn driver, trim, N4N | | | under 0.01 each |
| buffer, in quadrature | | | 0.30 |

The runs are scratch decks (build/try/obufmm-1, sE.sp), not a bench, each device with +10 mV of
delvtrand on its own copy of the buffer.

The input NMOS acts on the ring node itself, whose slope at ss is about 13 mV/ps, so its share is its
threshold sigma over that slope whatever the rest of the buffer does, and only its width lowers it.
Every later stage sees a far steeper edge and adds a few hundredths of a picosecond. The ramp
buffer of commit 9b423e3 gave 1.07 ps in the same check (0.82 ps from its 2-fin input NMOS, 0.45 and
0.28 ps from y on its slow ramp), and the four-inverter buffer before it 0.93 ps. Devices that act only
on the falling edge spread the untrimmed duty, which the trim takes up.

## Figures

Schematic, bench outputs: `signoff sim -j 1 signoff/azorq.toml outputs --corner C --out DIR`. The bench
runs the transistor DCO, with the divider's input stage (dco_reader) on P1 and the DCO's dummy of this
buffer's input stage (dco_dummy) on P0, P2, P4 and P6, from (R, C, F) = (2, 16,
64) towards 4.0 GHz until a code runs within 3 % of it. Each next code comes from the line of period
against load through the tries in that range, or from the ring's own load of about 34 coarse steps and a
ratio of 1.37 between ranges. One settled period of P0, P2, P4 and P6 is kept and replayed through 10
ohm into the four buffers, each into 1 fF of wire and 20 fF of spine. All four buffers first sit at T =
16 (the untrimmed duty of each phase), then each steps through one quarter of the codes, three ring
cycles a code, and the four pieces are joined at their shared end codes so that every step between
adjacent codes is one buffer's own. Duty is read at half swing over whole cycles, and the rising delay
from the buffer's own ring node. The buffer decks run under gear with abstol 1e-9 and chgtol 1e-15 at a
largest step of 1 ps, because at 2 ps the interpolated crossings of the 7 ps edges at ff scatter each
code's duty by about 0.03 %. Before commit 2cc4bc2 the bench's ring carried 2/2-fin stages on the
nodes that the buffers read, and the table below was made so. With dco_dummy there (commit 2cc4bc2,
`signoff sim -j 3 signoff/azorq.toml outputs --corner tt,ss,ff --out build/try/ld-out-1`) every row is
met again at tt, ss and ff: duty at T = 16 50.35-50.40, 48.05-48.09 and 51.60-51.63 %, trim +5.64 /
-5.47, +5.96 / -5.79 and +5.22 / -5.10 %, worst step 0.369, 0.391 and 0.346 %, rising shift 0.004,
0.002 and 0.011 ps, dcd_wrong 0.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| ring code and frequency | R2 C13 F26, 4.008 GHz | R3 C7 F24, 3.983 GHz | R1 C22 F80, 4.025 GHz | |
| obuf_duty_t16_min_pct / obuf_duty_t16_max_pct | 50.39 / 50.43 | 48.15 / 48.19 | 51.59 / 51.64 | 47-53 |
| obuf_duty_t0_pct / obuf_duty_t31_pct (CK0's scale) | 56.08 / 44.96 | 54.15 / 42.40 | 56.86 / 46.53 | |
| obuf_trim_up_pct (T = 0 over T = 16) | 5.65 | 5.96 | 5.23 | at least 5 |
| obuf_trim_down_pct (T = 16 over T = 31) | 5.47 | 5.79 | 5.10 | at least 5 |
| steps between adjacent codes (%) | 0.34-0.37 | 0.36-0.39 | 0.31-0.35 | |
| obuf_lsb_pct (worst step) | 0.369 | 0.391 | 0.355 | at most 0.4 |
| obuf_rise_shift_ps (over all codes) | 0.006 | 0.002 | 0.055 | at most 0.5 |
| obuf_delay_ps (ring node to OUT, rising, T = 16) | 55.0 | 75.5 | 41.1 | |
| obuf_power_mw (one buffer, 4 GHz, 21 fF) | 0.265 | 0.239 | 0.307 | at most 0.7 at tt |
| dcd_wrong / dcd_ripple_mv | 0 / 0.157 | 0 / 0.071 | 0 / 0.400 | 0 / at most 0.5 |

The runs are build/try/obufmm-11-tt, build/try/obufmm-8-ss and obufmm-8-ff, each the whole outputs bench
on this buffer, the DCO with its new dummies and the detector of commit 11ac5eb, which took 2.79, 2.02
and 2.34 processor minutes. Every row of the bench is met at the three corners. Four buffers take 1.06
mW at tt, above the 0.6 mW that Azorq architecture, Budgets, gives them. The untrimmed duty falls from
ff to ss by 3.5 %, because the chain follows the transistors while part of the ramp follows R and the
oxide. The step is smallest at ff, where the span down is 5.10 %, and largest at ss, where the worst
step is 0.391 %, so the step has about 2 % of margin either way.

Schematic, bench quad: `signoff sim -j 1 signoff/azorq.toml quad --corner ss --out
build/try/obufmm-10-quad-ss`. It runs the transistor DCO with the four buffers at T = 16 and the
detector on the spines at the code nearest 4.0 GHz (R3 C6 F92, 4.0001 GHz), then eight mismatch seeds
over every device of the DCO, the P1 reader, the buffers and the detector. The worst interval error is
1.14 ps (seed 7), against 3.5 to 4.0 ps on the ramp buffer. The ring's own part is 0.36 ps, the nominal
run 0.10 ps, and the seeds' buffer delays lie within 0.93 ps of each other at most (seed 7, 74.80 to
75.73 ps). After the seeds' own trim codes the worst error is 1.14 ps, and at fine codes 32 and 96 it is
1.15 and 1.13 ps. The run took 11.07 processor minutes. The same bench at tt (build/try/obufmm-12-quad-tt, 11.79
processor minutes) gives 0.998 ps (seed 7), the ring's part 0.48 ps. At ff (build/try/obufmm-13-quad-ff)
the bench stopped at seed 1, whose ring did not settle within its retries (the last two periods' intervals
differed by up to 0.08 ps against 0.05 ps), so there is no ff figure yet.

## Crossings

The crossings have not been run on this buffer. On the ramp buffer of commit 9b423e3 the passives
crossings, which pair R with the gate oxide the other way from the corners, moved the step to 0.27 %
(ss, R at 0.8) and 0.55 % (ff, R at 1.2), and this buffer's step follows R the same way.
