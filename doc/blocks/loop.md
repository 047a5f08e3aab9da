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

Every deck runs with the same options at every corner: abstol = 1 nA and chgtol = 1e-15, gear for the
transistor DCO and the whole top, trap for the model deck.

1. Settling run: the fitted DCO and divider with the transistor refrx and bbpd and the logic in
   d_cosim, the DCO late by 15 ps at the bbpd's pins (trap, largest step 1 ps). It lasts twice the
   time to the lock flag of the same start on the behavioural frontend and three of its limit-cycle
   periods, at most 1.6 us, since the loop on the transistor bbpd can ring down more slowly. This run
   is placed and read at the latch's own CK and D pins, through adc bridges on them, since DIVR
   reaches the latch through its bridge and two inverters and the logic's REFCK comes two inverters
   after CK (about 33 ps between the two pairs at tt). locked = 1 when the lock flag rose and stayed up
   to the end with no cycle slip after it. pe_pp_ps is the peak-to-peak phase error from the lock flag
   to the end, which must hold two limit-cycle periods (three upward crossings of the mean), or the
   bench fails. limit_cycle_ns is printed beside it. Without a lock flag, locked = 0 and pe_pp_ps is
   taken over the last 64 cycles.
2. Ten reference cycles on the whole transistor top (gear, largest step 1.7 ps, xtrtol 7) from run 1's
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

   The proportional step on the whole top is solved by least squares from the same cycles, with each
   cycle's frequency, F and UP and the fine gain of the held-code deck, and printed as
   deck_prop_step_mhz. It is a reading only. The model keeps the step of the held-code deck, where UP
   and UPB come from the transistor refrx and bbpd, so run 3 is not fitted to the cycles that it is
   compared with.
3. The same ten cycles on the model, placed by its own first pass in the same way. The DCO frequency
   of every reference cycle, from 0.3 ns after the reference edge to the next, is taken from P0's
   rising edges on the deck and from the model DCO's own frequency output on the model. agree_err_pct
   is the larger of the error in the jump at the step (the
   first cycle against the first pass's frequency at the unstepped code) and the largest difference of
   the later cycles referenced to the first, over the deck's largest excursion. A static offset
   between model and deck cancels in both, while a missing or doubled proportional or integral path
   moves them by about half. The proportional step, the integral path, the fine gain and the timing
   of both paths are all measured apart from the ten cycles, so the agreement tests each of them.

The bench prints each figure under the run that made it, and its own minutes. It writes
settle_pe_ps.txt, settle_lock_ns.txt and deck_cycles.txt in its run folder, from which
`make loop-plot RUN=DIR` draws doc/img/lock_loop_tt.png.

## Whole loop (`make loop-full CORNER=X`)

The whole top on transistors with the logic in co-simulation, from the logic's own code on the fitted
model (found as in the loop bench) with the DCO late by 15 ps, for 320 reference cycles: the lock flag
after a preset start needs 120-200. It prints lock_flag_us, locked, pe_pp_ps from the lock flag on and
limit_cycle_ns, and writes full_pe_ps.txt. It runs under model/loop_full.toml, outside CI. The run
pauses every 20 ns of simulated time to write REFCK, DIVR and the lock flag so far to
deck/full_part.dat, so that a run stopped before its end still shows how far it got.

## Figures

From `signoff sim signoff/azorq.toml loop --corner X --out DIR` (schematic for run 2, model for runs 1
and 3), on the logic of commit af5f4dc, with every deck at abstol = 1 nA and 60 ps REFIN edges. The
run folders are build/try/pll3-10 (tt), build/try/pll3-11 (ss) and build/try/pll3-9 (ff). The minutes
are those of one core on a machine shared with other runs.

| fitted at the corner | tt | ss | ff |
|---|---|---|---|
| code nearest 4 GHz (R, C) | 2, 17 | 3, 9 | 0, 12 |
| local K_F (MHz/LSB) | 0.733 | 0.927 | 0.756 |
| Df_P through the bbpd (MHz) | 0.478 | 0.619 | 0.564 |
| P1 to DIVR (ps) | 49.1 | 70.4 | 35.4 |
| REFCK to UP (ps) | 31.5 | 45.0 | 23.2 |
| the logic's code on the model (R, C, F) | 2, 17, 47 | 3, 9, 69 | 0, 11, 111 |
| lock flag of the same start on the behavioural frontend (us) | 0.800 | 0.800 | 0.640 |

Run 1 (settling run, 1.6 us at tt and ss):

| figure | tt | ss |
|---|---|---|
| start at the bbpd's pins (ps) | 15.0 | 15.0 |
| lock flag from the first sampling edge (us) | 0.640 | never rose |
| locked | 1 | 0 |
| pe_pp_ps | 1 | 4.0 |
| limit_cycle_ns | 12.8 | none |

At tt the phase error rang down from 15 ps through -11, +7.4, -5 and +2.4 ps to a limit cycle within
1 ps, and held it for 74 limit-cycle periods after the lock flag with no slip. The phase error is read
from adc bridges on the latch's pins at a 1 ps largest step, so it carries up to 1 ps of error of its
own, and the 1 ps at tt is at that resolution. At ss the phase error settled to within -1 to +3 ps
(pe_pp_ps is then taken over the last 64 cycles), but with a limit cycle of about 64 ns (16 reference
cycles), whose runs of one sign can exceed the 8 that the logic's lock detector allows in a window,
and the lock flag never rose in 1.6 us. lock_typical is met at tt, lock_corners is unmet at ss and ff, and
phase_error has no figure at ff.

At ff the settling run stopped with "Timestep too small" at 275.25 ns, on a REFIN ramp, after 67
cycles (Azorq design failures, Decks with the refrx still stop at ff with 60 ps REFIN edges), and
run 2 stopped on the first aligned REFIN ramp, so the loop bench gives no figure at ff.

Runs 2 and 3:

| figure | tt | ss |
|---|---|---|
| deck_offset_pct (run 1's code on the whole top, first pass) | +0.013 | +0.040 |
| deck_start_pe_ps | -8.97 | -10.60 |
| count_ok | 1 | 1 |
| integral_sign_ok | 1 | 1 |
| power_mw | 2.78 | 2.39 |
| deck_prop_step_mhz (held-code deck through the bbpd) | 0.349 (0.478) | 0.333 (0.619) |
| jump at the step, deck and model (MHz) | -6.76, -6.44 | -8.20, -8.11 |
| agree_err_pct | 53.3 | 57.9 |

At both corners F read the first code twice, the next code up twice and then the first code to the
end, with UP low for two cycles and high after. Starting states of the integral reproduce that
sequence with the integral moving against the decisions, and none with it moving along them.

The jump at the step agrees within 4.7 % (tt) and 1.1 % (ss), so the fine gain and the code path are
right. The later cycles do not: after UP turns high the deck's frequency rises by 0.29 MHz (tt) and
0.25 MHz (ss) over its first cycle, and the model's by 0.48 and 0.62 MHz. The whole top's proportional
step is 0.35 and 0.33 MHz, against 0.48 and 0.62 MHz when the same DCO holds its code with UP and UPB
from the same refrx and bbpd, so the step that the loop sees is 27 % (tt) and 46 % (ss) smaller than
the static one. The held-code deck measures each UP level after at least a period of settling, while
in the loop UP changes about 30-45 ps after the reference edge and the frequency is averaged from
0.3 ns on. model_agreement is unmet at tt and ss. The cause is not found. With the step taken from
the ten cycles themselves the figure was 14.3 % at tt, which only shows that the rest of the model
holds once its proportional step is right.

The bench took 52.0 minutes at tt (fit 7.6, settling run 28.5, run 2 15.4, run 3 under 0.1) and 50.9
at ss, against 12. The settling run at a 1 ps largest step for 1.6 us is most of it.

![settling run and ten cycles at tt](../img/lock_loop_tt.png)

doc/img/lock_loop_tt.png is drawn by `make loop-plot RUN=build/try/pll3-10/spec/loop/tt`.

`make loop-full CORNER=tt` ran on one core (build/loop-full/tt.log, run folder build/loop-full/tt).
Its fit and cold start took 8.6 minutes, and the whole loop on transistors then ran at about 20 s of
machine time a simulated ns (gear, 1.7 ps). It was stopped after 40 ns of the 1.28 us, nine aligned
reference cycles, read from deck/full_part.dat: the phase error at REFCK fell from 14.9 to 12.3 ps and
the lock flag had not risen. At that speed one corner takes about 7 hours. ss and ff were not started,
so the whole loop on transistors has no figure.
