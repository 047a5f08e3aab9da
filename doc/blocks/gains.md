# Loop gains

The tracking loop is a bang-bang PI loop. The bbpd's latch drives the DCO's proportional bank directly,
and the logic integrates the latch's sign into the fine code F through a first-order sigma-delta. Its
gains are chosen with a cycle-by-cycle model of that loop (tools/azq/bbloop.py), which is checked
against the settling runs of the loop bench. Every figure in this note comes from that model unless it
is named as a run of the bench.

## Loop equations

Cycle n starts at the n-th rising edge of REFCK, where the latch compares DIVR with CK. The phase error
θ is DIVR less CK at the bbpd's pins, positive when the DCO is late.

| quantity | equation |
|---|---|
| decision | d(n) = 1 (UP) when θ(n) > 0 |
| proportional bank | +Df_P/2 after UP, -Df_P/2 after DN, switched tck2up after the edge |
| sign in the logic | up_s(n+1) = d(n), taken on REFCK's falling edge |
| integral (1/64 LSB) | I(n+1) = I(n) - Ki when up_s is 1, + Ki when 0 |
| fine code | F = I / 64 plus the carry of a 6-bit accumulator of the fraction, t_F after the edge |
| frequency | f = f_lock - K_F (code - code_lock) + proportional bank |
| phase | θ(n+1) = θ(n) - (T_ref² / M) (f - M / T_ref), averaged over the cycle |

A decision therefore moves the frequency within its own cycle through the bank, and through the integral
from the next rising edge on (half a cycle to the sign, half a cycle to the register) plus t_F, so the
integral acts one cycle later than the bank. At T_ref = 4 ns and M = 16 one MHz of frequency error moves the phase by
exactly 1 ps a cycle.

When the integral leaves [FLO, FHI] = [1, 126] LSB, C moves by one and the integral jumps by the stored
step (121 LSB at first). The DCO moves by its true step, so the landing is off by the difference. For
TRIM_WIN cycles after a carry the integral steps by the raised Ki. The sign used on the update right
after the carry was taken before the new code reached the DCO. The next sign is the first that has
seen the landing, and it moves the integral one more LSB. From that sign on F is also offset against
the sign, by KP_LAND LSB until the sign first reverses and by KP_CARRY LSB for the rest of the window.
The stored step is updated from the integral's mean over cycles 16 to 47 after the carry.

The lock flag comes from the slip monitor's windows, run back to back. Each window counts 32 reference
cycles, and with DIV's edge just ahead of REFCK's, as in lock, its count is back and the next window
started 8 cycles later, so a window ends every 40 cycles (41 when DIV's edge follows REFCK's). A window
qualifies when no sign run inside it is longer than 8 and the integral's travel across it is at most
4 LSB, and the flag rises one cycle after the first qualifying window.

## Model

The model follows the equations above cycle by cycle, with the RTL's integer arithmetic for the
integral, the sigma-delta, the carries, the borrow of an offset past either end of the fine bank, the
landing trim, the step measurement and the lock detector. The proportional bank switches at tck2up
within the cycle and the fine code at t_F. A bbpd offset and a dead zone are parameters, zero by
default. The inputs are the fitted K_F, Df_P, tck2up and fine settling of a loop bench's fit.json (Df_P
can be given instead), the gains as the logic forms them, and the start. The DCO's noise, the latch's
metastability and supply effects are not modelled.

The model's C, F and lock flag are compared with the logic's RTL in iverilog, driven by the model's
own signs, over 1200 cycles of a preset start with a drift that forces one carry down, and again with
one carry up. With the gains of the RTL (ki_sel 0, KI_CARRY 8/64 LSB, CARRY_WIN 48, KP_LAND 2, KP_CARRY
1) and the sign sequences that true steps of 118.0, 121.0 and 124.2 LSB give, C and F agree at every
cycle, through the carry, the landing and the step measurement, and the flag rises at cycle 120 in both.
The same comparison with the model's KP_LAND at 1 differs from the second update after the carry on,
so the comparison does reach the landing. With DIV's edge 25 ps ahead of REFCK's the RTL's windows are 40 cycles long,
and with it 10 ps behind they are 41. That testbench is not kept in the tree.

| parameter | tt | ss | ff |
|---|---|---|---|
| K_F (MHz/LSB) | 0.699 | 0.872 | 0.746 |
| Df_P as fitted (MHz) | 0.407 | 0.481 | 0.448 |
| Df_P for the gain choice (MHz) | 0.600 | 0.709 | 0.660 |
| tck2up (ps) | 47.7 | 69.1 | 34.7 |
| t_F, fine settling (ps) | 253 | 450 | 252 |
| Df_P of the 0.84 LSB cell, dco bench (MHz) | 0.596 | 0.674 | 0.461 |

The fitted figures are from the whole CI on a clean clone of commit 29b8d21 (loop bench, fit.json at
each corner). The gain choice scales Df_P by 1.4744 at every corner, so that tt reads 0.600 MHz as the
DCO's proportional cell is to give (Azorq architecture, Blocks and ports). The carries are judged with
the Df_P that the dco bench measured on the resized cell (commit 21ba17e), with the other figures of the
fits.

The model runs from tools/ (or with PYTHONPATH=tools) and prints the settling, carry and acquisition
figures for one or more fits:

    python3 -m azq.bbloop --fit FIT.json [--dfp MHZ ... | --dfp-scale S] --ki KI [--ki-carry KIC] [--trim-win N]
        [--kp-land N] [--start-error LSB ...] [--carry STEP ...] [--drift MHZ_PER_US ...]
        [--acq KI_FIRST FIRST GEAR GEARS LAST]

A single --dfp applies to every fit, and several are taken one for each --fit in order.

The start error is the loaded integral less the lock point in LSB, positive when the DCO starts slow.

## Test against the settling runs

The settling runs of the whole CI on a clean clone of commit 29b8d21 (loop bench at tt and ss, model DCO
and divider, transistor refrx and bbpd, co-simulated logic with Ki 1/8 LSB) start 15 ps late from a
preset code. The model runs the same start with that run's fit and Ki. Its start error is taken from
the first 16 cycles of the trace, before the ring (+0.75 LSB at tt, +0.65 at ss). The half-swing is the
mean number of cycles between successive zero crossings over the three half-swings after the first
crossing, and the decrement is the mean ratio of each half-swing's peak magnitude to the one before,
from the start through those half-swings.

| figure | tt run | tt model | ss run | ss model |
|---|---|---|---|---|
| zero crossings (cycle) | 22.4, 55.2, 79.8, 102.2 | 22.3, 56.3, 86.4, 112.6 | 18.4, 50.3, 73.8, 100.3 | 18.7, 45.6, 68.0, 88.8 |
| peaks (ps) | 15.7, 13.2, 6.9, 6.2 | 15.7, 12.8, 10.0, 7.6 | 14.7, 14.4, 7.9, 8.3 | 14.5, 9.8, 6.6, 6.3 |
| half-swing (cycles) | 26.6 | 30.1 | 27.3 | 23.4 |
| decrement | 0.75 | 0.79 | 0.86 | 0.77 |
| lock flag (cycle) | 200 | 200 | 200 | 200 |
| pe_pp after the flag (ps) | 1.40 | 1.15 | 2.30 | 1.32 |

Both figures agree within 20 % at both corners, which tests/test_bbloop.py checks, together with the
flag's window. The model rings about 13 % longer than the tt run and reads its later peaks 1-3 ps high,
and it reads the ss run's damping slightly better than measured. It reads the limit cycle low, since the
run's trace holds the bbpd's noise and a 1 ps time step. With the first window opening at the first
sampling edge and a window every 40 cycles, both flags come at cycle 200, as measured.

![tt settling run and model](../img/loop_model_tt_trace.png)

The figure is made from the model by `python3 -m azq.bbloop --fit ../tests/cases/bbloop_fit_tt.json --ki 8
--compare ../tests/cases/bbloop_settle_tt.txt --png ../doc/img/loop_model_tt_trace.png` (run from
tools/), with the measured trace of the tt settling run of the whole CI on a clean clone of commit
29b8d21 (schematic).

## Tracking gain

Tracking Ki is bounded by Ki K_F ≤ Df_P / 16, so that the integral's step stays small against the bank
and each half-swing removes most of its excursion. The model carries the integral's delay of one
cycle and the fine code's settling, and the decrements below are read with them. Ki = 3/64 LSB at
ki_first = KI_REF meets the bound at every corner, and 4/64 does not at tt. The bound holds at ss,
the closest corner, as long as the proportional cell gives at least 0.553 MHz at tt and scales with the
corners as the fitted cell does.

| corner | Ki K_F (MHz) | Df_P / 16 (MHz) | half-swing, decrement (+15 ps, -15 ps) | pe_pp in lock (ps) | longest run in lock |
|---|---|---|---|---|---|
| tt | 0.0328 | 0.0375 | 14.9, 0.41 and 14.1, 0.36 | 0.7-1.8 | 4 |
| ss | 0.0409 | 0.0443 | 8.4, 0.22 and 10.8, 0.54 | 0.7-1.7 | 4 |
| ff | 0.0350 | 0.0413 | 10.5, 0.18 and 10.9, 0.21 | 0.7-1.4 | 4 |

The half-swings and decrements are for starts with no start error. The limit-cycle figures are read
over the last 128 of 320 cycles, over the starts below.

The lock flag can come only at a multiple of 40 cycles, so 120 needs the window of cycles 80 to 119
free of runs longer than 8. The bench reads the flag 18 ps after its edge (800.018 ns at tt for cycle
200), so a bar of exactly 480 ns would miss the third window by those 18 ps. The preset loads the integral at F + 1/2 while the
bench takes F as the rounded mean of a cold start's code, so the settling run starts between 0 and
1 LSB slow. Over start errors of -0.5 to +1.0 LSB:

| corner | +15 ps start | -15 ps start |
|---|---|---|
| tt | 120 | 120 up to +0.7 LSB, 160 above |
| ss | 120 | 120 up to +0.8 LSB, 160 above |
| ff | 120 | 120 up to +0.8 LSB, 160 above |

A start of +15 ps, as the bench runs it, therefore reaches the flag within 120 cycles at every corner.
A -15 ps start with the DCO more than 0.7 LSB slow (0.8 LSB at ss and ff) does not, because the slow
DCO adds to the phase error and the pull-in still holds runs longer than 8 after cycle 80. With
41-cycle windows the flag comes at 123, or 164 for a -15 ps start 0.8 LSB slow or more at tt.

The figures are from `python3 -m azq.bbloop --fit ../tests/cases/bbloop_fit_CORNER.json --dfp-scale
1.4744 --ki 3 --start-error -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0`.

The logic forms the tracking Ki from the estimator's ki_first, so that Ki K_F stays near its tt value at
any operating point. The gains for the RTL are:

| ki_sel | Ki at ki_first = KI_REF (1/64 LSB) | use |
|---|---|---|
| 0 | 3 | tracking |
| 1 | 2 | lower gain |
| 2 | 8 | the gain of commit 29b8d21 |
| 3 | 16 | the loop bench's ten-cycle runs |

with Ki = (ki_nominal x ki_first + KI_REF / 2) / KI_REF, at least 1, KI_REF = 144 and the preset's
ki_first KI_NOMINAL = 144, both unchanged.

## Acquisition schedule

ACQUIRE halves Ki and Kp at each gear. With the tracking Ki at 3/64 LSB the schedule takes eight gears
of 32, 8 (six times) and 24 cycles, which keeps its 104 cycles and ends on Ki = ki_first >> 7 (4/64 LSB
at 144) with no Kp, one step above the tracking gain. From starts of -46 to +46 LSB of frequency and
-500 to +500 ps of phase the flag comes at the end of ACQUIRE (cycle 105) at every corner, and the phase
error over the next 100 cycles stays within 1.3 ps (tt), 1.5 ps (ss) and 1.4 ps (ff) peak to peak.
The six-gear schedule of commit 29b8d21 also locks at 105 but ends on 16/64 LSB and Kp 2 LSB. These
figures are from `--acq 144 32 8 8 24` with the tracking gains above.

## Carries

The carry cases start locked 7 LSB inside the fine window and let the DCO drift by 14 LSB at 0.5, 1, 2
and 4 MHz/us, so the loop carries once against a stored step of 121 LSB. The true steps are the least
and largest measured at any corner (120.0 and 122.2 LSB) and 2 LSB beyond each. Until the stored step
has been measured a carry therefore lands up to 3.2 LSB off, which at ss is 2.8 MHz and moves the
phase by 2.8 ps a cycle.

The aid after a carry runs for TRIM_WIN = 48 cycles:

| parameter | value | action |
|---|---|---|
| KI_CARRY | 8/64 LSB at KI_REF (ki_first / 18) | integral step from the carry to the end of the window |
| landing trim | 1 LSB, once | the integral moves one more LSB with the first sign that has seen the carry |
| KP_LAND | 2 LSB | F against the sign from that sign up to the first reversal |
| KP_CARRY | 1 LSB | F against the sign for the rest of the window |

The sign used on the update right after the carry was decided at the edge that wrote the new code,
before the code reached the DCO, so it says nothing about the landing and the aid gives it neither trim
nor offset. The next sign is the first to have seen the landing. It comes two reference cycles after
the carry, when the phase has already moved by about 1.9 cycles of the landing error (5 ps at ss for
3.2 LSB). That sign moves F by 3 LSB at once, the trim and the offset together, which takes up most of
the error, and the offset holds 2 LSB until the phase has come back through zero. The bank and the
offset pull the phase back while the raised Ki takes up the rest. At the first reversal the offset
falls to 1 LSB, so the landing's 2 LSB does not set the amplitude of the ring that follows.

The table gives the worst peak-to-peak phase error from 50 cycles before the drift and the longest
sign run after the carry, over the four drift rates, with the Df_P of the resized cell.

| corner | true step (LSB) | carry down | carry up |
|---|---|---|---|
| tt | 120.0 | 4.1 ps, 9 | 4.2 ps, 10 |
| tt | 122.2 | 4.7 ps, 8 | 4.2 ps, 10 |
| tt | 118.0 | 5.5 ps, 11 | 5.6 ps, 12 |
| tt | 124.2 | 6.4 ps, 13 | 5.7 ps, 11 |
| ss | 120.0 | 6.8 ps, 9 | 5.5 ps, 7 |
| ss | 122.2 | 6.6 ps, 7 | 5.7 ps, 9 |
| ss | 118.0 | 6.8 ps, 10 | 6.8 ps, 19 |
| ss | 124.2 | 8.2 ps, 11 | 7.7 ps, 11 |
| ff | 120.0 | 4.3 ps, 13 | 4.7 ps, 19 |
| ff | 122.2 | 5.5 ps, 24 | 4.8 ps, 7 |
| ff | 118.0 | 5.7 ps, 11 | 6.2 ps, 11 |
| ff | 124.2 | 6.7 ps, 11 | 6.2 ps, 12 |

Every case is within 10 ps and every run under the lock detector's limit of 32. The worst is 8.2 ps
(ss, 124.2 LSB, carry down). The landing move is taken whatever the error, so a carry at a step that
has been measured (121.0 LSB against 121) rings as much as one at the measured steps: 5.2, 6.9 and
6.5 ps at tt, ss and ff. With Df_P scaled as for the gain choice (1.4744 times the fitted) the worst is
8.5 ps with runs of up to 23.

The aid holds the bar with some margin against the loop's other figures. Over the same cases, the
worst at 2 LSB beyond and at the measured steps (ps) and the longest run at each corner are:

| condition | tt | ss | ff |
|---|---|---|---|
| as above | 6.4 / 4.7, 13 | 8.2 / 6.8, 19 | 6.7 / 5.5, 24 |
| Df_P 0.8 times | 6.7 / 5.0, 19 | 8.6 / 5.9, 12 | 7.0 / 5.1, 17 |
| Df_P 1.25 times | 5.7 / 5.4, 19 | 7.2 / 5.8, 11 | 6.7 / 5.4, 21 |
| K_F of the dco bench (0.728, 0.871, 0.545 MHz/LSB) | 6.6 / 6.6, 17 | 7.6 / 5.9, 12 | 4.6 / 3.2, 17 |
| bbpd offset +1 ps | 6.0 / 4.8, 23 | 8.4 / 6.4, 18 | 6.8 / 5.6, 18 |
| bbpd offset -1 ps | 6.4 / 4.9, 12 | 8.2 / 6.2, 18 | 6.8 / 5.0, 19 |
| bbpd dead zone 0.5 ps | 7.2 / 8.2, 21 | 9.1 / 8.9, 20 | 7.7 / 8.4, 35 |

A dead zone of 0.5 ps keeps the phase within 10 ps but lets a run at ff reach 35, past the limit of 32,
though inside the doubled limit of 64 that the lock detector applies for 96 cycles after a carry.

### Landings tried

Each line is the worst over the same cases at each corner, at 2 LSB beyond and at the measured steps
(ps), and the longest run.

| aid after a carry | tt | ss | ff |
|---|---|---|---|
| none, tracking Ki only | 202 / 12.7, 239 | 2444 / 12.1, 439 | 2338 / 12.6, 449 |
| commit 09775d0: KP_CARRY 1 LSB from the carry, one trim after 3 equal signs, Ki 12/64 | 10.5 / 5.3, 19 | 13.7 / 6.3, 18 | 11.5 / 4.8, 20 |
| the same without the offset on the sign right after the carry, trim after 3 | 10.4 / 4.7, 19 | 12.2 / 5.1, 18 | 11.5 / 5.0, 20 |
| 2, 1, 1/2 and 1/4 LSB with the sign on the four signs after the carry | 20.3 / 6.8, 32 | 25.4 / 8.3, 30 | 26.9 / 7.3, 30 |
| the same from the first sign that has seen the carry | 12.3 / 10.0, 21 | 10.8 / 12.7, 19 | 13.3 / 11.1, 21 |
| trim at the first sign that has seen the carry, offset 1 LSB, Ki 12/64 | 8.5 / 4.1, 18 | 10.3 / 5.4, 17 | 9.3 / 4.4, 20 |
| the same with KP_LAND 2 LSB | 6.5 / 4.8, 15 | 8.5 / 7.4, 16 | 6.8 / 5.3, 20 |
| KP_LAND 2 LSB, Ki 8/64 (chosen) | 6.4 / 4.7, 13 | 8.2 / 6.8, 19 | 6.7 / 5.5, 24 |
| KP_LAND 3 LSB, Ki 8/64 | 6.0 / 6.7, 18 | 7.6 / 8.2, 19 | 7.4 / 6.1, 19 |
| KP_LAND 2 LSB, Ki 6/64 | 5.9 / 4.7, 15 | 7.4 / 6.8, 16 | 6.6 / 5.4, 27 |

The aid of commit 09775d0 lost much of its effect on the sign right after the carry. Where that sign
went against the landing error, its 1 LSB offset added to the error for a cycle (ss, 124.2 LSB, carry
up at 2 MHz/us: 5.2 LSB for one cycle and 13.1 ps), and the trim waited for a run of 3 signs. The
successive approximation does not converge, because the sign reads the phase, not the frequency. The
phase keeps its sign for several cycles after the frequency has been put right, so every step goes the
same way and F moves by up to 3.75 LSB whatever the error. At the measured steps a 1 LSB landing
becomes a 2-3 LSB one. The raised Ki matters less once the landing move takes up most of the error. 8/64 LSB rings a
little less than 12/64 at ss, and 6/64 lets the runs at ff reach 27.

The drift must stay below the tracking slew, Ki K_F a cycle (8.2 MHz/us at tt). At 12 MHz/us the model
loses hundreds of ps at every corner.

The carry table and the first table of conditions are from `python3 -m azq.bbloop --fit
../tests/cases/bbloop_fit_tt.json --fit ../tests/cases/bbloop_fit_ss.json --fit
../tests/cases/bbloop_fit_ff.json --dfp 0.596 0.674 0.461 --ki 3 --ki-carry 8 --trim-win 48 --carry 118.0
120.0 122.2 124.2 --drift 0.5 1 2 4` (and `--carry 121.0` for the measured step, `--dfp-scale 1.4744`
without --dfp for the gain choice's Df_P). The other conditions and the trials were run with the same
model and cases in a script outside the tree (the trials of other landings by overriding the aid's
step and offset cycle by cycle, the aid of commit 09775d0 with that commit's model).

![Settling and a carry with the present gains and carry aid](../img/loop_model_gains.png)

The figure is from the model with the carry aid of commit 0336389 and the dco bench's Df_P of the 0.84 LSB
cell, made from tools/ by `python3 -m azq.bbloop --fit ../tests/cases/bbloop_fit_tt.json --fit
../tests/cases/bbloop_fit_ss.json --fit ../tests/cases/bbloop_fit_ff.json --dfp 0.596 0.674 0.461 --ki 3
--ki-carry 8 --trim-win 48 --png ../doc/img/loop_model_gains.png`. The left half shows +15 and -15 ps
starts with no start error and the lock flag's window closing at cycle 120, and the right half shows a
carry up against a true step of 124.2 LSB. The grey band is 10 ps peak to peak.

## What was run

The figures of this note are from the model. The carry aid has been run on the logic bench's
behavioural DCO (Logic, Carry cases), not on the circuit. The tracking gains have not yet been run on
the circuit, and the settling runs of the bench with Df_P near 0.6 MHz and Ki 3/64 LSB will test them.
The fits for ff come from a loop bench whose settling run failed its operating point, so ff has no
measured trace.
