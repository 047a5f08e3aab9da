# Logic (rtl/)

Synthesisable SystemVerilog, clocked by REFCK (250 MHz): the sequencer and two-point frequency estimator
that write the DCO's code for M, the integral path of the bang-bang PI loop, the counters and the lock
detector. The proportional path is the DCO's own switched load, driven by the BBPD latch directly.

| file | module | job |
|---|---|---|
| rtl/azorq_logic.sv | azorq_logic | top with named ports; reset release synchronised to REFCK; BBPD sign sampled on REFCK's falling edge |
| rtl/azorq_seq.sv | azorq_seq | OFF, START, RANGE, COUNT C=31, COUNT C=16, FIT, COUNT at the estimate, CORRECT, ACQUIRE, TRACK, LOCKED, ERR_M, ERR_CAL |
| rtl/azorq_fcnt.sv | azorq_fcnt | counter of a divided clock over 16/32/64 reference cycles; two instances: DIV4 for calibration, DIV for the slip monitor |
| rtl/azorq_est.sv | azorq_est | line fit, floor code for 5.0 GHz, secant correction, one restoring divider |
| rtl/azorq_bbf.sv | azorq_bbf | integral path on one code C * 121 + F, acquisition gears |
| rtl/azorq_lock.sv | azorq_lock | lock qualifier and loss of lock |
| rtl/azorq_cosim.sv | azorq_cosim | the co-simulation wrapper: one input vector, one output vector |
| rtl/tb/azorq_tb.sv | azorq_tb | self-checking Verilator bench around an SV transcription of the loop model |
| rtl/tb/azorq_reset_tb.sv | azorq_reset_tb | Icarus reset test |
| rtl/tb/cosim_smoke.sp, .py | | d_cosim load-and-run deck and its check |

## How it works

Codes. C (0..31) and F (0..127) are one code, code = C * 121 + F: 128 fine codes span 1.06 coarse steps as
drawn, so a coarse step is 121 fine LSB (parameter RATIO). Reset, OFF and both errors write the slowest
setting R = 0, C = 31, F = 127 (Azorq design review, DR-6).

Counting. K = DIV4 cycles in W reference cycles (f_DCO = 4 K 250 MHz / W). The window opens and closes
on REFCK's falling edge, crosses into the DIV4 domain through two flip-flops and the count comes back by
a toggle through two REFCK flip-flops: +-1 count. A count that does not come back within 16 cycles
(stopped DCO) reads 0. In TRACK and LOCKED a second counter counts DIV over 32 reference cycles, window
after window; in lock the DIV edge sits at REFCK's rising edge, 2 ns from every window boundary, so the
count is exactly 32 and any other value is a cycle slip.

Calibration (divider in /2 counting mode, cnt = 1, F = 0 during counts):
1. RANGE: at C = 16, W = 16, from R = 0 (slowest) up; the first range whose count reaches 7/8 of the
   target 4M is taken (the target then sits at about C = 9..20), else R = 3.
2. COUNT C = 31 and C = 16, W = 64 each: K31, K16.
3. FIT: period is a line in the code, so the code where the line through (ca, Ka), (cb, Kb) reaches the
   count Kt = 16M is `ca + (cb - ca) Kb (Ka - Kt) / (Kt (Ka - Kb))`, magnitudes and a sign through one
   restoring divider (14 quotient bits, rounding, 20 cycles). An estimate more than one coarse code plus
   the count uncertainty (30 LSB) beyond a rail is ERR_CAL; within that it is clamped. The floor code for
   5.0 GHz (same line, Kt = 320) is worked while the next count runs.
4. COUNT at the estimate, W = 32 (doubled to W = 64 units): K3.
5. CORRECT: secant through (estimate, K3) and whichever of C = 16, 31 is farther; clamped to
   [floor, 31/127]. ERR_CAL when the estimate sat at a rail and K3 still misses Kt by more than the
   count uncertainty (DR-3: ERR_CAL only when no code reaches M).
6. The divider is held (div_rst) two cycles in /M mode and released on a REFCK rising edge.

Loop filter (integral path). The BBPD sign is taken on REFCK's falling edge and acts on the next rising
edge. UP = 1 (DCO late) lowers the code. The integral has 4 fractional bits; C moves only when the
integer F leaves [2, 125] and lands 121 codes away (frequency-continuous); gains do not change on a move.
C is clamped at the floor code and at 31. ACQUIRE shifts gears: (Kp, Ki) = (32, 1), (16, 1/2), (8, 1/4),
(4, 1/8), (2, 1/8) LSB; a gear ends after 4 sign reversals or 128 cycles (first) / 32 cycles (others),
so ACQUIRE lasts at most 256 cycles. The Kp kick is added to the whole code. TRACK: Ki = 1/16, 1/8
or 1/4 LSB a cycle (ki_sel; 1/8 in the co-simulation wrapper), no logic proportional term.

Lock. Qualified at the end of a monitor window (from the third acquisition gear on): no slip, no sign
run over 12, integral moved at most 4 LSB across the window. Loss of lock (acts in LOCKED only): a slip,
a run of 32 equal signs, or C and F at a rail; it starts a new calibration (RANGE). A new valid M while
locked also calibrates again; an invalid M gives ERR_M. TRACK without lock for 2048 cycles calibrates
again; TRACK at a rail for 256 cycles is ERR_CAL.

Errors. M outside 12..18 at start: ERR_M, the stored M and the code stay as they were (slowest); ERR_M
and ERR_CAL are left by start = 0 (to OFF) or enable = 0.

## Figures (model bench, `bash benches/logic.sh`, Verilator; not transistors)

`signoff sim signoff/azorq.toml logic --corner tt`: failures = 0, cases = 23, 28 s (build 27 s, run 1 s).
`signoff sim signoff/azorq.toml reset --corner tt`: unknown_outputs = 0, wrong_reset_values = 0, 2 s.

The bench's DCO: period line per range P = P0[R] (1 + 0.0355 x + 5e-5 x (x - 31)), x = C + F * 1.06/128,
f(C=0) typical 4.6/5.8/7.0/8.2 GHz for R = 0..3, corner lines x0.72 (slow) and x1.30 (fast);
proportional step 0.66 MHz at 4 GHz (the DCO as built: 0.69 MHz at tt, dco bench); +-50 fs uniform jitter on every half period (seeded); divider /M
(first DIV edge M input cycles after release, DIVR one input cycle later), /4 when counting; BBPD
samples DIVR at REFCK's rising edge, 100 ps latch delay.

| case | result |
|---|---|
| lock at M = 12, 16, 18 on slow, typical, fast lines (9 cases) | lock 1.40-1.81 us from start; estimate error -0.55..+0.59 %; phase error 2.7-4.8 ps peak-to-peak over 400 cycles in lock; no C move in lock |
| DR-3: fastest range just reaches 4.53 GHz, M = 18 | locks at C = 0, F = 24, 1.69 us; pe 8.8 ps p-p |
| DR-6: fast line, divider dropping pulses above 5.5 GHz, M = 18 | locks; highest DCO frequency in the run 4.85 GHz |
| ERR_M at M = 11 and 19 | err_m, slowest code |
| ERR_CAL: lines that cannot reach 4.5 GHz (M = 18) or 3.0 GHz (M = 12) | err_cal, slowest code |
| 3 % frequency step up and down in lock | loss of lock 0.24-0.25 us after the step, lock again 1.8 us after it |
| M 16 -> 17 -> 16 while locked | calibrates again and locks each time |
| preset start with the target at F = 1, 126, 64 (15 ps and -20 ps initial phase error) | LOCKED after 120-200 cycles; C moves once at most (F = 1: C 18 -> 17 before lock), none in lock |
| slow drift of 40 fine LSB across a coarse band edge and back (10 us each way) | lock held throughout; C moved exactly once each way |

Lock time split (typical line, M = 16): START 16 ns, RANGE about 100 ns a range count, the two W = 64
counts 292 ns each, FIT 80 ns, the W = 32 count 164 ns, CORRECT 88 ns, ACQUIRE 100-360 ns, qualification
80-330 ns. On the slow line ranging takes four counts (0.4 us).

Synthesis check: `make logic-synth` (yosys read_slang, generic cells) passes, about 6900 cells (most of
them the estimator's multipliers and divider). With every file of rtl/ read, name the top:
`yosys -p "read_slang --top azorq_logic rtl/*.sv; synth -top azorq_logic"` (without --top, read_slang
takes azorq_cosim as the only top and azorq_logic is not found). Two clocks: REFCK (both edges) and
DIV4 (calibration counter, up to 1.15 GHz), plus DIV (slip monitor, 250 MHz in lock).

## Co-simulation in ngspice (d_cosim)

Build: `make logic-cosim` makes `build/logic/azorq_cosim.so` (ngspice's vlnggen script runs Verilator
with two jobs; vlnggen names its output after a `*.v` argument, so with SystemVerilog sources it writes
`.so` and the rule renames it). `make logic-cosim-check` loads it in `rtl/tb/cosim_smoke.sp`
(preset start, then UP = 1 for 200 ns and UP = 0 after) and checks the code it writes.

Model line (give the path as the deck sees it from the folder ngspice runs in, and set the delay: the
XSPICE default is 1 ns):

```
.model azq_logic d_cosim simulation="/path/to/build/logic/azorq_cosim.so" delay=50p
```

Instance: vlnggen lists a vector port from its most significant bit down, so the input nodes are
din[26] first and din[0] (clk) last, and the output nodes dout[24] first and dout[0] (dco_en) last:

```
alogic [div4 div up pf6 pf5 pf4 pf3 pf2 pf1 pf0 pc4 pc3 pc2 pc1 pc0 pr1 pr0 preset m4 m3 m2 m1 m0
+       start enable rst_n clk]
+      [st3 st2 st1 st0 busy err_cal err_m lock div_rst cnt f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0
+       r1 r0 dco_en] azq_logic
```

| din | signal | dout | signal |
|---|---|---|---|
| 0 | clk (REFCK) | 0 | dco_en |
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

Every input is a digital node from an `adc_bridge` (threshold VDD/2, set rise_delay and fall_delay, e.g.
1 ps); every output goes to the analog side through a `dac_bridge` (out_high = VDD, set t_rise/t_fall,
e.g. 20 ps) and then through two inverters of ours before a block input. The Verilog is two-state:
an unknown input is ignored, so tie every input (the unused div4/div to 0 where nothing drives them).

Timing: every output is a flip-flop on REFCK's rising edge; in co-simulation the clk-to-output time is
the d_cosim `delay` (plus the dac_bridge edge). The BBPD's sign is taken on REFCK's falling edge (2 ns
after the decision) and reaches the code on the next rising edge: the integral path's latency is one
reference cycle. The smoke deck measures 26 ps from clk's 50 % point to the code's 50 % point with
delay = 10 ps and 20 ps bridge edges.

Preset start (the transistor loop): hold rst_n low, set preset = 1, preset_r/c/f, enable = 1, m valid;
release rst_n. On the second REFCK rising edge after release the state is TRACK (9), dco_en = 1,
cnt = 0, div_rst = 0; the code is the preset one edge later, and the integral path runs with tracking
gains (Ki = 1/8 LSB a cycle in the wrapper). enable = 0 at any time goes to OFF (slowest setting). In
TRACK no loss-of-lock condition acts; LOCKED comes when a 32-cycle slip-monitor window qualifies.

State codes: 0 OFF, 1 START, 2 RANGE, 3 COUNT C=31, 4 COUNT C=16, 5 FIT, 6 COUNT at the estimate,
7 CORRECT, 8 ACQUIRE, 9 TRACK, 10 LOCKED, 11 ERR_M, 12 ERR_CAL.

Reset in co-simulation: Verilator is two-state and its flip-flops start at 0; with rst_n low from time 0
there is no falling edge, so the reset acts on the first REFCK rising edge. Until then the outputs read 0
(dco_en = 0, code 0). Hold rst_n low for at least two REFCK rising edges before releasing it (the smoke
deck holds it 10 ns). In Icarus (the reset test) the asynchronous reset acts at once.

## Not built, and departures from the plan

- Not built: azorq_regs (register interface), azorq_dsar (duty SAR) and the TRIM state. The gains are a
  port (ki_sel) and parameters, not a register.
- Acquisition: the plan's fixed Kp 8, Ki 1/2 for 64 cycles left the loop in a phase limit cycle of
  about +-1.3 ns (see the logic's failure notes); the gear shift above replaces it.
- Lock qualifier: sign runs up to 12 (plan: 8), since runs of 9-10 are normal in lock here; a frequency
  error shows as a slip in the 32-cycle monitor instead.
- A new M while locked runs the whole calibration again (plan: one count at C = 16 rescales the line).
- C moves when F leaves [2, 125] with tracking gains kept (plan revision 2 said [8, 119] and 32 cycles of
  acquisition gains; the move is frequency-continuous, so no gain change is needed).
