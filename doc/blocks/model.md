# Behavioural model

The model is the Azorq loop in ngspice with a behavioural block in place of each transistor block: a
Verilog-A DCO with continuous phase, an XSPICE divider and BBPD, and the logic itself (rtl/) in
d_cosim through Verilator. Every parameter of it is measured on the transistor blocks at the corner in
the same bench run, so a model figure always belongs to one corner and one netlist. A cold start
(enable, range search, the two counts, the fit, the third count, the correction, acquisition, tracking,
lock) takes about 20 s of CPU.

| file | contents |
|---|---|
| model/azq_dco.va | the DCO: coarse table, fine and proportional periods, plate settling, supply gain |
| model/azq_xspice.sp | the divider (`azq_xdiv`) and the BBPD (`azq_xbbpd`) |
| model/azq_model.sp | the loop deck: logic, bridges, DCO, divider, and an included frontend |
| model/loop_full.toml | the configuration of the long whole-loop run (`make loop-full`) |
| tools/azq/model.py | the card, the run folder, the event reader and the measurements |
| benches/pll.py | the `model` and `loop` benches, the whole-loop run and the cold-start plot |

## DCO

    T    = Tq + (1 - UP) tp(R)
    tplate dTq/dt = Tc(R, C) + (F - kfo sum 2^k z_k) tf(R) - Tq
    tfo dz_k/dt = -z_k while fine bit k is low, z_k = 1 while it is high
    f    = EN (1 + ksup (V(VDD) - vnom)) / T
    dph/dt = f
    P1   = V(VDD) (1 + tanh(10 sin(2 pi (ph + phase0 - 1/8)))) / 2, through 3 ohm and 1 pF

When a fine bit turns off, its plates are left floating and recharge over a few periods, so the load
that turns off first reads kfo larger than its settled share and the period then settles with tfo. A
bit that turns on grounds its plates within a few picoseconds, which tplate covers.

Tc(R, C) is a table of 128 periods, never a line, so the estimate meets the DCO's own curvature. The
phase is integrated on a node, so the model adds no frequency error of its own at any time step.
OpenVAF models are continuous-time only (no cross, timer, transition, idtmod or absdelay), so P1 is a
smooth function of the phase. Its 3 ps output pole holds 0.7 pC, far above chgtol, and the truncation
error control puts time points on every edge. FOUT carries the frequency in GHz for observation.

The card (`model.card`) writes every parameter that the Verilog-A file declares and refuses to leave
one at its default. The numerical constants (edge sharpness, output pole, phase-node scale) are the
only values that the card does not take from a measurement.

## Divider and BBPD

The divider counts P1's rising edges and wraps at M; DIV is high for floor(M/2) of M cycles, DIVR is DIV
retimed by a flip-flop on P1, and DIV4 divides by 4 while CNT is high. Its internal gates take 3 ps and
its flip-flops 10 ps, well inside a 5.5 GHz cycle; the two outputs that the loop sees carry the
transistor divider's delays from P1 (`tdiv`, `tdivr`). The BBPD samples DIVR on REFCK's rising edge and
holds UP = 1 while DIVR is still low. Its clock-to-UP delay (`tck2up`) and the edge of UP into the
DCO's proportional input (`trise`) are the transistor bbpd's. No XSPICE default delay (1 ns) stands.

## Loop deck

The deck includes five files that the script writes into the run folder: the corner, the card, the run
(M, the preset code, the logic's ki_sel, the DCO's own supply, the transient) and the frontend. ki_sel
is 0, the nominal tracking Ki, in every run but the loop bench's ten cycles, which take 3 (1/4 LSB). The behavioural frontend is
a reference source with 2 ps edges and the XSPICE BBPD. The transistor frontend is the refrx driven
through 50 ohm with 60 ps edges and the bbpd, fed by DIVR and DIVRB with the transistor divider's edge
and loaded by the DCO's own loads on UP and UPB (its proportional replica cell and bias device, taken
from the DCO's netlist) and the logic's input inverters; it is used by the loop bench's
settling run, with the bbpd's latch given its starting state for the operating point. Every d_cosim
input has a net of its own, since a node shared with another XSPICE input
loses its events. Analog and digital nodes are named apart, since SPICE names are case-blind. The deck
writes azq_events.vcd (the reference, DIVR, UP, P1, enable, state, lock and the codes, at 1 fs) and
azq_freq.txt (the DCO frequency every 0.5 ns).

## Fitting at the corner

Both benches measure the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST before any model run.
Every DCO deck runs with one set of options at every corner (gear, largest step 1.7 ps, gminsteps = 0,
abstol = 1 nA, chgtol = 1e-15), and the deck that holds the refrx and bbpd takes a 1 ps largest
step. Code pins are driven through two inverters of ours, and the pins that hold one level through a
deck share one pair. In the model bench's third transient every fine pin has a pair of its own, since
a held fine pin on the shared pair takes the kick of the switching bit on its gate (Azorq design
failures, A held fine pin on the shared driver misread the plate settling). Every ring node carries
its reader's input stage and 1 fF of wire.

The DCO is read in three transients, each period from whole periods of every node. The first holds
C = 0 of every range, and the second the table's coarse codes. A window of 1.2 guessed periods holds a
whole period of one of the sixteen edge sequences. The first transient guesses 0.6 ns and the second
takes its guesses from the first; a measured period longer than its guess fails the bench, since its
wait was then too short. Each range starts at the code where the range before ended, so that R alone
changes there (2.5 guessed periods of wait), and runs its codes in the order that opens switches least
(8, 24, 31, 16 and then 16, 24, 31, 8 for the model, one opening a range). A code whose switches close
waits a guessed period and at least 0.5 ns. One whose switches open waits 1.0 ns plus 0.15 ns times
the log of the units opened, since an opened plate charges to VDD through its bias line and runs the
ring fast meanwhile. P1 carries the DCO's own reader dummy, as P3, P5 and P7 do. The third transient
holds the code nearest 4 GHz with the divider on P1. Half-period reads were tried and dropped: a code
change leaves the two halves of the ring unequal for about 2 ns, which a whole period cancels and half
a period does not (200 to 500 ppm; Azorq design failures, Half-period reads misread the table).

The model bench sweeps only the ranges that the logic's range count can take for some M of 12..18,
with each range's C = 31 allowed anywhere between 0.45 and 0.60 times its C = 0 (0.485 to 0.563 at the
three corners). The other ranges hold C = 31 alone, after the swept ones, since the range count visits
the slower of them there and no run visits the faster. At tt this leaves out range 0, at ss ranges 0
and 1, and at ff ranges 2 and 3. Once the table is read, the range that the count takes for every M is
found from the measured C = 31, and a range left unswept fails the bench. The third transient does not
read the codes next to the operating one (C + 1 down to C - 2), since the carry runs set the step below
it themselves and no run crosses the step above it. In the model bench's runs of commit a998082, which
read them, the monotone cubic through the sweep, scaled to the operating code, came within 1.0 LSB of
those four codes at every corner (0.02 %) and within 0.6 LSB of their steps.

The abstol of 1 nA removes the stops at ff on breakpoints of the code pins (Azorq design failures, The
ff stops at code-pin breakpoints). REFIN has 60 ps edges in every deck, since at ff every deck with
the refrx stopped just after a 30 ps edge. Gear is used for the transistor DCO after a comparison
with trap on the held codes at 4 GHz (tt, 2 ps): every frequency came out 0.10 % lower under gear,
K_F within 0.3 % and Df_P within 0.1 %.

| parameter | measured on | how |
|---|---|---|
| Tc(R, C) | DCO | every range at C = 0, then C = 8, 16, 24, 31 (`model`, C = 31 alone in a range that the range count cannot take) or 16, 31 (`loop`), at F = 0 and UP = 1; a monotone cubic between them |
| tf(R) | DCO | at the code nearest 4 GHz, F = 32 against F = 96; the other ranges scaled by their coarse step |
| tp(R) | DCO | at the same code, UP raised at F = 96 and read over 16 periods (a reference period) after one, against F = 96 with UP low, kept with its sign; the other ranges scaled by their coarse step |
| kfo, tfo | DCO | F from 96 to 32 (bit 6 alone turns off) over 14 periods: the periods after the change, the first left out, fitted by an exponential no faster than a period, its amplitude over bit 6's settled load |
| ksup | DCO | the DCO's own supply at -5 and +5 mV (`model` only; the loop bench holds its supply) |
| tplate | DCO | the area between the settled period and each period after the 64 LSB fine step, over the step |
| tdiv, tdivr | DCO into the divider | P1 rising to DIV and DIVR rising, M = 16, at the code nearest 4 GHz |
| DIVR edge | divider | 10-90 % time of DIVR's rising edge, as the bridge's 0-100 % ramp |
| tck2up, trise | refrx into bbpd | REFCK rising to UP's change over four reference cycles, D 20 ps either side of REFCK, the first cycle left out; UP's own edge; UP and UPB carry the DCO's replica cell and bias device |

The code nearest 4 GHz is taken in the range that the logic's range count picks for 4 GHz (the slowest
whose C = 31 reaches 5/8 of it), so that it is the code that the loop locks to. That range is scaled
so that its table passes through the code as measured on its own with the divider on P1, and the model
and the transistors agree there. Setting that one code apart from the sweep instead put a step of 1.7
to 2.6 LSB into the coarse steps on either side of it (116.7 and 120.2 LSB against 118.4 at ff), which
a carry at that code met. Each fitted value is printed as `fit_NAME`, and the whole fit goes to
fit.json in the run folder.

The whole top's proportional step read higher than the fit's (0.428 against 0.407 MHz at tt in the whole
CI run of commit 29b8d21). The difference is the operating frequency, not a load. The fit reads Df_P at
F = 96, where the ring runs at 3.913 GHz at tt, while the top runs at the logic's code near 4.0 GHz, and
at a fixed step of load Df_P goes as f^2 ((3.995 / 3.913)^2 = 1.042). With the 0.84 LSB cell the
held-code deck at the top's code gave 0.5889 MHz, the same deck with every load of the top added 0.5878
MHz and the top itself 0.5890 MHz (tt, build/try/prop-gap). The card keeps the step as a period, tp =
Df_P / f^2, so the model's step at the top's frequency carries that factor already, and no load of the
top was added to the fit's deck.

UP and UPB are driven like the other code pins, so no DCO deck holds the detector and none needs its
1 ps step. At tt on the netlists of commit 8109fab, UP through the refrx and bbpd gave Df_P = 0.383 MHz
and UP from two inverters of ours 0.394 MHz, read over 6 periods (build/try/model-1 and
build/try/fit-1), and K_F 0.6699 and 0.6705 MHz/LSB. Df_P is read over a reference period, since on
the DCO of commit ae2f399 at ss the step read over 6 periods (0.299 MHz) and over 16 (0.198 MHz)
differed by a third (build/try/loop-3, build/try/fit-ss1). On the netlists of commit 8109fab the fit took 12.3 minutes
of CPU as it was; in its present form it took 3.84 (tt), 4.01 (ss) and 3.80 (ff) minutes in the model
bench's runs under Figures and 2.2 to 2.6 in the loop bench's.

## Model bench

`signoff sim signoff/azorq.toml model --corner X` fits the model and runs:

1. Seven cold starts, one for every M of 12..18, each with its own DCO starting phase (0, 1.37 or 2.71
   cycles, so the count windows fall at other phases of DIV4) and its own scale of the fitted periods
   (0.9974, 1 or 1.0026, a third of a count of 128 either way, which moves each count's residual).
   Every pairing of a late phase with a low or high scale occurs once. est_err_pct is the largest
   |error| of the DCO frequency while the corrected estimate is held, against M x 250 MHz. lock_us is
   the largest time from enable to the later of the lock flag's last rise and the first reference
   edge from which the phase error stays within 5 ps of its final value. Each cold start runs 2.2 us
   from enable, and the phase error must hold for at least 50 cycles after lock, so a lock up to the
   bar of 2 us is still measured. A cold start that shows no lock by the end of its run counts as
   its whole length, 2.2 us, so the row fails on its figure and the bench runs on.
2. The coarse carry, twice: a preset start at M = 16 whose lock point sits at F = 4 (the fitted periods
   scaled by under a coarse step to put it there), the reference aligned to DIVR, and the coarse step
   from the operating code to the one below set to 118.0 LSB in one run and 124.2 LSB in the other,
   2 LSB beyond the least and largest step that the dco bench measured at any corner (120.0 and
   122.2 LSB in the whole CI run of commit 29b8d21). The logic's stored step starts at the drawn 121.
   After 0.5 us the DCO's supply drifts down by 5 fine LSB of frequency, 2 LSB past the floor of the
   fine window, and then up until F would stand 2 LSB past its top after the landing (12.0 LSB at
   118.0, 5.8 LSB at 124.2). The drift runs at half the tracking integral's slew at the nominal Ki
   (3/64 LSB a cycle at tt, 4.1 MHz/us there). Each run must carry C down one step and back up;
   carry_pe_pp_ps is the larger of the two runs' peak-to-peak phase errors from 0.25 us to the end,
   and the bench prints each run's figure before and after the middle between its carries. A run
   that does not carry both ways fails the bench.
3. Supply ripple: the same preset start at the code nearest 4 GHz, then 5 mV of 1 MHz on the DCO's
   supply for 1.3 us; ripple_pp_ps is the peak-to-peak phase error while the ripple is on.
4. At tt, the noise budget (`noise.jitter_budget`) with the phase error of the M = 16 cold start after
   lock, the local K_F, the proportional step and the nominal Ki of 3/64 LSB: jitter_ps and
   jitter_SOURCE_ps. Without a lock of that cold start the budget is not run and no jitter figure is
   printed.

The bench prints its own minutes. `make model-plot RUN=DIR` draws doc/img/lock_model_tt.png from the
M = 16 cold start of a finished tt run folder (the other runs' waveforms are deleted once measured).

## Figures

All figures below come from the model (behavioural loop, the logic as RTL in d_cosim) fitted to the
schematic blocks at the corner. Each was printed by `signoff sim -j 1 signoff/azorq.toml model --corner X
--out build/try/mfault-c3-X`, run in a worktree of commit bf90eea that holds the bench and card
described above (build/try/mfault-2), on a machine shared with other runs. The minutes are the bench's
own processor minutes (cpu_minutes).

| fitted at the corner | tt | ss | ff |
|---|---|---|---|
| code nearest 4 GHz (R, C) | 2, 14 | 3, 7 | 0, 7 |
| ranges swept | 1, 2, 3 | 2, 3 | 0, 1 |
| local K_F (MHz/LSB) | 0.699 | 0.872 | 0.745 |
| Df_P (MHz) | 0.566 | 0.668 | 0.621 |
| supply gain (MHz/mV) | 7.83 | 8.06 | 6.86 |
| plate settling (ps) | 0.0 | 0.0 | 0.1 |
| opened fine plates: excess, time constant | -1.36 %, 0.25 ns | +2.65 %, 0.35 ns | -1.73 %, 0.25 ns |
| P1 to DIVR, DIVR edge (ps) | 50.4, 13.5 | 69.8, 22.0 | 37.4, 9.1 |
| REFCK to UP, UP edge (ps) | 50.1, 33.3 | 72.2, 49.6 | 36.7, 25.7 |

| M | DCO phase (cycles) | scale | est_err tt (%) | lock tt (us) | est_err ss (%) | lock ss (us) | est_err ff (%) | lock ff (us) |
|---|---|---|---|---|---|---|---|---|
| 12 | 0 | 1 | -0.437 | 1.473 | -0.060 | 1.685 | -0.660 | 1.449 |
| 13 | 1.37 | 0.9974 | -0.060 | 1.473 | +0.238 | 1.761 | -0.027 | 1.369 |
| 14 | 2.71 | 1.0026 | -0.500 | 1.653 | +0.084 | 1.685 | +0.557 | 1.689 |
| 15 | 1.37 | 1.0026 | +0.595 | 1.573 | +0.322 | 1.761 | +0.718 | 1.449 |
| 16 | 0 | 1 | +0.716 | 1.573 | +0.309 | 1.685 | -0.141 | 1.369 |
| 17 | 2.71 | 0.9974 | +0.368 | 1.573 | +0.261 | 1.681 | -0.585 | 1.789 |
| 18 | 0 | 1.0026 | +0.492 | 1.569 | +0.219 | 1.681 | +0.013 | 1.469 |

| figure | tt | ss | ff |
|---|---|---|---|
| est_err_pct (bar 3) | 0.716 | 0.322 | 0.718 |
| lock_us (bar 2) | 1.653 | 1.761 | 1.789 |
| carry at 118.0 LSB: whole run, to the middle, after it (ps) | 8.77, 6.99, 6.09 | 7.48, 6.90, 5.03 | 8.10, 7.45, 5.91 |
| carry at 124.2 LSB: whole run, to the middle, after it (ps) | 6.75, 6.29, 5.92 | 9.12, 9.12, 5.69 | 7.78, 7.78, 5.27 |
| carry_pe_pp_ps (bar 10) | 8.78 | 9.12 | 8.10 |
| ripple_pp_ps (stretch, 10) | 10009 | 16368 | 8120 |
| jitter_ps (bar 4.5, stretch 3.5) | 0.65 | | |
| cpu_minutes (line 8) | 9.79 | 6.86 | 7.22 |
| DCO transients: simulated ns, processor s | 38.5, 219 | 40.7, 230 | 32.4, 217 |

Every carry run carried C down one step at 0.98-0.99 us and back up (at 3.18-3.22 us at 118.0 LSB,
2.08-2.09 us at 124.2 LSB), with no other move of C and no loss of lock. On commit 88b6268, before the
logic's carry aid of commit 0336389, the same runs gave carry_pe_pp_ps 12.93, 14.37 and 11.31 ps at tt,
ss and ff (build/try/exp-88b6268/build/try/final-model-X), the larger part always in the half that
holds the carry down. On the earlier runs, at the fitted step alone and with the carry down only, the
figure was 6.49, 6.56 and 9.79 ps (whole CI run of commit 29b8d21). It moves by a few ps with the fit:
at tt on commit 5c025a5, before the frontend decks took the DCO's own loads on UP and UPB, the two runs
gave 7.70 and 10.85 ps (build/try/model-2). On commit a998082, with the fit of the held-code deck that
still read the codes next to the operating one and so held C0, C1 and F5 (at ss also C2 and C3) on
drivers of their own, the bench gave 8.17, 8.03 and 7.46 ps, lock_us 1.653, 1.761 and 1.529 us and
jitter_ps 0.56 (build/try/exp-a998082/build/try/final-model-X). The fitted settling of opened fine
plates differs between such decks by a few percent of their load and up to a factor of six in time
constant (1.63 ns at ff then, 0.25 ns now). At ss the plate settling alone moved the carry at 118.0 LSB
from 8.44 ps at 0 ps to 10.46 ps at 33.5 ps (build/try/mfault-0/ss-tplate0 against
build/try/mfault-2/build/try/mfault-c2-ss), so the carry row keeps about 1 ps of margin at ss.

The fit's DCO transients hold 38.5, 40.7 and 32.4 ns at tt, ss and ff, against 49.3, 59.2 and 45.6 ns
on commit a998082: the sweep leaves out the ranges that the range count cannot take, and the held-code
deck no longer reads the four codes next to the operating one. The third transient is the costliest
for its length (115 to 124 s for 15.0 ns, with the divider on P1). The runs above shared the machine
with about seven other simulations on its 8 cores, which slows every deck: in
build/try/mfault-2/build/try/mfault-c2-tt, under a lighter load, the noise budget took 130 s against
178 s here and the whole bench 8.39 minutes. At tt the seven cold starts take about 1.9 minutes, the
two carry runs and the ripple run about 1.0, the noise budget 2.2 to 3.0 and the fit 3.5 to 3.8, so
the bench stays over its line of 8 minutes at tt. The ripple row is the stretch row and is not tracked
at the tracking Ki of 3/64 LSB, as the Azorq design review (DR-29) expects.

The same bench on later commits gave the same figures. On commit 40f319d, with the logic of commit
9c813a2 rebuilt, ss and ff printed every figure above unchanged (build/try/mfault-4/build/try/mfault-h4-X,
7.21 and 6.94 minutes). The output buffer of commit 9b423e3 changed the stages that the noise budget
times (Azorq design failures, The noise budget named the old buffer's stages). On commit 11ac5eb with
the budget's present stages, tt printed every figure above but the jitter, in 9.11 minutes
(build/try/mfault-5/build/try/mfault-h7-tt). In the ring's own bias points each buffer is replaced by
the DCO's reader dummy, its input stage, since the ramp buffers' operating point failed there with the
ring held near mid-supply, and their later stages put no noise on a ring node.

The noise budget at tt is an estimate from simulated sensitivities and device noise, with the M = 16
cold start's phase error after lock:

| source (ps rms) | bf90eea, four-inverter buffer | 11ac5eb, ramp buffer |
|---|---|---|
| limit cycle | 0.56 | 0.56 |
| sigma-delta | 0.25 | 0.25 |
| DCO thermal | 0.20 | 0.20 |
| reference and refrx | 0.08 | 0.08 |
| BBPD | 0.04 | 0.04 |
| buffers | 0.03 | 0.08 |
| DCO flicker | 0.03 | 0.03 |
| jitter_ps | 0.65 | 0.66 |

The ramp buffer's rising edge passes the resistor ramp on its node q (35.5 ps from 10 % of the swing
to the crossing, 222 fs rms) and the stage that it drives (15.9 ps, 193 fs), which together carry most
of its 0.08 ps.

![cold start at tt, M = 16](../img/lock_model_tt.png)

doc/img/lock_model_tt.png is the M = 16 cold start of the tt run of commit a998082 (estimate +0.714 %,
lock 1.573 us), drawn by `python3 benches/pll.py plot-model
build/try/exp-a998082/build/try/final-model-tt/spec/model/tt doc/img/lock_model_tt.png`.

## Planted fault

The fault dco_proportional_polarity (tests/faults/dco_proportional_polarity.patch) names UPB before
UP in the DCO's port list, so every instance drives the proportional cells from the detector's UP and
their replica from UPB. The fit then reads Df_P with the wrong sign, the card keeps it, and each
decision of the detector pushes the phase error further instead of back. No cold start locks at any
corner, so lock_us reads 2.2 us against the bar of 2 and lock_time fails on its figure. The fault
names lock_time_typical, the same figure at tt alone, so that it reruns one model run rather than
three. The carry runs still carry both ways, with the phase error over a nanosecond, and
the M = 16 cold start gives no lock for the noise budget. Each figure was printed by `signoff sim -j 1
signoff/azorq.toml model --corner X --out build/try/mfault-f3-X`, run from a worktree of commit bf90eea
with the bench above and the patch applied (build/try/mfault-3):

| faulted model | tt | ss | ff |
|---|---|---|---|
| Df_P (MHz) | -0.565 | -0.668 | -0.621 |
| cold starts locked | 0 of 7 | 0 of 7 | 0 of 7 |
| lock_us (bar 2) | 2.2 | 2.2 | 2.2 |
| est_err_pct (bar 3) | 0.729 | 0.343 | 0.702 |
| carry_pe_pp_ps (bar 10) | 1244 | 1342 | 1374 |
| cpu_minutes | 7.35 | 7.25 | 6.73 |

The estimate is untouched, since the proportional step is under 0.02 % of the frequency during the
counts. An earlier candidate, coarse bits 3 and 4 exchanged in the bank, stopped the bench's DCO
measurement with no full period in a hold window, which is no catch.
