# Loop top and closed-loop bench

## Loop top (analog/azorq.sp)

`.subckt azorq` wires the six blocks as the Azorq architecture's block diagram draws them: refrx behind
REFIN, bbpd sampling DIVR/DIVRB on REFCK, the DCO with its proportional cell on the bbpd's UP/UPB (no
logic in that path), the divider on P1, four obufs on P0/P2/P4/P6 into CK0..CK270, and the dcd on the
spine. Loads: 1 fF on every net between blocks and 20 fF of spine on each phase output, all written
{C*cscale*wire}. Every digital input that the logic drives (EN, R, C, F, M, CNT, RST, SEL, CHOP, DCLK)
enters through azorq_lbuf, two inverters of ours (1 fin, then 2 fins: the second drives up to eight bank
gates and 1 fF of wire). The duty trims go to the obufs directly: nothing in the logic drives them yet,
and the loop bench ties them to code 16; they take azorq_lbuf when the duty SAR drives them. The top is
included by decks (it holds blocks of ours), so it is not a signoff cell.

## Closed-loop bench (benches/loop.py, bench `loop`)

The whole top on transistors with the logic (rtl/) in ngspice's d_cosim through Verilator. The logic's
inputs come through adc_bridges (threshold VDD/2, 1 ps), its outputs through dac_bridges (20 ps edges)
into the top's buffers; d_cosim's delay is 10 ps. REFIN is a PWL source with 30 ps edges through 50 ohm.
The logic starts in its preset mode: four early reference pulses (0.2-1.4 ns) release its reset and load
the preset code, after which it tracks with the integral path (Ki 1/8 LSB a cycle).

1. Preset: the code nearest M x 250 MHz = 4.0 GHz at the corner is found as the estimator would find it,
   on the whole deck with the reference quiet: in a range (starting at R = 1, moving one range faster or
   slower when the target lies beyond C = 1 or C = 30), the periods at C = 31 and C = 16 give the line,
   the line gives (C, F), and one or two probes there correct F by secant steps. preset_est_err_pct is
   the line's own error before the secant steps.
2. Pass 1: the deck with the reference quiet for 12.5 ns: the DCO's frequency after 5 ns (its bank
   plates settle for a few ns after the code changes), one more secant step on F if it moved by more
   than half a step, the time of the first DIVR rising edge after 8 ns, and the receiver's delay.
3. Pass 2: the same deck with the reference's falling edges placed so that the first REFCK rising edge
   comes 10 ps before that DIVR edge (DCO late by 10 ps), then 44 reference cycles. Until the first
   sampling edge both passes are the same circuit with the same stimulus, so the starting error is set,
   not guessed (start_pe_ps prints it as measured).
4. Figures, over the last 16 reference cycles: locked = 1 when every cycle's |DIVR - REFCK| <= 10 ps and
   no cycle slipped; pe_pp_ps, the peak-to-peak of that error; power_mw, the mean power from VDD (all
   analog blocks and the logic-input buffers; the logic itself is not in ngspice).

Numerics: any XSPICE device makes ngspice drop trtol to 1 for the whole circuit, so the deck sets
xtrtol = 7 and caps the step at 2 ps (1.5 ps at ff, with rshunt = 1 Tohm; see Azorq design failures,
Loop top). The deck starts from zero (uic).

## Figures (schematic)

From `signoff sim signoff/azorq.toml loop --corner X` on the committed blocks (the same bench that CI
runs); the preset is what the bench found at that corner.

| figure | tt | ss | ff |
|---|---|---|---|
| preset (R, C, F) | 1, 2, 98 | 3, 7, 48 | 1, 23, 66 before its secant steps |
| preset_est_err_pct (the line's estimate, before the secant steps) | -0.071 | -0.307 | +0.003 |
| pass1_freq_err_pct (after the secant steps, DCO settled) | -0.018 | -0.007 | -0.006 |
| refrx_delay_ps | 22.4 | 28.2 | |
| start_pe_ps (DIVR - REFCK at the first sampling edge) | 9.92 | 9.99 | |
| locked (last 16 cycles within +-10 ps, no slip) | 1 | 1 | run stops |
| pe_pp_ps (last 16 cycles) | 8.08 | 9.12 | |
| pe_mean_ps | -3.53 | +0.55 | |
| power_mw (whole analog top) | 0.65 | 0.93 | |

At ff the closed-loop pass stops with "Timestep too small" at the first reference edge (9.9 ns), so
there is no ff figure (signoff/pending). The phase error at tt peaks at 16.6 ps eight cycles after the
start (the integral path needs a few cycles to turn the frequency) and comes within +-6 ps after 25
cycles; the run is a slow limit cycle of about +-5 ps: the proportional step (0.69 MHz, 0.7 ps a cycle)
against the integral path's 1/8 LSB a cycle.

Lock transient at tt: doc/img/lock_loop_tt.png, made by tools/azq/plot_loop.py from the loop bench's
phase_error_ps.txt of that run.

## Not run or not met
- ff: the closed-loop pass stops with "Timestep too small" (signoff/pending, lock_corners).
- The logic's own lock flag needs 120-200 cycles after a preset start (logic bench); the 44-cycle run
  judges lock by its phase error and slips, not by that flag.
- No run crosses a coarse step (second review of the plan, case 4), and none starts early (DCO fast).
