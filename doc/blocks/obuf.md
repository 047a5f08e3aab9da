# obuf: phase output buffer with duty trim

`analog/obuf.sp`, `.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT`, 18 transistors. Four inverters, non-
inverting: the standard input stage (2/2 fins), 4/4, 16/16, and a last stage of a 14-fin pull-up against a
fixed 5-fin pull-down and five binary trim legs (T4..T0). Each leg is a short input device (1, 2, 4, 8, 16
fins, l = 20 nm) over a long-channel switch (same fins, l = 100 nm) gated by its T bit. T moves only the
falling edge; the rising (sampling) edge stays (DR-9).

## Sizes and why
- 16/16 third stage: a sharp edge on the last stage's gates (about 3 fF with the legs), so that strong
  codes still move the falling edge.
- 100 nm switches: a leg unit is a small fraction of a fin, so 31 units add about 0.8 of the fixed leg.
- Switch below the input device: an off leg shows OUT only a drain; with the switch on the OUT side the
  rising edge moved 8 ps over the codes.
- 14-fin pull-up: duty near 50 % at T = 16 at tt.

## Figures (schematic, bench outputs)
Command: `signoff sim signoff/azorq.toml outputs --corner C`. Input: 4 GHz pulse, 25 ps edges, through
50 ohm and two of our 2/2 inverters; 20 fF load; T steps 0..31, 8 cycles each, duty over the last 5.

| figure | ss | tt | ff | bar |
|---|---|---|---|---|
| obuf_duty_t0_pct | 64.41 | 57.80 | 54.83 | |
| obuf_duty_tt16_pct | 48.21 | 49.47 | 50.00 | near 50 |
| obuf_duty_t31_pct | 44.82 | 47.54 | 48.92 | |
| obuf_duty_span_pct (T = 31 minus T = 0) | -19.60 | -10.26 | -5.91 | +-5 % range |
| obuf_lsb_pct (worst step, at T = 0..1) | 2.17 | 1.05 | 0.61 | 0.4 |
| obuf_lsb16_pct (worst step next to T = 16) | 0.76 | 0.40 | 0.19 | 0.4 |
| obuf_rise_shift_ps (rising edge over all codes) | 7.7 | 0.61 | 0.30 | |
| obuf_delay_ps (IN rise to OUT rise at T = 16) | 55.1 | 35.6 | 23.8 | |
| obuf_power_mw (4 GHz, 20 fF) | 0.056 | 0.056 | 0.056 | 0.7 |

## Unmet and why
The falling delay goes as 1/(N0 + T u). With binary legs the worst step over the mean step is
S(31)/S(0); a 10 % span with every step <= 0.4 % needs S(31)/S(0) <= 1.24 and a falling delay of about
130 ps at T = 0, which does not swing at 4 GHz. Hence: steps are 2.5x larger at the weak end than around
T = 16, the range below the T = 16 duty is only 1.1-3.4 %, and the span follows the corner (6 % at ff, 20 % at ss; at ss
the weak codes also leave the rising edge 7.7 ps later as the output no longer reaches the rail).
What would mend it, not yet tried: a wider fixed leg with the trim legs on a second, slower pull-down
branch; or segment weights chosen by measured strength (the contract asks for binary).
