# obuf: phase output buffer

`.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT` (analog/obuf.sp) carries one ring phase to the 20 fF spine
through four inverters. The first is the standard input stage (2/2 fins), the load that every ring node
sees. The trim code T = T4..T0 sets only the last stage's pull-down strength, so it moves the falling
edge and leaves the rising (sampling) edge in place. The four buffers take P0, P2, P4 and P6 and drive
CK0, CK90, CK180 and CK270.

## Design

| device | fins, length | reason |
|---|---|---|
| N1P / N1N | 2 / 2, 20 nm | standard input stage, as the divider's and the ring's dummies |
| N2P / N2N | 4 / 4 | taper of about 4 |
| N3P / N3N | 16 / 16 | a sharp edge on the last stage's gates, so strong codes still move the fall |
| N4P | 14 | rising edge into 20 fF; duty near 50 % at T = 16 |
| NF | 5 | fixed pull-down, the weakest fall (T = 0); 4 fins did not swing at ss |
| NI0..NI4 | 1, 2, 4, 8, 16 | trim leg input devices |
| NT0..NT4 | 1, 2, 4, 8, 16, 100 nm | trim leg switches: one unit is about a tenth of a fin |

Each trim leg puts its switch below the input device, so an off leg shows OUT only a drain. With the
switch on the OUT side the rising edge moved 8 ps over the codes.

## Figures

Schematic, bench outputs: `signoff sim signoff/azorq.toml outputs --corner C`. The bench first probes
the transistor DCO at both ends of every range and takes the code nearest 4.0 GHz from the line of period
against load, then runs the DCO at that code with its four buffers into 1 fF of wire and 20 fF of spine
each and the divider's input stage on P1. All four buffers first sit at T = 16 (the untrimmed duty of
each phase), then each steps through one quarter of the codes, three ring cycles a code, and the four
pieces are joined at their shared end codes so that every step between adjacent codes is one buffer's
own. Duty is read at half swing over whole cycles, and the rising delay from the buffer's own ring node.
Every deck of the bench runs with abstol 1e-9 and chgtol 1e-15 under gear at a largest step of 2 ps, at
every corner.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| ring code and frequency | R2 C17 F28, 4.012 GHz | R3 C9 F45, 4.021 GHz | R0 C11 F105, 4.004 GHz | |
| obuf_duty_t16_min_pct / obuf_duty_t16_max_pct | 48.96 / 48.96 | 48.25 / 48.27 | 49.33 / 49.37 | 47-53 |
| obuf_duty_t0_pct / obuf_duty_t31_pct (CK0's scale) | 57.72 / 46.92 | 65.49 / 44.52 | 54.43 / 48.20 | |
| obuf_trim_up_pct (T = 0 over T = 16) | 8.75 | 17.24 | 5.06 | at least 5 |
| obuf_trim_down_pct (T = 16 over T = 31) | 2.06 | 3.73 | 1.18 | at least 5 |
| obuf_lsb_pct (worst step, at T = 0..1) | 1.13 | 2.35 | 0.67 | at most 0.4 |
| obuf_lsb16_pct (worst step next to T = 16) | 0.41 | 0.71 | 0.17 | |
| obuf_rise_shift_ps (over all codes) | 0.80 | 9.18 | 0.44 | at most 0.5 |
| obuf_delay_ps (ring node to OUT, rising, T = 16) | 40.0 | 59.3 | 27.5 | |
| obuf_power_mw (one buffer, 4 GHz, 21 fF) | 0.058 | 0.059 | 0.058 | at most 0.7 at tt |
| minutes (the whole bench, one core of a loaded machine) | 5.65 | 4.69 | 6.14 | |

The runs are build/try/blocks2-15 (tt), blocks2-11 (ss) and blocks2-13 (ff). At tt the rising delay is
39.3 ps at T = 0 and 40.0 ps from T = 7 to 19, and at ss 50.4 ps at T = 0 against 59.3 ps at mid code,
so almost all of the shift lies in the weakest codes. Against the bench's earlier options (default
abstol, trap in the detector's deck, whole CI on a clean clone of commit 7fe8dd1) the tt figures moved
by at most 0.02 % of duty, 0.02 ps of rising shift and 0.06 ps of delay. The bench takes longer than
the plan's 3 minutes, because the probe alone (about 12 ns of the ring at a 2 ps step) takes 1.5 to
2.2 minutes.

## Unmet

The falling delay goes as 1/(N0 + T u), so binary legs give steps about 2.5 times larger at the weak
end than around T = 16, most of the span lies above mid code, and the span follows the corner. A 10 %
span with every step at most 0.4 % needs the total strength to vary by no more than about 12 % over
the codes, which means a falling delay near 200 ps at T = 0, and that does not fit a 250 ps period.
The weakest codes also leave OUT short of the rail when the next rise begins, which moves the rising
edge. A trim on a second, slower pull-down branch, or segment weights chosen from measured strength, has
not been tried.
