# Logic

The logic runs on REFCK (250 MHz) and writes the DCO's range R, coarse code C and fine code F. It finds
the code for M by counting the divided DCO, never at its fastest codes, then closes a bang-bang
proportional-integral loop whose proportional path is the DCO's own switched load, driven by the BBPD
latch with no logic in between. Once locked, it can trim the output buffers' duty. The logic holds the
integral path, the counters, the lock detector, the duty SAR and the sequencer that ties them together.
It is synthesisable SystemVerilog in rtl/.

| file | module | job |
|---|---|---|
| rtl/azorq_logic.sv | azorq_logic | top; reset release synchronised to REFCK; BBPD sign taken on REFCK's falling edge |
| rtl/azorq_seq.sv | azorq_seq | sequencer |
| rtl/azorq_fcnt.sv | azorq_fcnt | counter of a divided clock over 16, 32 or 64 reference cycles (DIV4 for calibration, DIV for the slip monitor) |
| rtl/azorq_est.sv | azorq_est | line fit, secant, floor code for 5.0 GHz, first acquisition gain; one restoring divider |
| rtl/azorq_bbf.sv | azorq_bbf, azorq_bbf_next | integral path on one code, acquisition schedule, sigma-delta, carries, carry aid and the stored coarse step; the next state for one value of the sign |
| rtl/azorq_lock.sv | azorq_lock | slip monitor, lock and loss of lock |
| rtl/azorq_dsar.sv | azorq_dsar | duty SAR of the four output buffers (Azorq duty SAR) |
| rtl/azorq_cosim.sv | azorq_cosim | wrapper for ngspice's d_cosim, trim held off |
| rtl/azorq_cosim_trim.sv | azorq_cosim_trim | the duty SAR alone for d_cosim |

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
| TRIM | duty SAR after LOCKED, with trim_en; the loop tracks on | | 962 |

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
waits for the next qualifying window, 40 cycles later.

## Tracking

In TRACK and LOCKED the proportional action is the DCO's own bank, apart from the cycles after a carry
(below), and the integral moves by

    Ki = (ki_sel step x ki_first + 72) / 144

a cycle, in 1/64 LSB, rounded to the nearest and at least 1/64. The ki_sel step is given in the table
below, and ki_first is the first acquisition gain, which the estimator sets in inverse proportion to the
fine gain measured at the code. A ki_first of 144 (KI_REF) is the typical corner at 4 GHz, so there
the integral takes the ki_sel step. The integral's step in frequency is therefore nearly the same
fraction of the DCO's proportional step at every corner and range. A preset start has no measurement
and runs at ki_first = 144.

| ki_sel | step at KI_REF (1/64 LSB) | use |
|---|---|---|
| 0 | 3 | nominal tracking gain |
| 1 | 2 | lower gain, for a proportional step under about 0.55 MHz at tt |
| 2 | 8 | the gain of the first loop |
| 3 | 16 | the loop bench's ten-cycle comparison |

The nominal gain keeps Ki K_F within Df_P / 16 with the integral's delay of one cycle counted: at tt,
3/64 LSB at 0.70 MHz/LSB is 0.033 MHz a cycle against 0.0375 MHz for a proportional step of 0.60 MHz
(loop model of the revision-4 gains, tools/azq/bbloop.py, on the fits of the whole CI run of commit
29b8d21 with the proportional step scaled to 0.60 MHz at tt). Each half-swing of the bang-bang loop
then removes most of its excursion. The scaled gain and the carry aid's gain are registered, so their
dividers are off the loop's path. Both settle long before the loop runs, since ki_first is written
during the count at the estimate and ki_sel is static. The integral carries 6 fractional bits. A
first-order sigma-delta adds its fraction to F at the reference rate, so the DCO holds any frequency
between two fine codes with no slow toggle.

### Carries

C moves only when the integral leaves [1, 126]. It lands one stored step away, so the frequency stays
continuous. The stored step starts at 121 LSB. After every carry in tracking, the integral's mean over
cycles 16 to 47 after the carry is compared with the landing, and the difference updates the step (kept
within 113..129 LSB). A later carry therefore lands within a fraction of an LSB, and the 2 to 6 LSB that
the window leaves on each side hold C from moving back. C is never taken below the floor code or above 31.

Until the step has been measured, a carry lands up to the DCO's spread of coarse steps off (120.0 to
122.2 LSB measured, against the stored 121), and the carry cases go 2 LSB beyond that. The tracking Ki
alone leaves such a landing error to ring for longer than the lock detector's run limit, so a carry aid
runs for CARRY_WIN = 48 cycles after every carry in tracking:

| parameter | value | action |
|---|---|---|
| KI_CARRY | 8/64 LSB at KI_REF, scaled by ki_first as the tracking Ki | integral gain in place of the tracking Ki, from the carry on |
| landing trim | 1 LSB, once | the first sign that has seen the carry moves the integral one more LSB |
| KP_LAND | 2 LSB | F moves against each sign, from that sign up to the sign's first reversal |
| KP_CARRY | 1 LSB | F moves against each sign for the rest of the window |

The sign used on the update right after a carry was sampled at the edge that wrote the new code, before
the DCO had it, so it gets neither the trim nor the offset. The next sign is the first that has seen
the landing, and with it F moves by 3 LSB at once. The offset is a digital proportional step beside the
DCO's own bank, and it drops to 1 LSB at the first reversal so that it does not set the ring that
follows. A new carry restarts the aid. The loop model gives 8.2 ps at worst for a first carry at 2 LSB
beyond the measured steps, against 13.7 ps with the aid of commit 09775d0 (Loop gains, Carries).

The RTL follows the loop model cycle by cycle. From a preset start with a drift that carries once down
and once up, driven by the signs that the model gives for true steps of 118.0, 121.0 and 124.2 LSB, C,
F and the lock flag agree at each of 1200 cycles (iverilog against tools/azq/bbloop.py at ki_sel 0, a
check outside the tree).

## Lock and loss of lock

A slip monitor counts DIV against 32 reference cycles, window after window. The window's edges are on
REFCK's falling edge, 2 ns from the DIV edge in lock, so the count is exactly 32 unless a cycle slipped.
A window qualifies when it saw no slip, no run of more than 8 equal signs and an integral that moved by
at most 4 LSB. Loss of lock is a slip, a run of 32 equal signs (64 within 96 cycles of a carry, twice
the carry aid's window) or the code at a rail. A slip or a rail counts only from the end of the
monitor's first window, which may open before the divider runs, and a run counts only in LOCKED, since
pulling in a start-up phase error takes runs of about 30. Loss of lock, a new valid M or 2048 cycles in
TRACK without lock start a new calibration from START, with R and the code set to the slowest setting
before counting resumes.

## Trim

With trim_en high, LOCKED goes on to TRIM, where the duty SAR (Azorq duty SAR) trims the four output
buffers one after another. TRIM is LOCKED with the SAR running: the lock flag stays asserted, the loop
tracks with the tracking gains, and loss of lock, a new M and disable act as in LOCKED. The lock flag
rises in LOCKED before TRIM, so the lock time does not include the trim. When the SAR is done, TRIM
returns to LOCKED and the codes stand. The trim runs once a lock. It runs again after trim_en falls
and rises, after OFF, after a new M, and after any loss of lock that cut it short. A finished trim
is kept through a loss of lock at the same M, since the frequency comes back to the same value.

| event in TRIM | response |
|---|---|
| SAR done | LOCKED; codes kept; trim_err and trim_err_phase set if a phase ended at a rail |
| trim_en low | LOCKED at once; every code 16, error bits cleared, CLK stopped |
| enable low | OFF; every code 16 |
| loss of lock or a new M | START, as from LOCKED; every code 16; the SAR runs again after the next lock |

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
| ki_sel[1:0] | in | tracking Ki (Tracking), 0 for the nominal gain |
| trim_en | in | run the duty trim after lock (Trim) |
| dcd_out | in | the duty-cycle detector's OUT, asynchronous |
| dco_en, r, c, f | out | DCO enable and code |
| cnt, div_rst | out | divider counting mode and reset |
| lock, err_m, err_cal, busy | out | status; lock stays asserted in TRIM and busy is asserted there |
| state[3:0] | out | 0 OFF, 1 START, 2 RANGE, 3 COUNT C=31, 4 COUNT C=16, 5 FIT, 6 COUNT at the estimate, 7 CORRECT, 8 ACQUIRE, 9 TRACK, 10 LOCKED, 11 ERR_M, 12 ERR_CAL, 13 TRIM |
| dcd_clk, dcd_sel[1:0], dcd_chop | out | the detector's CLK, SEL and CHOP |
| trim[19:0] | out | the buffers' trim codes, phase p on trim[5p+4:5p] |
| trim_err, trim_err_phase[3:0] | out | duty-trim error and the phases that raised it |

Every output is a flip-flop on REFCK's rising edge. The sign taken on the falling edge reaches the code
on the next rising edge, one reference cycle after the decision.

## The sign's half cycle

The sign up_s is registered on REFCK's falling edge and the loop's state on the rising edge, so
whatever up_s feeds has half a cycle (2 ns). The integral, its carries, the sigma-delta, F, C, at_rail,
travel, the carry aid's offset and whether the sign continues the aid's landing run are therefore
worked out for both values of the sign from the registered state, over the whole cycle, by two
instances of azorq_bbf_next (one for up = 0, one for up = 1). The late sign only picks one of the two
results at the register inputs, and no cycle of loop delay is added. The pick is written as an AND-OR
of the two results rather than as a multiplexer. Synthesis merges two adders that feed one multiplexer
into one adder with multiplexed operands (yosys opt_share and share), which would put the sign back in
front of the carry chain. The lock detector's run counter takes up_s as the select between its
increment and 1, and the landing run's sign register takes it as its data on the first update after a
carry.

The change is exact. The logic bench printed the same figures, case for case and digit for digit, before
and after it with the gains of the time (build/try/rtl-0 and build/try/rtl-3, both
`signoff sim -j 1 signoff/azorq.toml logic --out DIR`).

`make logic-sta` synthesises the logic with yosys on the kit's slow libraries (ORFS asap7 platform, RVT,
SS, NLDM, with the flow's dont-use list) and times the netlist with OpenSTA inside OpenROAD. Its
constraints (tools/sta/logic.sdc) state REFCK at 250 MHz, DIV4 at 1.4 GHz and DIV at 250 MHz as
asynchronous clock groups, 0.8 ns of input and output delay on REFCK, and a 5 % derate (late 1.05,
early 0.95). The netlist is first timed as mapped, then after OpenROAD's repair_design (gate sizing for
slew and capacitance, with no placement and no wire load), as the flow's floorplan step does. Clocks are
ideal. The figures are the worst slack of each group.

| figure | before the change (commit 36c7252) | commit 30b5313 | commit 215a34a, with the landing run | with the duty SAR |
|---|---|---|---|---|
| sign_slack_ns, from up_s's register to any register | -0.774 (to f[6]) | 0.506 (to the sum that measures the stored step) | 0.742 (the same) | 0.558 (the same) |
| half_cycle_slack_ns, every path launched on the falling edge | -0.774 | 0.506 | 0.742 | 0.558 |
| full_cycle_slack_ns, every path launched on the rising edge | -0.369 (ki_sel through the gain's divider) | 1.069 (reset recovery of the falling-edge registers) | 1.077 | 1.006 (the same) |
| div4_slack_ns, the calibration counter at 1.4 GHz | 0.231 | 0.141 | 0.231 | 0.230 |
| cells, area | | 7916, 989 um2 | 7891, 984 um2 | 8248, 1030 um2 |

Every column comes from `make logic-sta`, the first on the RTL of commit 36c7252 (same command with
LOGIC_RTL set to a copy of those files and STA_DIR=build/try/rtl-sta-old/sta), the second on the RTL of
commit 30b5313 (STA_DIR=build/try/landing-sta-old/sta), the third on the RTL of commit 215a34a
(STA_DIR=build/try/dsar-sta-old/sta, the same figures as build/try/landing-sta) and the last on the RTL
with the duty SAR (STA_DIR=build/try/dsar-sta/sta). The duty SAR adds 357 cells and no path to the sign.
The sign's path is the same bbf path in both, and its 0.18 ns less slack comes from abc mapping the
larger netlist differently (another gate chain after up_s's register). The reset's fanout to the
falling-edge registers, which now also reaches the SAR's flip-flops, sets the full-cycle figure. The trial ORFS flow in the Azorq design review (DR-44) gave
-0.436 ns on the same path before the change, with the flow's own resizing. The ORFS flow itself
(placement, clock tree, routing) has not been run here, so logic_setup, logic_hold and logic_routing
remain open.

This yosys-abc stops on a segmentation fault in every command that reads the libraries' timing tables
(&nf, stime, buffer, upsize), so the script maps with abc's map and a 4 ns delay target instead of the
flow's speed script. The liberty files are passed in sorted order. With INVBUF ahead of SIMPLE the
merged library had no inverter, and abc dropped the clock inverters of the falling-edge registers
without an error, so tools/sta/logic_sta.tcl stops if the sign's register does not launch on the
falling edge.

## Co-simulation in ngspice

`make logic-cosim` builds build/logic/azorq_cosim.so with ngspice's vlnggen (it names its output `.so`
for SystemVerilog sources, and the rule renames it). `make logic-cosim-check` runs rtl/tb/cosim_smoke.sp,
a preset start with UP = 1 for 200 ns and UP = 0 after, and checks the code it writes. The wrapper
takes ki_sel from din[28:27], which are held at 0 for the nominal tracking gain.

```
.model azq_logic d_cosim simulation="/path/to/build/logic/azorq_cosim.so" delay=50p
alogic [ks1 ks0 div4 div up pf6 pf5 pf4 pf3 pf2 pf1 pf0 pc4 pc3 pc2 pc1 pc0 pr1 pr0 preset m4 m3 m2 m1 m0
+       start enable rst_n clk]
+      [st3 st2 st1 st0 busy err_cal err_m lock div_rst cnt f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0
+       r1 r0 dco_en] azq_logic
```

vlnggen lists a vector from its most significant bit down, so din[28] comes first and din[0] (clk) last.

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
| 28:27 | ki_sel | | |

Each input comes from its own adc_bridge with its delays set, since the XSPICE default is 1 ns and a net
shared with another XSPICE input does not reach the co-simulated logic. Each output goes through a
dac_bridge and two inverters of ours before a block input. Verilator is two-state: tie every input, and
hold rst_n low for at least two REFCK rising edges, since with rst_n low from time 0 the reset acts on
the first rising edge. With a 10 ps d_cosim delay and 20 ps bridge edges the smoke deck measures 26 ps
from clk to the code.

In a preset start the state is TRACK (9) on the second REFCK rising edge after release and the code the
preset one edge later. LOCKED follows the first qualifying monitor window.

azorq_cosim ties trim_en and dcd_out to 0, so the model and loop benches never enter TRIM and their
vectors are those above. The duty SAR has its own wrapper, azorq_cosim_trim, built by
`make logic-cosim-trim` into build/logic/azorq_cosim_trim.so, in which go stands for the sequencer's
TRIM state and clear for trim_en low. Its vectors are din[4:0] and dout[30:0]:

| din | signal | dout | signal |
|---|---|---|---|
| 0 | clk | 0 | dcd_clk |
| 1 | rst_n | 2:1 | sel |
| 2 | clear | 3 | chop |
| 3 | go | 23:4 | trim |
| 4 | dcd_out | 24 | busy |
| | | 25 | done |
| | | 26 | err |
| | | 30:27 | err_phase |

`make duty-sar` runs it on the transistor buffer and detector (Azorq duty SAR, Full SAR run).

## Logic bench

benches/logic.sh builds rtl/tb/azorq_tb.sv with the logic in Verilator and runs it. The bench closes the
loop around an SV transcription of the model's equations. The DCO's period at a code is interpolated
linearly in F between its F = 0 and F = 127 tables for the corner, with 50 fs of uniform jitter on
every half period and a fixed seed. UP = 1 takes the proportional load off. Its step is a fixed share of
the local fine LSB's period step, as the DCO's load cell gives (the model carries it as a fixed period
step in each range), so in fine LSB it is the same at every code. The divider divides by the M that the
logic holds (or by 4 while counting), its first edge comes M input cycles after release and DIVR one
input cycle later, and the BBPD samples DIVR at REFCK's rising edge with a 100 ps latch delay.

The tables are rtl/tb/azorq_dco_tables.svh, generated from the dco bench's JSON files by
tools/azq/gen_tables.py (`make logic-tables`). The include's first line names the command that made it,
and the bench regenerates it and stops if it differs. The tables are the DCO's as measured by the dco
bench on the schematic at tt, ss and ff with the 0.84 LSB proportional cell of commit 21ba17e
(build/try/prop-1 to prop-3, tests/cases/dco_tables_{tt,ss,ff}.json).

| corner | fine gain at the 4 GHz code (MHz/LSB) | proportional step (MHz) | proportional step (fine LSB) |
|---|---|---|---|
| tt | 0.728 | 0.596 | 0.82 |
| ss | 0.871 | 0.674 | 0.77 |
| ff | 0.545 | 0.461 | 0.85 |

The fine gain rises to 1.06 MHz/LSB at ss in range 3 at C = 3 (4.52 GHz), where every ss case at M = 18
locks.

Figures below are from `signoff sim -j 1 signoff/azorq.toml logic --out build/try/landing-6` (0.55 CPU
minutes, most of it the Verilator build), on the logic bench's behavioural DCO, not on transistors. The
bench prints each case and the lines `sequence_cycles`, `failures` and `cases`. Every one of the 59
cases passes, and the largest peak-to-peak phase error is 6.2 ps (carry_118_up_first, second carry).
The eight duty SAR cases that follow them (Azorq duty SAR, Logic bench) were added later. With them the
bench passes 67 of 67 (`--out build/try/dsar-4`, 1.07 CPU minutes), and the 59 cases above print the
same lines, digit for digit, as in build/try/landing-6.

| cases | result |
|---|---|
| lock at M = 12, 16, 18 on the tt, ss and ff tables (9) | estimate error -0.67..+0.45 %, 343-422 cycles from enable to lock, phase error 1.5-2.4 ps peak-to-peak over 400 cycles, no C move; at ss every M locks in range 3 |
| the DCO started at 7 other phases of the reference, tt M = 13, ss M = 18, ff M = 15 (21) | estimate error -0.32..+0.44 %, 343-421 cycles, 1.6-2.6 ps peak-to-peak |
| the DCO moves +-1.5 % after the first secant, ss M = 18 and tt M = 12 (4) | second secant taken; estimate error 0.00..0.33 %; 442 cycles at ss, the worst of the bench; 1.9-2.4 ps peak-to-peak |
| fastest range just reaching 4.53 GHz, M = 18 | locks at C = 0, 422 cycles, 2.1 ps peak-to-peak |
| ff, M = 18, divider dropping pulses above 5.5 GHz | locks; highest count 4.58 GHz, the midscale count in range 1 |
| floor of 21 (ff table scaled so that 5.0 GHz sits high in range 0), M = 18 | floor 21, locks at C = 27; highest count 5.37 GHz |
| ff, preset at R = 3, C = 0 (12.2 GHz) with a divider dropping pulses | the slips send it to the slowest setting, then it calibrates and locks; nothing counted above 4.07 GHz after that |
| ERR_M at M = 11 and 19 | ERR_M, slowest setting |
| M = 19 for 200 cycles while locked | err_m asserted, lock and code held, M kept at 16; err_m clears when M returns |
| lines that reach neither 4.5 GHz (M = 18) nor down to 3.0 GHz (M = 12) | ERR_CAL, slowest setting |
| disable for 20 cycles during the C = 31 count at ff, M = 12, and for 2 cycles at tt, M = 16 | clean calibration and lock, no ERR_CAL |
| 3 % frequency step in lock, up and down | loss of lock 0.16 us after the step, lock again 1.73 us after it |
| M 16 -> 17 -> 16 while locked | lock drops, calibrates and locks at each M, 392 cycles |
| preset start with the target at F = 1, 126, 64, starting 15 ps or -20 ps off | lock after 119 cycles (570 at F = 1, where the loop carried to C = 17 while pulling in), no C move in lock, 2.1-2.2 ps peak-to-peak |
| carry cases (7, below) | lock held, C moved once each way, 3.3-6.2 ps peak-to-peak at each carry |

The worst sequence, 442 cycles, was 4 range counts and two secants. With the integral's sign reversed
(tests/faults/logic_integral_sign.patch applied to a copy of the tree, same command with
`--out build/try/landing-f3/run`), 55 of the 59 cases fail. With the duty SAR cases, 63 of the 67 fail
(benches/logic.sh in a patched copy, build/try/dsar-f1), since a loop that does not hold lock never
finishes a trim either.

### Carry cases

Each carry case starts in lock near a band edge of the tt table's range 1 at C = 18, scaled so that
4.0 GHz sits at the preset fine code. The fine slope is set so that one coarse step is the case's
true step in fine LSB. The DCO then drifts by 40 fine LSB over 2500 cycles (about 2.9 MHz/us) across
the edge and back. The first carry meets the stored step at 121, and the second the step measured
after the first. The phase error is read separately over each leg. The true steps 118.0 and 124.2 LSB
are 2 LSB beyond the least and largest coarse step that the dco bench measured at any corner, 120.0 LSB
at ff and 122.2 LSB at ss (coarse_step_min_lsb and coarse_step_max_lsb in the whole CI run of a clean
clone of commit 29b8d21).

| case | true step (LSB) | first carry | pe_pp, first carry (ps) | pe_pp, second carry (ps) | stored step after both (LSB) |
|---|---|---|---|---|---|
| carry_119_drift_both_ways | 119.0 | down | 5.2 | 3.4 | 118.56 |
| carry_121_drift_both_ways | 121.0 | down | 4.4 | 4.7 | 120.50 |
| carry_123_drift_both_ways | 123.0 | down | 3.3 | 5.1 | 122.56 |
| carry_118_down_first | 118.0 | down | 5.5 | 4.3 | 117.50 |
| carry_118_up_first | 118.0 | up | 5.0 | 6.2 | 117.38 |
| carry_124p2_down_first | 124.2 | down | 5.7 | 4.3 | 123.56 |
| carry_124p2_up_first | 124.2 | up | 5.1 | 5.0 | 123.81 |

The same seven cases were run on the ss and ff tables, on copies of the bench with the corner changed
and only the carry cases kept (build/try/landing-2 and landing-3, not committed). They hold lock and
pass, and the first carry at 118.0 or 124.2 LSB reaches at most 5.9 ps at ss and 5.7 ps at ff. The
carry aid of commit 09775d0 on the same copies (build/try/landing-4 and landing-5) and on the whole
bench (build/try/lead-logic-1) gave, for the first carry at those steps:

| table | aid of commit 09775d0 (ps) | landing run (ps) | worst of every carry, landing run (ps) |
|---|---|---|---|
| tt, whole bench | 8.8-10.0 | 5.0-5.7 | 6.2 |
| ss, copy | 5.8-10.5 (carry_118_down_first fails) | 4.9-5.9 | 6.9 (carry_124p2_up_first, second carry) |
| ff, copy | 5.5-8.5 | 3.7-5.7 | 6.0 |

These figures move by about 1 ps with the jitter sequence that earlier cases leave, which is why the
copies, with the carry cases first, read differently from the whole bench.

### Gains tried on the bench

The loop model's 8-gear acquisition schedule (32 cycles, then 7 gears of 8 and the last of 24, ending at
ki_first / 128 with no Kp) left sign runs of 9 to 11 in the lock detector's first window at ss, which
then failed to qualify, so the lock flag came 40 cycles later. On the tables' proportional step that
gave 460-462 cycles on 6 cases against the 450-cycle bound (build/try/rtl-5). At 0.84 LSB it gave 462
cycles on 2 cases, and the floor case at ff lost lock (build/try/rtl-6). Seven gears with the last of
32 cycles did no better (481 cycles on 7 cases, build/try/rtl-9). The 6-gear schedule is kept, and with
the revision-4 tracking and carry gains it passed every case of the bench (55 then) at both
proportional steps, with a worst sequence of 441 cycles (build/try/rtl-7 and rtl-8).

Before the tracking Ki followed the fine gain (fixed 1/8 LSB, no proportional step after a carry), the
bench on the revision-3 tables failed 7 cases at ss M = 16 and 18 at up to 19.2 ps, where the fine gain
is highest (build/try/logic2-1).

## Reset test

benches/reset.sh runs rtl/tb/azorq_reset_tb.sv in Icarus (iverilog -g2012). It checks every output for
X or Z right after reset asserts (before any clock edge), during reset and after release, checks the
reset values (the slowest setting, div_rst = 1, state OFF), and then runs a whole calibration at M = 16
on a DCO line per range, with trim_en high, checking every output bit at every falling edge through
the lock, the whole duty trim and 64 cycles after it. The DCO line carries a proportional step of
0.015 % with UP, without which this bench's loop lost lock about 170 cycles after the flag and could not
hold it through the trim. Its detector reads each phase above 50 % for codes up to 13, so every code
comes out at 13. The reset values include every trim code at 16, CLK, SEL and CHOP at 0 and the trim
error clear. `signoff sim -j 1 signoff/azorq.toml reset --out build/try/dsar-r3` (0.01 CPU minutes):
unknown_outputs = 0, wrong_reset_values = 0, calibration_locked = 1 (lock after 368 cycles, codes 13
after the trim).

## Synthesis

`make logic-synth` (yosys, read_slang, generic cells) passes. To read every file of rtl/, name the top:
`yosys -p "read_slang --top azorq_logic rtl/*.sv; synth -top azorq_logic"`. The clocks are REFCK (both
edges), DIV4 (calibration counter, up to 1.4 GHz) and DIV (slip monitor, 250 MHz in lock). Each
counter's counted-clock side is cleared asynchronously by a REFCK flip-flop (abort). Synthesis on the
kit's libraries and static timing are described under The sign's half cycle.

## Not built, and departures from the plan

- Not built: azorq_regs (register block). The tracking gain (ki_sel) and trim_en are ports, not
  registers.
- Kp is 8 Ki rather than about 4 Ki, for the reason given under Acquisition.
- ACQUIRE keeps its 6-gear schedule rather than the 8-gear schedule of the loop model, for the reason
  given under Gains tried on the bench.
- The doubled run limit within 96 cycles of a carry is an addition to the carry scheme. It outlasts the
  carry aid's 48 cycles.
- The carry aid moves F by 2 LSB with the sign from the first sign that has seen the carry up to the
  first reversal, and by 1 LSB only after that, and its raised Ki is 8/64 LSB rather than about
  (Df_P + 2 K_F) / 16 (11-12/64). The sign right after the carry gets no offset. The reason is given
  under Carries.
- The tracking Ki follows the measured fine gain rather than being a fixed register value, for the
  reason given under Tracking.
- A new M while locked runs the whole calibration again rather than rescaling the stored line with one
  count, since the range may change with M.
