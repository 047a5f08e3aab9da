# obuf: phase output buffer

`.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT` (analog/obuf.sp) carries one ring phase to the 20 fF spine
through four inverters. The first is the standard input stage (2/2 fins), the load that every ring node
sees. The trim code T = T4..T0 sets only the last stage's pull-down strength, so it moves the falling
edge and leaves the rising (sampling) edge in place. The four buffers take P0, P2, P4 and P6 and drive
CK0, CK90, CK180 and CK270.

## Design

Every device is drawn at 20 nm. The last stage's pull-down is the fixed device NF and five trim legs.
Each leg is a stack of two devices of the leg's width, the input device NIk (gate a3) over the switch
NTk (gate Tk), so an off leg shows OUT only a drain. The leg widths are binary, 1 to 16 fins.

Longer stacks make the legs weaker at ff than at ss. With five or six devices in each leg, T = 0 added
only 4.08 and 3.87 % of duty over T = 16 at ff (build/try/outputs-11 and outputs-9), under the 5 % row,
and the six-device legs took 4.79 % below mid code at ss (build/try/outputs-8). A figure of 4.79 % at ff
for three-device legs was recorded earlier, but no log of that run is kept. The two-device legs are
stronger at ss, where they put the untrimmed duty at 44.9 % with the 14-fin rising device
(build/try/outputs-12), so N4P was
raised to 20 fins, which centres the untrimmed duty between 49.1 and 49.9 % at tt, ss and ff.

| device | fins | reason |
|---|---|---|
| N1P / N1N | 2 / 2 | standard input stage, as the divider's and the ring's dummies |
| N2P / N2N | 4 / 4 | taper of about 4 |
| N3P / N3N | 16 / 16 | a sharp edge on the last stage's gates, so strong codes still move the fall |
| N4P | 20 | rising edge into 20 fF; centres the duty at T = 16 |
| NF | 5 | fixed pull-down, the weakest fall (T = 0); 4 fins did not swing at ss |
| NI0..NI4 over NT0..NT4 | 1, 2, 4, 8, 16 each | trim legs, two-device stacks |

## Figures

Schematic, bench outputs: `signoff sim -j 1 signoff/azorq.toml outputs --corner C --out DIR`. The bench
runs the transistor DCO, with a standard input stage on P0, P1, P2, P4 and P6, from (R, C, F) =
(2, 16, 64) towards 4.0 GHz until a code runs within 3 % of it. Each next code comes from the line of
period against load through the tries in that range, or from the ring's own load of about 34 coarse
steps and a ratio of 1.37 between ranges. One settled period of P0, P2, P4 and P6 is kept and replayed
through 10 ohm into the four buffers, each into 1 fF of wire and 20 fF of spine. All four buffers first
sit at T = 16 (the untrimmed duty of each phase), then each steps through one quarter of the codes,
three ring cycles a code, and the four pieces are joined at their shared end codes so that every step
between adjacent codes is one buffer's own. Duty is read at half swing over whole cycles, and the
rising delay from the buffer's own ring node. Every deck runs under gear with abstol 1e-9 and chgtol
1e-15 at a largest step of 2 ps.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| ring code and frequency | R2 C13 F79, 4.009 GHz | R3 C7 F68, 3.980 GHz | R1 C23 F40, 4.025 GHz | |
| obuf_duty_t16_min_pct / obuf_duty_t16_max_pct | 49.58 / 49.63 | 49.07 / 49.11 | 49.88 / 49.93 | 47-53 |
| obuf_duty_t0_pct / obuf_duty_t31_pct (CK0's scale) | 59.67 / 47.96 | 69.23 / 46.22 | 55.47 / 48.97 | |
| obuf_trim_up_pct (T = 0 over T = 16) | 10.02 | 20.12 | 5.54 | at least 5 |
| obuf_trim_down_pct (T = 16 over T = 31) | 1.69 | 2.89 | 0.96 | at least 5 |
| obuf_lsb_pct (worst step, at T = 0..1) | 1.71 | 3.62 | 0.88 | at most 0.4 |
| obuf_rise_shift_ps (over all codes) | 0.98 | 8.58 | 0.19 | at most 0.5 |
| obuf_delay_ps (ring node to OUT, rising, T = 16) | 39.5 | 57.1 | 28.1 | |
| obuf_power_mw (one buffer, 4 GHz, 21 fF) | 0.065 | 0.065 | 0.065 | at most 0.7 at tt |

The runs are build/try/outputs-final-tt, outputs-final-ss and outputs-final-ff, each the whole outputs
bench on commit 0619502, which took 2.03, 2.38 and 1.95 processor minutes with two runs at a time.
The whole CI run on a clean clone of commit 29b8d21 repeated every line of their logs on the same
netlists, in 1.06, 1.24 and 1.14 CPU minutes.
The crossings were run once on the same bench before that commit, with the DCO as it was then in the
tree: at ss and -40 C (build/try/outputs-26) the untrimmed duty was 49.88-49.94 % and T = 0 added
17.18 %, and at ff, 125 C and 0.665 V (build/try/outputs-27) 49.44-49.49 % and 6.87 %, with every
detector decision right at both. Almost all of the rising shift lies in the
weakest codes: at ss the rising delay is 48.5 ps at T = 0, 55.7 ps at T = 6 and within 0.2 ps of
57.0 ps from T = 11 to 31.

## Unmet

The falling delay goes as 1/(N0 + T u), so binary legs give steps several times larger at the weak end
than around T = 16, most of the span lies above mid code, and the span follows the corner (about four
times as wide at ss as at ff). A 10 % span with every step at most 0.4 % needs the total strength to
vary by no more than about 12 % over the codes, which means a falling delay near 200 ps at T = 0, and
that does not fit a 250 ps period. Weaker legs give more span below mid code (4.79 % at ss with
six-device legs against 2.89 % here) but leave T = 0 under 5 % above mid code at ff, so the row met
there decides the legs. The weakest codes also leave OUT short of the rail when the next rise begins,
which moves the rising edge. A trim on a second, slower pull-down branch, or segment weights chosen from
measured strength, has not been tried.
