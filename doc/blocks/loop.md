# Loop top and closed-loop benches

## Loop top

`.subckt azorq` (analog/azorq.sp) wires the six blocks as the block diagram of the Azorq architecture
draws them: refrx behind REFIN, bbpd sampling DIVR/DIVRB on REFCK, the DCO with its proportional cell
on the bbpd's UP/UPB (no logic in that path), the divider on P1, four obufs on P0/P2/P4/P6 into
CK0..CK270, and the dcd on the spine. Every net between blocks carries 1 fF and each phase output 20 fF
of spine, all written {C*cscale*wire}, and REFIN carries the same 1 fF behind the bench's 50 ohm
source. Every digital input that the logic drives (EN, R, C, F, M, CNT,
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
transistor DCO and the whole top, trap for the model deck. Only the decks that hold the refrx and bbpd
without the DCO take a 1 ps largest step. REFIN carries 1 fF in every deck that drives the refrx.

1. Settling run: the fitted DCO and divider with the transistor refrx and bbpd and the logic in
   d_cosim, the DCO late by 15 ps at the bbpd's pins (trap, largest step 1 ps). It runs in chunks of
   40 ns and ends at the first chunk boundary 160 ns (40 cycles) after the boundary at which the lock
   flag was first seen high, which is two periods of the longest limit cycle that sign runs of 8 let
   through and 8 cycles of margin. Without a lock flag it runs to twice the time to the lock flag of
   the same start on the behavioural frontend and three of its limit-cycle periods, at most 1.6 us.
   This run is placed and read at the latch's own CK and D pins, since DIVR reaches the latch through
   its bridge and two inverters and the logic's REFCK comes two inverters after CK (about 33 ps
   between the two pairs at tt). The pins are read by ngspice measures of their mid-supply rising
   crossings, interpolated between time points, around every expected sampling edge. Note that D
   still carries the model divider's own timing, whose input bridge on P1 places an edge on the time
   point after P1's crossing, up to one 1 ps step late. locked = 1 when the lock flag rose and stayed
   up to the end with no cycle slip after it (slips are counted on every DIVR event). pe_pp_ps is the
   peak-to-peak phase error from the lock flag to the end, which must hold two limit-cycle periods
   (three upward crossings of the mean), or the bench fails. limit_cycle_ns is printed beside it.
   Without a lock flag, locked = 0 and pe_pp_ps is taken over the last 64 cycles.
2. Ten reference cycles on the whole transistor top (gear, largest step 1.7 ps, the default truncation
   tolerance) from run 1's
   code with F stepped up by 8 LSB. Each logic output reaches its pin as from a small standard cell of
   the kit: the bridge's ramp drives the pin through the switching resistance of a BUFx2 output stage
   (6 fins each way), 3/4 VDD over the mean saturation current of its two devices at the corner
   (2127 ohm at tt), into 1 fF of wire. The first sampling edge finds the DCO early by 1.5 reference
   cycles' worth of the stepped code's lateness, so that the first UP change falls midway between
   cycles 2 and 3 and the proportional step shows inside the response. count_ok = 1 when every DIVR
   period holds exactly M rising edges of P1 and no cycle slipped. power_mw is the mean power from VDD
   over the ten cycles (every analog block and the logic-input buffers; the logic is not in ngspice).
   deck_offset_pct is the frequency of run 1's code on the whole top in its first pass, against
   M x 250 MHz.

   ngspice lowers trtol to 1 in any deck with XSPICE devices, and the whole top keeps that default at
   every corner. With xtrtol = 7 in its place the whole top at ff stopped at REFCK edges (5.9 to 34.0 ns
   into pass 2 under every change tried), and without it the same pass ran its 46 ns.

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
model (found as in the loop bench) with the DCO late by 15 ps, for 320 reference cycles, or CYCLES of
them: the lock flag after a preset start needs 160-240. It prints lock_flag_us, locked, pe_pp_ps from the lock flag on and
limit_cycle_ns, and writes full_pe_ps.txt. It runs under model/loop_full.toml, outside CI. The run
pauses every 20 ns of simulated time to write REFCK, DIVR and the lock flag so far to
deck/full_part.dat, so that a run stopped before its end still shows how far it got.

## Figures

From `signoff sim signoff/azorq.toml loop --corner X --out build/try/final-loop-X` (schematic for run 2,
model for runs 1 and 3), run on clean exports of commit 0619502 (ss, ff) and e8769be (tt; it adds only
the noise budget's fix), which hold the final DCO of commit 1861538 and the divider's skew-matched
output stage of commit af773c3. Two runs shared the machine with other runs, and the minutes are the
bench's own processor minutes.

| fitted at the corner | tt | ss | ff |
|---|---|---|---|
| code nearest 4 GHz (R, C) | 2, 14 | 3, 7 | 0, 7 |
| local K_F (MHz/LSB) | 0.699 | 0.872 | 0.746 |
| Df_P (MHz) | 0.407 | 0.481 | 0.448 |
| opened fine plates: excess, time constant | -2.52 %, 0.25 ns | +1.14 %, 0.45 ns | -2.07 %, 0.25 ns |
| P1 to DIVR (ps) | 50.4 | 69.7 | 37.4 |
| REFCK to UP (ps) | 47.7 | 69.1 | 34.7 |
| the logic's code on the model (R, C, F) | 2, 13, 93 | 3, 7, 48 | 0, 6, 99 |
| lock flag of the same start on the behavioural frontend (us) | 0.800 | 0.640 | 0.640 |
| the logic's outputs, driver resistance (ohm) | 2127 | 3077 | 1474 |

| run 1 (settling) | tt | ss | ff |
|---|---|---|---|
| start at the bbpd's pins (ps) | 15.7 | 14.5 | fails its operating point |
| lock flag from the first sampling edge (us) | 0.800 | 0.800 | |
| locked | 1 | 1 | |
| pe_pp_ps | 1.4 | 2.3 | |
| limit_cycle_ns | 14.2 | 23.2 | |

| runs 2 and 3 (ten cycles) | tt | ss | ff |
|---|---|---|---|
| deck_offset_pct | +0.028 | +0.009 | +0.019 |
| deck_start_pe_ps | -7.64 | -11.44 | -8.52 |
| count_ok, integral_sign_ok | 1, 1 | 1, 1 | 1, 1 |
| power_mw | 2.96 | 2.62 | 2.84 |
| proportional step, whole top against the fit (MHz) | 0.428, 0.407 | 0.497, 0.481 | 0.459, 0.448 |
| jump at the step, deck and model (MHz) | -6.215, -6.260 | -7.382, -7.604 | -6.681, -6.693 |
| agree_err_pct (bar 20) | 6.81 | 4.68 | 7.98 |

| minutes (the bench's log; cpu_minutes in processor minutes) | tt | ss | ff |
|---|---|---|---|
| fit | 3.61 | 3.69 | 3.15 |
| cold start and settling run | 15.83 | 15.13 | 0.53 |
| whole top, first pass and ten cycles | 12.92 | 14.09 | 19.16 |
| cpu_minutes (line 24) | 32.35 | 32.91 | 22.83 |

At ff the settling run fails its operating point (Azorq design failures, The settling run at ff fails
its operating point), so the bench exits non-zero and signoff records no figure of it at ff, although
runs 2 and 3 ran to their end and printed theirs. The whole top's ten cycles now run to their end at
ff without xtrtol, where they stopped in the first aligned REFIN ramp before.

On the final DCO the whole top's proportional step agrees with the fit's within 2.5 % at ff and 3.3 %
at ss (5.2 % at tt), and agree_err_pct is 6.81 at tt and 4.68 at ss, so model_agreement is met there;
at ff the response follows the model within 8 %, but the bench's failed run 1 leaves that figure
unrecorded. On the earlier DCO, whose open plates floated,
the whole top's frequency kept rising by about 0.04 MHz a cycle after UP rose (62.9 % at tt on the
netlists of commit 8109fab, build/try/loop-2; 71.8 % at ff on those of commit a3745ac,
build/try/loop-4).

The bench stays over its line of 24 minutes. The settling run needs 200 reference cycles to the lock
flag at tt and ss against the 120 of the plan, plus 40 after it, on a deck whose 61 transistors of the
refrx, bbpd and their loads run at a 1 ps step (about 1.2 s of processor time a simulated ns, against
0.04 s for the same deck with the behavioural frontend, build/try/prof-1). The whole top runs its 51 ns
at 17 (ss) to 23 (ff) s a simulated ns on the final DCO, against the plan's 17.

In the whole CI run of commit ce3100e, whose loop fit also read the codes next to the operating code,
the bench took 24.89, 23.98 and 15.64 CPU minutes at tt, ss and ff on a machine running only that CI;
its settling run at ss then counted a cycle slip after the lock flag and gave locked = 0 (Azorq design
failures, The loop fit with the carry's codes slipped a cycle at ss). With those codes read for the
model bench's carry case alone, the loop bench gave the figures above again at tt and ss
(`signoff sim -j 1 signoff/azorq.toml loop --corner X --out build/try/v-loop-X`, on a clean clone of
the final commit with that change).

![settling run and ten cycles at tt](../img/lock_loop_tt.png)

doc/img/lock_loop_tt.png is drawn by `make loop-plot RUN=build/try/final-loop-tt/spec/loop/tt`.

The whole loop was run at each corner with a cycle count (`make loop-full CORNER=X CYCLES=N`, one
core each, run folders build/loop-full/X), outside CI and beside other runs:

| corner | command, commit | result |
|---|---|---|
| tt | `make loop-full CORNER=tt`, an earlier top | stopped by hand after 40 ns of 1.28 us; phase error from 14.9 to 12.3 ps, no lock flag |
| ss | `make loop-full CORNER=ss CYCLES=75`, commit 502cfcf | ran its 75 cycles in 117 minutes; locked 0, no lock flag |
| ff | `make loop-full CORNER=ff CYCLES=140`, commit 6e3a185 | stopped with "Timestep too small" at 5.884 ns |
| ff | `make loop-full CORNER=ff CYCLES=60`, commit 452362d | stopped with "Timestep too small" at 5.886 ns |

At ss the phase error at REFCK went from 15.0 ps up to +22.3 ps, down to -17.3 ps and back up to
+11.9 ps at the 75th cycle, a ring-down with a period of about 50 cycles. The settling run of the
whole CI run of commit 8e422da at ss, from the same code and start, rings with the same period about
13 cycles earlier (14.7 ps down to -14.6 ps and up to +10.5 ps) and raises the lock flag at cycle
240. The whole top first gains phase for 13 cycles, since its frequency at the preset code differs
from the model's. Both ff runs stop in the first aligned REFIN ramp, as the loop bench's whole top
does (Azorq design failures, The ff stops reproduced on the detector alone). The whole loop runs at
20 to 25 s of machine time a simulated ns, so a run to the lock flag and two limit-cycle periods
after it takes 4 to 7 hours a corner, and no corner has been run that far.
