# Logic

The logic runs on REFCK (250 MHz) and writes the DCO's range R, coarse code C and fine code F. It finds
the code for M by counting the divided DCO, never at its fastest codes, then closes a bang-bang
proportional-integral loop whose proportional path is the DCO's own switched load, driven by the BBPD
latch with no logic in between. The logic holds the integral path, the counters, the lock detector and
the sequencer that ties them together. It is synthesisable SystemVerilog in rtl/.

| file | module | job |
|---|---|---|
| rtl/azorq_logic.sv | azorq_logic | top; reset release synchronised to REFCK; BBPD sign taken on REFCK's falling edge |
| rtl/azorq_seq.sv | azorq_seq | sequencer |
| rtl/azorq_fcnt.sv | azorq_fcnt | counter of a divided clock over 16, 32 or 64 reference cycles (DIV4 for calibration, DIV for the slip monitor) |
| rtl/azorq_est.sv | azorq_est | line fit, secant, floor code for 5.0 GHz, first acquisition gain; one restoring divider |
| rtl/azorq_bbf.sv | azorq_bbf | integral path on one code, acquisition schedule, sigma-delta, carries and the stored coarse step |
| rtl/azorq_lock.sv | azorq_lock | slip monitor, lock and loss of lock |
| rtl/azorq_cosim.sv | azorq_cosim | wrapper for ngspice's d_cosim |

## Codes

C (0..31) and F (0..127) form one code, C times the coarse step plus F. The 128 fine codes span 1.06
coarse steps as drawn, so a coarse step is 121 fine LSB (parameter RATIO). C = 31 is the slowest code of
a range and R = 0 the slowest range. Reset, OFF and ERR_CAL write the slowest setting, R = 0, C = 31,
F = 127.

## Calibration

While counting, the divider runs with every cell dividing by 2 (cnt = 1) and the counter takes DIV4
edges over a window that opens and closes on REFCK's falling edge. A count K over W reference cycles
gives f = 4 K 250 MHz / W. Counts are kept in units of a 64-cycle window, where the target is 16 M and
5.0 GHz is 320. F is 0 at the count codes.

| state | code | window | cycles |
|---|---|---|---|
| START | slowest, DCO enabled, counters held clear | | 3 |
| RANGE | C = 31 in R = 0, 1, 2, 3 in turn | 16 | 25 a range |
| COUNT C=31 | C = 31 in the chosen range | 32 | 41 |
| COUNT C=16 | C = 16 | 32 | 41 |
| FIT | | | 20 |
| COUNT at the estimate | the fitted code | 32 | 41 |
| CORRECT | secant | | 20 |
| COUNT at the estimate, repeated | the corrected code | 32 | 41 |
| CORRECT | second secant when the repeated count is 0.8 % off or more, then the divider restart | | 4 or 24 |
| ACQUIRE | phase loop on a fixed schedule, then the lock flag | | 106 |

RANGE takes the slowest range whose count at C = 31 reaches 5/8 of the target, or range 3 when none
does. The ranges step by about 1.3, so when a range above 0 is taken its full-load frequency lies between
0.63 and 0.82 of the target and its midscale code (C = 16) runs at most about 1.1 times the target.
Range 0 is taken at the fast corner, where its midscale code can run faster (3.84 GHz for a 3.0 GHz
target on the bench's ff table). No range count runs faster than the chosen midscale code, since every
range count is at full load in a range no faster than the chosen one.

FIT draws the line of period against code through (31, K31) and (16, K16). The code where it reaches the
target count Kt is

    code = ca + (cb - ca) Kb (Ka - Kt) / (Kt (Ka - Kb)),

worked as magnitudes and a sign in 12-bit operands with one restoring division (14 quotient bits,
rounded). An estimate more than one coarse code plus 30 LSB beyond a rail is ERR_CAL, and anything
closer is clamped. While the count at the estimate runs, the same divider gives the floor code for
5.0 GHz (Kt = 320, rounded up to a whole C) and the first acquisition gain (below).

CORRECT draws the secant through the estimate and whichever of C = 16 and C = 31 is farther, clamped to
the floor and the slowest code. The count is then taken once more at the corrected code. When it lies
within 0.8 % of the target the code stands, otherwise one more secant is drawn and taken without a
further count. A count held at a rail that still misses the target by more than one count is ERR_CAL,
so ERR_CAL means that no code of the range reaches M. The divider is then held two cycles in /M mode and
released on a REFCK rising edge, so it starts in a known phase.

## Acquisition

ACQUIRE is a proportional-integral phase loop run by the logic for exactly 104 cycles. Each cycle the
integral moves by Ki against the latest sign and F carries Kp more in the same direction. Kp is 8 Ki,
and both halve together on a fixed schedule.

| gear | cycles | Ki | Kp |
|---|---|---|---|
| 0 | 0-31 | Ki0 | 8 Ki0 |
| 1-4 | 12 each | Ki0 / 2 .. Ki0 / 16 | 8 Ki |
| 5 | 80-103 | Ki0 / 32 | 8 Ki |

Ki0 is set from the fine gain measured at the code, so that every corner and range gets the same step in
phase, about 7 ps a cycle squared: Ki0 = 51 K31 K16 / (Kt (K16 - K31)) sixteenths of an LSB, clipped to
1..16 LSB (8 LSB at a fine gain of 0.86 MHz/LSB). Kp0, about 56 ps a cycle, exceeds the largest residual
that the counts can leave (one count of 96 at M = 12 plus the secant error), so the loop slides from its
first reversal. In a discrete-time model of this loop (one cycle of latency, the proportional bank), the
phase stayed within 11 ps over the last 32 cycles and after, from any starting phase of 0 to 800 ps
(the divider restart leaves DIVR one to two DCO periods late), any residual within +-1.2 % and a fine
gain from 0.8 to 1.25 times its measurement. With Kp = 4 Ki the integral wound up while the
proportional step pulled in the starting phase, and the same model did not settle in the time allowed.

The lock detector watches the last 40 cycles of ACQUIRE. When its window ending there qualifies, the lock
flag rises as ACQUIRE ends, so the sequence from enable to the lock flag is fixed by construction: at most
4 range counts and two secants, 439 cycles (1.76 us), within one cycle per count of the counters'
synchronisers (at most 447 cycles). If the window does not qualify the loop goes to TRACK and the flag
waits for the next qualifying window.

## Tracking

In TRACK and LOCKED the proportional action is the DCO's own bank, apart from the cycles after a carry
(below), and the integral moves by

    Ki = ki_sel step x ki_first / 144

a cycle, in 1/64 LSB and rounded, at least 1/64. The ki_sel step is 1/16, 1/8 or 1/4 LSB (1/8 in the
co-simulation wrapper), and ki_first is the first acquisition gain, which the estimator sets in
inverse proportion to the fine gain measured at the code. A ki_first of 144 is the typical corner at
4 GHz, so there the integral takes the ki_sel step. The integral's step in frequency is therefore
nearly the same fraction of the frequency at every corner and range, as is the DCO's proportional step
(7.7e-5 to 1.09e-4 of f on the revision-3 tables). The ratio of the integral's step to the
proportional step, which sets the limit cycle, lies within 0.21 to 0.32 at the codes where the bench's
lock cases settle (1/8 LSB, worked from the tables and the estimator's formula), against 0.17 to 0.42
with a fixed 1/8 LSB. A preset start has no measurement and runs at ki_first = 144.

With a fixed 1/8 LSB the integral's step at ss in range 3 (1.17 MHz/LSB at C = 5) came to 0.42 of the
proportional step, and the loop's peak-to-peak phase error reached 13.7-19.2 ps there. The integral
carries 6 fractional bits, so the scaled Ki (6/64 to 11/64 LSB on the bench) is set to within one part
in 6 to 11. A first-order sigma-delta adds its fraction to F at the reference rate, so the DCO holds any
frequency between two fine codes with no slow toggle.

C moves only when the integral leaves [1, 126]. It lands one stored step away, so the frequency stays
continuous. The stored step starts at 121 LSB. After every carry in tracking, the integral's mean over
cycles 16 to 47 after the carry is compared with the landing, and the difference updates the step (kept
within 113..129 LSB). A later carry therefore lands within a fraction
of an LSB, and the 2 to 6 LSB that the window leaves on each side hold C from moving back.
Until the step has been measured, a carry can land up to 2 LSB off (the DCO's 121 +- 2), which the
integral alone removes only with a 10-15 ps excursion. So for 32 cycles after a carry F also moves by
one LSB against each sign (a digital proportional step of two to three times the DCO's own), and a run
of 3 equal signs in that time moves the integral one LSB more in the run's direction, once. Raising Ki
instead for those cycles made the excursion larger (10.7-21.9 ps over the three carry cases of the logic
bench, build/try/logic2-5), since the integral then overshoots. C is
never taken below the floor code or above 31.

## Lock and loss of lock

A slip monitor counts DIV against 32 reference cycles, window after window. The window's edges are on
REFCK's falling edge, 2 ns from the DIV edge in lock, so the count is exactly 32 unless a cycle slipped.
A window qualifies when it saw no slip, no run of more than 8 equal signs and an integral that moved by
at most 4 LSB. Loss of lock is a slip, a run of 32 equal signs (64 within 96 cycles of a carry) or the
code at a rail. A slip or a rail counts only from the end of the monitor's first window, which may open
before the divider runs, and a run counts only in LOCKED, since pulling in a start-up phase error takes
runs of about 30. Loss of lock, a new valid M or 2048 cycles in TRACK without lock start a new
calibration from START, with R and the code set to the slowest setting before counting resumes.

## Errors, disable and preset

| event | response |
|---|---|
| start with M outside 12..18 | ERR_M; the slowest setting stays; start = 0 or enable = 0 leaves it |
| M outside 12..18 while running | err_m asserted, the write refused; the loop, its code and the lock flag are unchanged |
| no code reaches M | ERR_CAL with the slowest setting; start = 0 or enable = 0 leaves it |
| enable = 0 at any step | OFF; both counters and the estimator are cleared, the counted-clock side too, so the next enable starts clean |
| preset = 1 at reset release | TRACK from preset_r, preset_c, preset_f with tracking gains; floor 0 |

M is registered before it is compared, so a change of M takes effect one cycle later.

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | REFCK |
| rst_n | in | asynchronous reset, released on the second rising edge |
| enable, start | in | enable runs the logic; enable with start starts a calibration |
| m[4:0] | in | division ratio, 12..18 |
| preset, preset_r, preset_c, preset_f | in | preset start |
| up | in | BBPD sign, 1 when the DCO is late |
| div, div4 | in | divider output (slip monitor) and f/4 while counting |
| ki_sel[1:0] | in | tracking Ki: 0 1/16, 1 1/8, 2 and 3 1/4 LSB a cycle |
| dco_en, r, c, f | out | DCO enable and code |
| cnt, div_rst | out | divider counting mode and reset |
| lock, err_m, err_cal, busy | out | status |
| state[3:0] | out | 0 OFF, 1 START, 2 RANGE, 3 COUNT C=31, 4 COUNT C=16, 5 FIT, 6 COUNT at the estimate, 7 CORRECT, 8 ACQUIRE, 9 TRACK, 10 LOCKED, 11 ERR_M, 12 ERR_CAL |

Every output is a flip-flop on REFCK's rising edge. The sign taken on the falling edge reaches the code
on the next rising edge, one reference cycle after the decision.

## Co-simulation in ngspice

`make logic-cosim` builds build/logic/azorq_cosim.so with ngspice's vlnggen (it names its output `.so`
for SystemVerilog sources, and the rule renames it). `make logic-cosim-check` runs rtl/tb/cosim_smoke.sp,
a preset start with UP = 1 for 200 ns and UP = 0 after, and checks the code it writes. The interface is
unchanged from the first logic.

```
.model azq_logic d_cosim simulation="/path/to/build/logic/azorq_cosim.so" delay=50p
alogic [div4 div up pf6 pf5 pf4 pf3 pf2 pf1 pf0 pc4 pc3 pc2 pc1 pc0 pr1 pr0 preset m4 m3 m2 m1 m0
+       start enable rst_n clk]
+      [st3 st2 st1 st0 busy err_cal err_m lock div_rst cnt f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0
+       r1 r0 dco_en] azq_logic
```

vlnggen lists a vector from its most significant bit down, so din[26] comes first and din[0] (clk) last.

| din | signal | dout | signal |
|---|---|---|---|
| 0 | clk | 0 | dco_en |
| 1 | rst_n | 2:1 | r |
| 2 | enable | 7:3 | c |
| 3 | start | 14:8 | f |
| 8:4 | m | 15 | cnt |
| 9 | preset | 16 | div_rst |
| 11:10 | preset_r | 17 | lock |
| 16:12 | preset_c | 18 | err_m |
| 23:17 | preset_f | 19 | err_cal |
| 24 | up | 20 | busy |
| 25 | div | 24:21 | state |
| 26 | div4 | | |

Each input comes from its own adc_bridge with its delays set, since the XSPICE default is 1 ns and a net
shared with another XSPICE input does not reach the co-simulated logic. Each output goes through a
dac_bridge and two inverters of ours before a block input. Verilator is two-state: tie every input, and
hold rst_n low for at least two REFCK rising edges, since with rst_n low from time 0 the reset acts on
the first rising edge. With a 10 ps d_cosim delay and 20 ps bridge edges the smoke deck measures 26 ps
from clk to the code.

In a preset start the state is TRACK (9) on the second REFCK rising edge after release and the code the
preset one edge later. LOCKED follows the first qualifying monitor window.

## Logic bench

benches/logic.sh builds rtl/tb/azorq_tb.sv with the logic in Verilator and runs it. The bench closes the
loop around an SV transcription of the model's equations. The DCO's period at a code is interpolated
linearly in F between its F = 0 and F = 127 tables for the corner, with the proportional step measured
at 4 GHz, 50 fs of uniform jitter on every half period and a fixed seed. The divider divides by the M
that the logic holds (or by 4 while counting), its first edge comes M input cycles after release and
DIVR one input cycle later, and the BBPD samples DIVR at REFCK's rising edge with a 100 ps latch delay.

The tables are rtl/tb/azorq_dco_tables.svh, generated from the dco bench's JSON files by
tools/azq/gen_tables.py (`make logic-tables`). The include's first line names the command that made it,
and the bench regenerates it and stops if it differs. The tables are the revision-3 DCO's, as measured
by the dco bench on the schematic at tt, ss and ff (tests/cases/dco_tables_{tt,ss,ff}.json). At the
4 GHz code the fine gain is 0.74, 0.94 and 0.80 MHz/LSB and the proportional step 0.40, 0.47 and
0.44 MHz at tt, ss and ff (dco bench runs build/try/dco2-1, dco2-3 and dco2-2, schematic). The fine gain rises to 1.18 MHz/LSB at ss in range 3 at C = 5 (4.52 GHz).

Figures below are from `signoff sim signoff/azorq.toml logic --out build/try/logic2-8` (0.37 minutes,
most of it the Verilator build), on the logic bench's behavioural DCO, not on transistors. The bench
prints each case and the lines `sequence_cycles`, `failures` and `cases`. Every one of the 55 cases
passes, and the largest peak-to-peak phase error is 7.8 ps (phase_2_ss_m18).

| cases | result |
|---|---|
| lock at M = 12, 16, 18 on the tt, ss and ff tables (9) | estimate error -0.06..+0.64 %, 343-421 cycles from enable to lock, phase error 2.3-6.1 ps peak-to-peak over 400 cycles, no C move; at ss every M locks in range 3 |
| the DCO started at 7 other phases of the reference, tt M = 13, ss M = 18, ff M = 15 (21) | estimate error -0.50..+0.18 %, 343-421 cycles, 2.2-7.8 ps peak-to-peak (ss 4.3-7.8) |
| the DCO moves +-1.5 % after the first secant, ss M = 18 and tt M = 12 (4) | second secant taken; estimate error -0.45..+0.38 %; 441 cycles at ss, the worst of the bench; 2.9-5.8 ps peak-to-peak |
| fastest range just reaching 4.53 GHz, M = 18 | locks at C = 0, 420 cycles, 3.9 ps peak-to-peak |
| ff, M = 18, divider dropping pulses above 5.5 GHz | locks; highest count 5.02 GHz, the midscale count in range 1 |
| floor of 20 (ff table scaled so that 5.0 GHz sits at C = 20), M = 18 | floor 20, locks at C = 25; highest count 5.43 GHz |
| ff, preset at R = 3, C = 0 (13.8 GHz) with a divider dropping pulses | the slips send it to the slowest setting, then it calibrates and locks; nothing counted above 4.02 GHz after that |
| ERR_M at M = 11 and 19 | ERR_M, slowest setting |
| M = 19 for 200 cycles while locked | err_m asserted, lock and code held, M kept at 16; err_m clears when M returns |
| lines that reach neither 4.5 GHz (M = 18) nor down to 3.0 GHz (M = 12) | ERR_CAL, slowest setting |
| disable for 20 cycles during the C = 31 count at ff, M = 12, and for 2 cycles at tt, M = 16 | clean calibration and lock, no ERR_CAL |
| 3 % frequency step in lock, up and down | loss of lock 0.16 us after the step, lock again 1.73 us after it |
| M 16 -> 17 -> 16 while locked | lock drops, calibrates and locks at each M, 391-393 cycles |
| preset start with the target at F = 1, 126, 64, starting 15 ps or -20 ps off | lock after 79-279 cycles, no C move, 3.6-5.1 ps peak-to-peak |
| true coarse step of 119, 121 and 123 LSB, drift of 40 LSB across a band edge and back over 20 us | lock held, C moved once each way, 6.0, 5.8 and 6.4 ps peak-to-peak across both carries; stored step 118.94, 120.81, 122.81 |

The worst sequence, 441 cycles, was 4 range counts and two secants. With the first integral sign
reversed (tests/faults/logic_integral_sign.patch applied to a copy of the tree, same command with
`--out build/try/logic2-f2`), 51 of the 55 cases fail.

Before the tracking Ki followed the fine gain (fixed 1/8 LSB, 4 fractional bits, no proportional step
after a carry), the same bench on the same tables failed 7 cases: lock_ss_m16 13.7 ps, phase_1, 2, 4
and 5 of ss M = 18 up to 19.2 ps, residual_plus_1p5_ss_m18 16.5 ps and carry_123_drift_both_ways
11.0 ps (build/try/logic2-1). Scaling Ki alone (build/try/logic2-2, reference gain 128) brought the ss
cases to 3.3-8.8 ps and left carry_123_drift_both_ways at 13.0 ps, which the proportional step after a
carry brought to 7.5 ps (build/try/logic2-6). A reference gain of 144 in place of 128 (build/try/logic2-8)
lowered the worst case from 8.8 to 7.8 ps.

The carry cases depend on the jitter sequence that the earlier cases leave. With three carry cases
added ahead of them in a copy of the bench (Verilator build of rtl/ and the copy, not committed), 119,
121 and 123 LSB gave 4.8, 7.1 and 8.3 ps. Steps outside 121 +- 2 LSB are not held: 117 LSB gave
20.2 ps, and 116 and 125 LSB lost lock with C carrying back and forth. Three trims after a carry in
place of one held lock at 116 and 125 LSB (19.2 and 17.5 ps) but took 123 LSB to 9.1 ps, so the
logic keeps one. The revision-3 DCO's measured coarse step spans 115.8-122.2 LSB, beyond the 121 +- 2
that the logic relies on.

On the first DCO's tables, before the landing trim, the carry cases gave 12-15 ps (119 LSB) and 10-14 ps (123 LSB) over five seeds
at a tracking Ki of 1/8, with sign runs of up to 32 after the first carry. The trim brought them to
4.6-7.1 and 5.4-7.2 ps, and the correct step of 121 LSB from 2.8-3.1 to 3.6-5.0 ps. These five-seed
figures were run on the bench with its seed varied and are not part of the committed bench.

## Reset test

benches/reset.sh runs rtl/tb/azorq_reset_tb.sv in Icarus (iverilog -g2012). It checks every output for
X or Z right after reset asserts (before any clock edge), during reset and after release, checks the
reset values (the slowest setting, div_rst = 1, state OFF), and then runs a whole calibration at M = 16
on a DCO line per range, checking every output bit at every falling edge until 64 cycles after lock.
`signoff sim signoff/azorq.toml reset --out build/try/logic2-r3` (0.02 minutes): unknown_outputs = 0,
wrong_reset_values = 0, calibration_locked = 1 (lock after 432 cycles).

## Synthesis

`make logic-synth` (yosys, read_slang, generic cells) passes with about 8050 cells, most of them the
estimator's multipliers and divider. To read every file of rtl/, name the top:
`yosys -p "read_slang --top azorq_logic rtl/*.sv; synth -top azorq_logic"`. The clocks are REFCK (both
edges), DIV4 (calibration counter, up to 1.4 GHz) and DIV (slip monitor, 250 MHz in lock). Each
counter's counted-clock side is cleared asynchronously by a REFCK flip-flop (abort). The logic has not
been through the OpenROAD flow here.

## Not built, and departures from the plan

- Not built: azorq_regs (register block), azorq_dsar (duty SAR) and the TRIM state. The tracking gain is
  a port (ki_sel), not a register.
- Kp is 8 Ki rather than about 4 Ki, for the reason given under Acquisition.
- The landing trim and the one-LSB proportional step after a carry, and the doubled run limit within
  96 cycles of a carry, are additions to the carry scheme; without them a 2 LSB landing error gives
  10-15 ps and runs near the loss-of-lock limit.
- The tracking Ki follows the measured fine gain rather than being a fixed register value, for the
  reason given under Tracking.
- A new M while locked runs the whole calibration again rather than rescaling the stored line with one
  count, since the range may change with M.
