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
TRIM_WIN cycles after a carry F is also offset by KP_CARRY LSB against the sign, a run of TRIM_RUN equal
signs moves the integral one more LSB, once, and the integral steps by the raised Ki. The stored step is
updated from the integral's mean over cycles 16 to 47 after the carry.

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
default. The inputs are the fitted K_F, Df_P, tck2up and fine settling of a loop bench's fit.json, the
gains as the logic forms them, and the start. The DCO's noise, the latch's metastability and supply
effects are not modelled.

The model's C, F and lock flag were compared once with the logic's RTL in iverilog, driven by the
model's own signs, over 1200 cycles of a preset start at Ki 8/64 LSB and TRIM_WIN 32 with a drift that
forces one carry down, and again with one carry up. C and F agree at every cycle, through the carry,
the landing trim and the step measurement, and the flag rises at the same cycle. With DIV's edge 25 ps
ahead of REFCK's the RTL's windows are 40 cycles long, and with it 10 ps behind they are 41. That
testbench is not kept in the tree.

| parameter | tt | ss | ff |
|---|---|---|---|
| K_F (MHz/LSB) | 0.699 | 0.872 | 0.746 |
| Df_P as fitted (MHz) | 0.407 | 0.481 | 0.448 |
| Df_P for the gain choice (MHz) | 0.600 | 0.709 | 0.660 |
| tck2up (ps) | 47.7 | 69.1 | 34.7 |
| t_F, fine settling (ps) | 253 | 450 | 252 |

The fitted figures are from the whole CI on a clean clone of commit 29b8d21 (loop bench, fit.json at
each corner). The gain choice scales Df_P by 1.4744 at every corner, so that tt reads 0.600 MHz as the
DCO's proportional cell is to give (Azorq architecture, Blocks and ports).

The model runs from tools/ (or with PYTHONPATH=tools) and prints the settling, carry and acquisition
figures for one or more fits:

    python3 -m azq.bbloop --fit FIT.json [--dfp-scale S] --ki KI [--ki-carry KIC] [--trim-win N]
        [--start-error LSB ...] [--carry STEP ...] [--drift MHZ_PER_US ...] [--acq KI_FIRST FIRST GEAR GEARS LAST]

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
and largest measured at any corner (120.0 and 122.2 LSB) and 2 LSB beyond each. The aid after a carry
runs for TRIM_WIN = 48 cycles with KP_CARRY = 1 LSB, one trim of 1 LSB after 3 equal signs, and Ki
raised to 12/64 LSB at KI_REF (ki_first / 12), which is about (Df_P + 2 K_F) / 16 at every corner
(11.4, 11.3 and 11.5/64 LSB). The table gives the worst peak-to-peak phase error from 50 cycles before
the drift and the longest sign run after the carry, over the four drift rates.

| corner | true step (LSB) | carry down | carry up |
|---|---|---|---|
| tt | 120.0 | 4.0 ps, 7 | 4.3 ps, 7 |
| tt | 122.2 | 4.0 ps, 13 | 4.2 ps, 10 |
| tt | 118.0 | 9.5 ps, 17 | 10.0 ps, 17 |
| tt | 124.2 | 8.9 ps, 14 | 9.3 ps, 15 |
| ss | 120.0 | 5.5 ps, 9 | 5.8 ps, 6 |
| ss | 122.2 | 6.2 ps, 8 | 5.6 ps, 9 |
| ss | 118.0 | 12.0 ps, 18 | 12.3 ps, 18 |
| ss | 124.2 | 13.3 ps, 18 | 13.7 ps, 17 |
| ff | 120.0 | 4.5 ps, 7 | 5.1 ps, 7 |
| ff | 122.2 | 4.2 ps, 9 | 5.6 ps, 10 |
| ff | 118.0 | 10.2 ps, 16 | 9.1 ps, 15 |
| ff | 124.2 | 9.1 ps, 14 | 11.2 ps, 17 |

Every run stays well under the lock detector's limit of 32. The measured steps are held within 6.2 ps
at every corner. Two LSB beyond them ss reads up to 13.7 ps and ff up to 11.2 ps, so the 10 ps bar is
not met there. A 3.2 LSB landing is 2.8 MHz at ss, four times Df_P, and the phase runs 9-10 ps before
the bank, the offset and the trim take it back. No setting of the aid found holds it, and the best over
KI_CARRY 8-20, KP_CARRY 1-2, TRIM_RUN 3-5, TRIM_MAX 1-2, TRIM_WIN 48-64 and a trim of 1-3 LSB gives
11.3 ps. Without the aid, at the same tracking Ki (TRIM_WIN 32, Ki not raised), the steps of 118.0 LSB
give 29.8 and 30.9 ps with runs of 109 and 110 at ss and 4 MHz/us, so the lower tracking Ki needs the aid.

The drift must stay below the tracking slew, Ki K_F a cycle (8.2 MHz/us at tt). At 12 MHz/us the model
loses hundreds of ps at every corner.

The figures are from `python3 -m azq.bbloop --fit ../tests/cases/bbloop_fit_CORNER.json --dfp-scale
1.4744 --ki 3 --ki-carry 12 --trim-win 48 --carry 118.0 120.0 122.2 124.2 --drift 0.5 1 2 4`.

![Settling and a carry with the chosen gains](../img/loop_model_gains.png)

The figure is made from the model by `python3 -m azq.bbloop --fit ../tests/cases/bbloop_fit_tt.json
--fit ../tests/cases/bbloop_fit_ss.json --fit ../tests/cases/bbloop_fit_ff.json --dfp-scale 1.4744 --ki 3
--ki-carry 12 --trim-win 48 --png ../doc/img/loop_model_gains.png`. The left half shows +15 and -15 ps
starts with no start error and the flag at 120, and the right half shows a carry up against a true step of
124.2 LSB at 1 MHz/us. The grey band is 10 ps peak to peak.

## What was run

Only the model was run for this note. The gains chosen here have not yet been run on the circuit, and
the settling runs of the bench with Df_P near 0.6 MHz and Ki 3/64 LSB will test them. The fits for ff
come from a loop bench whose settling run failed its operating point, so ff has no measured trace.
