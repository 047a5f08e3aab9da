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
DIVR edge after the ring has settled and the receiver's delay. Up to the first sampling edge both
passes are the same circuit with the same stimulus, so the starting phase error is set, not guessed,
and it is printed as measured.

Every deck runs with the same options at every corner: abstol = 1 nA and chgtol = 1e-15, gear for the
transistor DCO and the whole top, trap for the model deck. Only the decks that hold the refrx and bbpd
without the DCO take a 1 ps largest step. REFIN carries 1 fF in every deck that drives the refrx.

The logic's tracking gain is set by its ki_sel pins, which the decks drive as constants: 0 (the
nominal tracking Ki) in run 1, in the cold start and in the whole loop, and 3 (1/4 LSB at the logic's
reference fine gain) in runs 2 and 3.

1. Settling run: the fitted DCO and divider with the transistor refrx and bbpd and the logic in
   d_cosim (trap, largest step 1 ps). It runs twice from the same code, with the DCO late by 15 ps
   and early by 15 ps at the bbpd's pins. The late start runs in chunks of 20 ns and ends at the first
   chunk boundary 160 ns (40 cycles) after the boundary at which the lock flag was first seen high,
   which is two periods of the longest limit cycle that sign runs of 8 let through and 8 cycles of
   margin. The early start ends at the first boundary with the flag high. The early start is a bench
   of its own (`settle`), which makes the same fit and cold start and takes the same code, so that the
   two runs take separate slots of the whole run. Without a lock flag a run
   ends 170 reference cycles after its first sampling edge (plus the 40 cycles for the late start).
   flag_cycles and flag_cycles_early give the cycle of the last sampling edge before the flag's last
   rise, the first sampling edge being cycle 0.

   The runs are placed and read at the latch's own CK and D pins, since DIVR reaches the latch through
   its bridge and two inverters and the logic's REFCK comes two inverters after CK (about 33 ps
   between the two pairs at tt). The pins are read by ngspice measures of their mid-supply rising
   crossings, interpolated between time points, around every expected sampling edge. Note that D
   still carries the model divider's own timing, whose input bridge on P1 places an edge on the time
   point after P1's crossing, up to one 1 ps step late. locked = 1 when the lock flag rose and stayed
   up to the end with no cycle slip after it (slips are counted on every DIVR event). pe_pp_ps is the
   peak-to-peak phase error from the lock flag to the end, which must hold two limit-cycle periods
   (three upward crossings of the mean), or the bench fails. limit_cycle_ns is printed beside it.
   Without a lock flag, locked = 0 and pe_pp_ps is taken over the last 64 cycles.

   The deck's operating point is solved with the bbpd's SR latch set (UP high, as the behavioural
   detector starts), by `.ic` on its two nodes. With REFIN high the StrongARM precharges and the latch
   holds, so the operating point has three solutions, and source stepping failed between them at ff
   (Azorq design failures, The settling run at ff fails its operating point).
2. Ten reference cycles on the whole transistor top (gear, largest step 1.7 ps, the default truncation
   tolerance) from run 1's code with F stepped up by 8 LSB. Each logic output reaches its pin as from
   a small standard cell of the kit: the bridge's ramp drives the pin through the switching resistance
   of a BUFx2 output stage (6 fins each way), 3/4 VDD over the mean saturation current of its two
   devices at the corner, into 1 fF of wire. count_ok = 1 when every DIVR period holds exactly M
   rising edges of P1 and no cycle slipped. power_mw is the mean power from VDD over the ten cycles
   (every analog block and the logic-input buffers; the logic is not in ngspice). deck_offset_pct is
   the frequency of run 1's code on the whole top in its first pass, against M x 250 MHz.

   The first pass runs run 1's code with REFIN quiet to 7 ns. P0's frequency is read in back-to-back
   1 ns windows from the ring's first edge, and the ring counts as settled from the start of the first
   window after which every window stays within a tenth of the fitted Df_P of the last one; the bench
   fails if only the last window does. The first sampling edge of pass 2 follows the first DIVR edge
   after that time (and after 3 ns), and the frequency before the step is P0's mean from then to the
   end of the first pass. The first sampling edge finds the DCO early by 1.5 reference cycles' worth
   of the stepped code's lateness, so that the first UP change falls midway between cycles 2 and 3.

   ngspice lowers trtol to 1 in any deck with XSPICE devices; the whole top sets xtrtol = 2 at every
   corner. With xtrtol = 7 the whole top at ff stopped at REFCK edges (5.9 to 34.0 ns into pass 2 under
   every change tried); at 2 both passes run to their end at tt, ss and ff, with about a fifth fewer time
   points than at 1 (first pass at ff 4.4 against 5.9 minutes, side by side on one machine).
3. The same ten cycles on the model at ki_sel 3, placed by its own first pass in the same way, whose
   DCO frequency must hold within a tenth of Df_P from 3 ns to 7 ns.

The DCO frequency of every reference cycle, from 0.3 ns after the reference edge to the next, is taken
from P0's rising edges on the deck and from the model DCO's own frequency output on the model; UP is
read 1 ns and F 2 ns after each reference edge. Both runs are then read alike
(`loop.response_parts`), with the fitted fine gain K_F:

| part | read as |
|---|---|
| jump at the step | cycle 1 against the frequency before the step |
| proportional step at each UP change | the larger move of f + K_F F in the cycle where UP changed and the next, signed so that a step that speeds the DCO up with UP high is positive |
| integral slope | least-squares slope of f less the proportional step times UP, from the first cycle after UP's last change in which F moves the way UP asks, to the end; positive when it corrects |
| cycles | the cycles of the UP changes, of each proportional step and of the integral's turn |

agree_err_pct is the worst relative error of the model's parts against the deck's, each printed beside
it. The cycles must be equal in both runs: a cycle mismatch prints no agree_err_pct and fails the
bench. A static offset between model and deck cancels in every part, while a missing or doubled
proportional path, integral gain or fine gain moves one part by about 100 %. At ki_sel 3 the integral
travels about 2 LSB in the ten cycles, so a doubled or halved Ki gives another F sequence and another
slope. integral_sign_ok = 1 when the deck's integral slope corrects, and deck_prop_step_mhz is the
deck's proportional step, a reading only: the model keeps the held-code deck's step, so that run 3 is
not fitted to the cycles that it is compared with.

The bench prints each figure under the run that made it, the minute at which each run starts, and its
own minutes. It writes settle_pe_ps.txt, settle_lock_ns.txt and
deck_cycles.txt in its run folder, and the settle bench writes settle_early_pe_ps.txt in its own; `make
loop-plot RUN=DIR` draws doc/img/lock_loop_tt.png from a loop run folder, with the early start where
the folder holds it.

## Whole loop (`make loop-full CORNER=X`)

The whole top on transistors with the logic in co-simulation, from the logic's own code on the fitted
model (found as in the loop bench) with the DCO late by 15 ps and the logic at ki_sel 0, for 320
reference cycles, or CYCLES of them (the settling run raises the lock flag at cycle 120 at every corner).
It prints lock_flag_us, locked, pe_pp_ps from the lock flag on and limit_cycle_ns, and writes
full_pe_ps.txt. It runs under model/loop_full.toml, outside CI. The run
pauses every 20 ns of simulated time to write REFCK, DIVR and the lock flag so far to
deck/full_part.dat, so that a run stopped before its end still shows how far it got.

## Figures

From `signoff sim -j 1 signoff/azorq.toml loop --corner X --out build/try/final-loop-X` (model DCO and
divider with the schematic refrx and bbpd for run 1, schematic for run 2, model for run 3), run on a
clean export of commit a998082 (build/try/exp-a998082), which holds the logic's gains of commit
09775d0, its carry aid of commit 0336389 and the DCO's 0.84 LSB proportional cell of commit 21ba17e.
The runs shared the machine with other runs, and the minutes are the bench's own processor minutes.
The same runs on commits e24e42a (tt, ff) and 88b6268 (ss) gave every figure below alike but the
minutes. An ss run on commit e24e42a, stopped after run 1, gave locked = 0, since its slip count read
a divided edge just ahead of the last reference edge as a slip (Azorq design failures, A slip counted
at the end of the settling run's window).

| fitted at the corner | tt | ss | ff |
|---|---|---|---|
| code nearest 4 GHz (R, C) | 2, 14 | 3, 7 | 0, 7 |
| local K_F (MHz/LSB) | 0.699 | 0.871 | 0.745 |
| Df_P (MHz) | 0.567 | 0.667 | 0.622 |
| opened fine plates: excess, time constant | -2.14 %, 0.25 ns | +2.74 %, 0.28 ns | -1.60 %, 0.25 ns |
| P1 to DIVR (ps) | 50.4 | 69.7 | 37.4 |
| REFCK to UP, UP edge (ps) | 50.1, 33.3 | 72.2, 49.6 | 36.7, 25.7 |
| the logic's code on the model (R, C, F) | 2, 13, 91 | 3, 7, 46 | 0, 6, 97 |
| the logic's outputs, driver resistance (ohm) | 2127 | 3077 | 1474 |

| run 1 (settling) | tt | ss | ff |
|---|---|---|---|
| start at the bbpd's pins, late and early (ps) | +14.7, -15.1 | +14.5, -15.6 | +14.8, -15.1 |
| flag_cycles, flag_cycles_early (bar 120) | 120, 120 | 120, 120 | 120, 120 |
| locked | 1 | 1 | 1 |
| pe_pp_ps (bar 10) | 1.0 | 2.0 | 1.1 |
| limit_cycle_ns | 12.7 | 10.4 | 13.0 |

| runs 2 and 3 (ten cycles at ki_sel 3) | tt | ss | ff |
|---|---|---|---|
| ring settled in the first pass from (ns) | 3.22 | 3.26 | 3.22 |
| deck_offset_pct | +0.040 | +0.029 | +0.032 |
| deck_start_pe_ps | -7.13 | -10.25 | -8.07 |
| count_ok, integral_sign_ok | 1, 1 | 1, 1 | 1, 1 |
| power_mw (bar 16 at tt) | 2.97 | 2.62 | 2.84 |
| jump at the step, deck and model (MHz) | -6.383, -6.428 (0.7 %) | -7.855, -7.794 (0.8 %) | -6.861, -6.876 (0.2 %) |
| proportional step, deck and model (MHz) | 0.578, 0.561 (3.0 %) | 0.682, 0.664 (2.7 %) | 0.609, 0.616 (1.2 %) |
| integral slope, deck and model (MHz a cycle) | 0.1874, 0.1875 (0.0 %) | 0.2238, 0.2282 (2.0 %) | 0.2003, 0.1999 (0.2 %) |
| cycles: UP change, proportional step, integral's turn | 3, 3, 5 on both | 3, 3, 5 on both | 3, 3, 5 on both |
| agree_err_pct (bar 20) | 3.05 | 2.73 | 1.18 |

| minutes (the bench's log; cpu_minutes in processor minutes) | tt | ss | ff |
|---|---|---|---|
| fit and cold start | 2.61 | 2.79 | 2.48 |
| run 1, late start to 40 cycles after the flag | 6.89 | 7.05 | 6.94 |
| run 1, early start to the flag | 5.55 | 5.56 | 5.48 |
| run 2, first pass and ten cycles | 12.01 | 9.80 | 13.07 |
| run 3 | 0.01 | 0.01 | 0.01 |
| cpu_minutes (line 24) | 27.07 | 25.21 | 27.98 |

The settling run's operating point now converges at ff, and every corner locks at the first lock
window that can raise the flag (120 cycles). In both ten-cycle runs F reads the same sequence at every
corner (tt 99, 99, 100, 100, 99, 99, 99, 98, 98, 98), since the decisions come in the same cycles and
the logic is the same, so the parts compare the DCO's response to one code sequence.

The bench stays over its line of 24 minutes by 1.2 to 4.0 minutes. The two settling runs take 12.4 to
12.6 minutes between them on a deck whose refrx, bbpd and their loads run at a 1 ps step, against about
6 in the plan's table, which counted one run; the whole top's first pass and ten cycles take 9.8 to 13.1.

![settling runs and ten cycles at tt](../img/lock_loop_tt.png)

doc/img/lock_loop_tt.png is drawn by `make loop-plot
RUN=build/try/exp-a998082/build/try/final-loop-tt/spec/loop/tt`: run 1 from both starts (model DCO and
divider, schematic refrx and bbpd) above, and run 2 (schematic) below.

The whole loop was run at each corner with a cycle count (`make loop-full CORNER=X CYCLES=N`, one
core each, run folders build/loop-full/X), outside CI and beside other runs:

| corner | command, commit | result |
|---|---|---|
| tt | `make loop-full CORNER=tt`, an earlier top | stopped by hand after 40 ns of 1.28 us; phase error from 14.9 to 12.3 ps, no lock flag |
| ss | `make loop-full CORNER=ss CYCLES=75`, commit 502cfcf | ran its 75 cycles in 117 minutes; locked 0, no lock flag |
| ff | `make loop-full CORNER=ff CYCLES=140`, commit 6e3a185 | stopped with "Timestep too small" at 5.884 ns |
| ff | `make loop-full CORNER=ff CYCLES=60`, commit 452362d | stopped with "Timestep too small" at 5.886 ns |
| tt | `signoff sim -j 1 model/loop_full.toml loop-full -D cycles=3 --corner tt --out build/try/loop-full-2`, commit 5c025a5 | a check of the target: its 3 cycles ran to their end in 7.06 CPU minutes, start 14.92 ps, locked 0 (no flag in 3 cycles) |
| tt | `make loop-full CORNER=tt CYCLES=160` on commit 5bfb701 with the co-simulation wrapper's ki_sel tied to 0 (the nominal tracking Ki, which the benches drive on two pins from commit 5c025a5), the gains of commit 09775d0 and the 0.84 LSB proportional cell | ran its 160 cycles in 138.9 CPU minutes (about 13 s a simulated ns); phase error at REFCK +11.7 ps at the first edge, -16.1 ps at cycle 39, +4.2 ps at cycle 83, within +-0.7 ps from cycle 104 on, 1.2 ps peak to peak over the last 40 cycles; the lock flag rose in the run's last cycles (after 640 ns, past cycle 157), too late for a limit-cycle period after it, so the bench ended with "limit_cycle_period needs matching series of four points or more" |
| ss | `make loop-full CORNER=ss CYCLES=60`, commit 99a480c | ran its 60 cycles in 64.3 CPU minutes from R 3 C 7 F 46 (the DCO 0.029 % fast at that code); phase error at REFCK +12.6 ps at the first edge, -7.8 ps at cycle 33, +1.5 ps at cycle 55; locked 0 (no lock flag in 60 cycles, 22.6 ps peak to peak over the run) |
| ff | `make loop-full CORNER=ff CYCLES=60`, commit 99a480c | stopped by hand at 180 ns (42 cycles) to record it, past the stop at 5.88 ns of the earlier runs; from R 0 C 6 F 97 (0.032 % fast) the phase error went from +12.4 ps to -9.1 ps at cycle 32 and -7.8 ps at cycle 41, turning back; no lock flag yet |

At ss the phase error at REFCK went from 15.0 ps up to +22.3 ps, down to -17.3 ps and back up to
+11.9 ps at the 75th cycle, a ring-down with a period of about 50 cycles. The settling run of the
whole CI run of commit 8e422da at ss, from the same code and start, rings with the same period about
13 cycles earlier (14.7 ps down to -14.6 ps and up to +10.5 ps) and raises the lock flag at cycle
240. The whole top first gains phase for 13 cycles, since its frequency at the preset code differs
from the model's. Both ff runs stop in the first aligned REFIN ramp, as the loop bench's whole top
did then (Azorq design failures, The loop decks stop at ff on REFCK's edge).

At tt on the present gains the whole loop settles more slowly than the settling run, which raises the
flag at cycle 120 from the same code. The logic's code on the fitted model runs the transistor DCO
0.040 % fast (1.6 MHz, about 2.2 fine LSB at 0.70 MHz/LSB), an error that the settling run's fitted DCO
does not have and that the integral removes at 3/64 LSB a cycle in about 47 cycles, so the phase first
swings to -16 ps. The flag's first qualifying window then closes at about cycle 160. A run to two
limit-cycle periods after the flag needs about 180 cycles, some 2.7 hours at tt. On commit 99a480c the
whole loop at ff now runs past the first aligned REFIN ramp, where the earlier runs stopped, and at ss
and ff it swings the same way as at tt, from the same cause (the logic's code on the fitted model runs the
transistor DCO 0.029 % and 0.032 % fast).
