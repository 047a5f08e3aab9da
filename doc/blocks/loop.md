# Loop top and closed-loop benches

## Loop top

`.subckt azorq` (analog/azorq.sp) wires the six blocks as the block diagram of the Azorq architecture
draws them: refrx behind REFIN, bbpd sampling DIVR/DIVRB on REFCK, the DCO with its proportional cell
on the bbpd's UP/UPB (no logic in that path), the divider on P1, four obufs on P0/P2/P4/P6 into
CK0..CK270, and the dcd on the spine. Every net between blocks carries 1 fF and each phase output 20 fF
of spine, all written {C*cscale*wire}. Every digital input that the logic drives (EN, R, C, F, M, CNT,
RST, SEL, CHOP, DCLK) enters through azorq_lbuf, two inverters of ours (1 fin, then 2 fins for up to
eight bank gates and 1 fF of wire). The duty trims go to the obufs directly, and the benches tie them
to code 16. The top holds blocks of ours, so decks include it and it is not a signoff cell.

## Two-run substitute (bench `loop`)

The whole transistor loop takes far longer than 30 minutes a corner, so the bench runs the
specification's two runs in its place, and the agreement run beside them. It first fits the model at
the corner (Behavioural model, Fitting at the corner), with the coarse sweep at C = 0, 16 and 31 only,
and runs a cold start of the model at M = 16. The code at which that run holds lock (R and C at the
end, F the rounded mean of its last 64 cycles) is the code that the logic itself chooses on the fitted
model, and every later run starts from it in the logic's preset mode: four reference pulses at
0.2-1.4 ns release the logic's reset and load the code, and REFIN stays quiet until the first aligned
edge.

Each run is placed by a first pass of the same deck with REFIN quiet, which gives the time of the first
DIVR edge after 3 ns and the receiver's delay. Up to the first sampling edge both passes are the same
circuit with the same stimulus, so the starting phase error is set, not guessed, and it is printed as
measured.

1. Settling run: the fitted DCO and divider with the transistor refrx and bbpd and the logic in
   d_cosim, the DCO late by 15 ps at the bbpd's pins, until three limit-cycle periods after the lock
   flag as the same start on the behavioural frontend gives them (trap, largest step 1 ps). locked = 1
   when the lock flag rose and stayed up to the end with no cycle slip after it; pe_pp_ps is the
   peak-to-peak phase error from the lock flag to the end, which must hold two limit-cycle periods
   (three upward crossings of the mean), or the bench fails. limit_cycle_ns is printed beside it.
2. Ten reference cycles on the whole transistor top (gear, largest step 2 ps, xtrtol 7) from run 1's
   code with F stepped up by 8 LSB. The first sampling edge finds the DCO early by 1.5 reference
   cycles' worth of the stepped code's lateness, so that the first UP change falls midway between
   cycles 2 and 3 and the proportional step shows inside the response. count_ok = 1 when every DIVR
   period holds exactly M rising edges of P1 and no cycle slipped. power_mw is the mean power from VDD
   over the ten cycles (every analog block and the logic-input buffers; the logic is not in ngspice).
   deck_offset_pct is the frequency of run 1's code on the whole top in its first pass, against
   M x 250 MHz.

   At Ki 1/8 the integral moves little more than one LSB in ten cycles, so its sign is read from the
   sigma-delta's F sequence. The bench reads F 2 ns and UP 1 ns after every REFCK edge, and replays
   the tracking integral (1/16 LSB units, first-order sigma-delta, code k following decision k-1) from
   every starting integral within one LSB of the first code and every starting residue.
   integral_sign_ok = 1 when some starting state reproduces the read F sequence exactly with the
   integral moving against the decisions and none does with it moving along them.

   The proportional step as the loop sees it (UPB from the bbpd's latch through the top) is solved by
   least squares from the same cycles, with each cycle's frequency, F and UP and the fine gain of the
   held-code deck. It is printed as deck_prop_step_mhz and replaces the held-code step in the model
   for run 3.
3. The same ten cycles on the model, placed by its own first pass in the same way. The DCO frequency
   of every reference cycle, from 0.3 ns after the reference edge to the next, is taken from P0's
   rising edges on the deck and from the model DCO's own frequency output on the model. agree_err_pct is the larger of the error in the jump at the step (the
   first cycle against the first pass's frequency at the unstepped code) and the largest difference of
   the later cycles referenced to the first, over the deck's largest excursion. A static offset
   between model and deck cancels in both, while a missing or doubled proportional or integral path
   moves them by about half. Since run 3 takes its proportional step from run 2, the agreement tests
   the integral path, the fine gain and the timing of both paths, not the size of the proportional
   step.

The bench prints each figure under the run that made it, and its own minutes. It writes
settle_pe_ps.txt, settle_lock_ns.txt and deck_cycles.txt in its run folder, from which
`make loop-plot RUN=DIR` draws doc/img/lock_loop_tt.png.

## Whole loop (`make loop-full CORNER=X`)

The whole top on transistors with the logic in co-simulation, from the logic's own code on the fitted
model (found as in the loop bench) with the DCO late by 15 ps, for 320 reference cycles: the lock flag
after a preset start needs 120-200. It prints lock_flag_us, locked, pe_pp_ps from the lock flag on and
limit_cycle_ns, and writes full_pe_ps.txt. It runs under model/loop_full.toml, outside CI.

## Figures

From `signoff sim signoff/azorq.toml loop --corner tt --out build/try/pll2-2` (schematic for run 2,
model for runs 1 and 3), with the DCO runs at a 1.7 ps largest step. The logic library was rebuilt
for commit af5f4dc during run 2. From a preset start the logic of that commit and of commit c7e99da
both track with Ki 1/8 LSB and no proportional term in F, so the ten cycles are the same circuit
under either. The fit took 7.1 minutes on a loaded machine. The model's cold start at M = 16 locked at
R = 2, C = 17, F = 47 (estimate +0.228 %, lock 1.573 us), and every run below starts there. The same
start on the behavioural frontend raised the lock flag 0.64 us after the first sampling edge, with a
16 ns limit cycle.

Run 1 stopped with "Timestep too small" at 245.2 ns, about 10 ps after a REFCK edge, before the lock
flag (Azorq design failures, The settling run still stops near 250 ns), so locked and pe_pp_ps are not
printed and the phase_error, lock_typical and lock_corners rows are unmet.

Runs 2 and 3 at tt:

| figure | tt |
|---|---|
| deck_offset_pct (run 1's code on the whole top, first pass) | -0.024 |
| deck_start_pe_ps | -11.29 |
| count_ok | 1 |
| integral_sign_ok | 1 |
| power_mw | 2.78 |
| deck_prop_step_mhz (held-code deck 0.445) | 0.333 |
| agree_err_pct | 14.3 |

F read 55, 55, 56, 56 and then 55 to the end, with UP low for two cycles and high after. Two starting
states of the integral reproduce that sequence with the integral moving against the decisions, and
none with it moving along them. The deck's proportional step is 25 % below the held-code deck's, where
UP and UPB come from two full-swing inverters of ours. In run 3 the jump at the step was -6.75 MHz on
the deck and -6.30 MHz on the model (6.6 %), and the later cycles differed by at most 14.3 % of the
deck's largest excursion (0.39 MHz), so model_agreement is met at tt. It was not run at ss or ff.

The bench took 24.2 minutes at tt on one core of a loaded machine (fit 7.1, settling until it stopped
3.3, run 2 13.3, run 3 0.1), against 12.

![settling run and ten cycles at tt](../img/lock_loop_tt.png)

doc/img/lock_loop_tt.png is drawn by `make loop-plot RUN=build/try/pll2-2/spec/loop/tt`.

`make loop-full` at tt (build/loop-full/tt.log) left only its command line and an empty run folder, and
ss and ff did not start, so the whole loop on transistors has no figure.
