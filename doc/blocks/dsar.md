# Duty SAR

azorq_dsar (rtl/azorq_dsar.sv) trims the duty of the four output buffers once the loop is locked. For
each phase in turn it runs a 5-bit successive approximation of the buffer's trim code T against the
duty-cycle detector, once with CHOP = 0 and once with CHOP = 1, and writes the rounded mean of the two
results. The detector's comparator offset moves the two results apart by equal amounts in opposite
directions, so the mean cancels it. The sequencer runs the SAR in its TRIM state (Azorq logic, Trim).

## Operation

The detector (dcd) decides on CLK's rising edge, and its latch holds OUT for the cycle. OUT is 1 when the
selected phase's duty reads above 50 % with CHOP = 0, and CHOP inverts it, so the SAR takes
d = OUT xor CHOP as "the duty reads above 50 %". A higher T gives a stronger pull-down and a lower duty.

For each phase p = 0..3 (SEL = p) and each chop state, first CHOP = 0 and then CHOP = 1:

1. code = 0.
2. For bit b = 4 down to 0, the trial code | 2^b is driven on T_p, and the decision taken at the third
   CLK rising edge after T_p, SEL or CHOP changed is read. If d = 1 the bit is kept.
3. The chop state's result is c0 (CHOP = 0) or c1 (CHOP = 1).

The phase's code is then T_p = (c0 + c1 + 1) >> 1. When c0 or c1 is 0 or 31 the SAR cannot tell whether
the trim reached the detector's threshold, so the duty-trim error is raised with the phase's bit in
trim_err_phase, and T_p is left at the rail (c0 if c0 is at a rail, otherwise c1). Phases not yet
trimmed, and all four before the SAR runs and whenever it is cleared, hold the mid code 16.

## Timing

CLK is REFCK / 8 (31.25 MHz), high for four reference cycles, and runs only while the SAR is busy. OUT
enters through two flip-flops on REFCK. A trial, or a new SEL or CHOP, is set on the reference edge
half a CLK period after a CLK rising edge. The next three CLK edges follow 16, 48 and 80 ns later, so
the detector's low-pass has 80 ns (two whole CLK periods and a half) to settle before the deciding edge.
Its slow pole of about 8 ns at tt (11 ns at ss) leaves 2 to 7 % of a step after one period, which is
why the first two edges are not used. The synchroniser samples OUT 8 ns after the deciding edge, well
clear of the latch's change, and the SAR reads it 16 ns after the edge, when it sets the next trial.

| quantity | value |
|---|---|
| reference cycles a trial | 24 (96 ns) |
| trials a phase | 10 (5 bits in each chop state) |
| reference cycles a phase | 240 (0.96 us) |
| reference cycles for four phases | 960, plus 2 to enter and leave TRIM (3.85 us) |

## Ports

| port | dir | meaning |
|---|---|---|
| clk, rst_n | in | REFCK and the logic's synchronised reset |
| clear | in | every code to 16, error bits cleared, idle (trim_en low, or the sequencer in OFF) |
| go | in | run the SAR (the sequencer in TRIM); low while busy aborts, with every code back at 16 |
| dcd_out | in | the detector's OUT, asynchronous |
| dcd_clk, sel[1:0], chop | out | the detector's CLK, SEL and CHOP |
| trim[19:0] | out | T of phase p on trim[5p+4:5p] |
| busy, done | out | the SAR runs; the SAR has finished and go is still high |
| err, err_phase[3:0] | out | the duty-trim error and the phases that raised it |

Every output is a flip-flop on REFCK's rising edge. CLK and SEL are 0 and CHOP is 0 while idle.

## Logic bench

The logic bench (Azorq logic, Logic bench) models each buffer's duty as a line in its code,
50 % + s_p (x_p - T) with s_p of 0.32, 0.30, 0.34 and 0.31 % a code and a crossing x_p given by each case,
and a comparator offset that flips sign with CHOP. OUT is set 1.5 ns after each CLK rising edge to
(duty + offset > 50 %) xor CHOP. A decision taken less than two whole CLK periods after SEL, CHOP or a
code changed comes out at random, as from a low-pass that has not settled, so a SAR that decided on the
first or second edge would give wrong codes. The expected codes and error bits are worked out in the
testbench from the rules above, independently of the RTL.

| case | crossings x_0..x_3 (codes) | offset (%) | result |
|---|---|---|---|
| trim_small_offset | 15.6, 16.4, 17.2, 14.7 | 0.35 | codes 15, 16, 17, 14, no error |
| trim_unequal_phases | 6.3, 12.8, 20.4, 26.1 | 0.7 | codes 6, 13, 20, 26, no error |
| trim_offset_far_side | 17.1, 9.6, 22.3, 13.5 | -1.1 | codes 17, 9, 22, 13, no error |
| trim_offset_beyond_reach | 15.6, 20.4, 10.3, 16.8 | 4.2 | phases 1 and 2 at rails (31, 0), error raised for them only |
| trim_lock_held_high_codes | 27.4, 28.9, 25.2, 28.3 | 0.45 | codes 27, 29, 25, 28, no error |
| trim_disabled_mid_sar | 9.4, 21.7, 13.2, 18.6 | 0.9 | trim_en low in phase 2: LOCKED, codes 16, CLK stopped; trim_en high again: the whole SAR, codes 9, 21, 13, 18 |
| disable_in_trim | 17.3, 12.1, 19.9, 15.2, then 11.6, 20.3, 16.8, 14.1 | -0.6 | enable low in phase 1: OFF, codes 16; the next enable calibrates, locks and trims, codes 11, 20, 17, 14 |
| loss_of_lock_in_trim | 14.2, 18.5, 16.9, 12.7 | 0.5 | a 3 % DCO step 300 cycles into TRIM: loss of lock, codes 16, calibration and lock, the SAR again, codes 14, 18, 17, 13 |

Every case checks that the lock flag stays asserted through TRIM, that TRIM ends in LOCKED, and that the
codes are 16 until TRIM starts. The five cases of one SAR each also hold lock with the codes unchanged
for 200 cycles after TRIM, at 2.1 to 3.3 ps of peak-to-peak phase error over TRIM and after. With
trim enabled from the start, the lock flag rises within the sequence's bound of 450 cycles, so the lock
time does not include the trim.

With the decision moved to the second CLK edge, or with d = OUT in place of OUT xor CHOP, every one of
the eight SAR cases fails (copies of the tree in build/try/dsar-m1 and dsar-m2, not committed).

## Full SAR run

`make duty-sar` runs the SAR once on phase CK0 at tt, with no mismatch, on transistors. It is far too
long for CI. The logic is azorq_dsar alone in d_cosim (azorq_cosim_trim), clocked by an ideal 250 MHz
REFCK, with go raised at 21 ns in place of the sequencer's TRIM. The outputs bench's capture runs the
transistor DCO towards 4.0 GHz and keeps one settled period of P0 under its buffer's input stage
(Azorq obuf, Figures). That period is replayed through 10 ohm and 1 fF of wire into the transistor
obuf, which drives 1 fF of wire and 20 fF of spine. The transistor dcd reads CK0, and its other three
inputs sit on CK0 as well, so that no off mux gate leaks from the mux node to a held level. Every logic
output (CLK, SEL, CHOP and CK0's five trim bits) reaches its pin through a dac_bridge, two inverters of
ours (azorq_lbuf) and 1 fF of wire. OUT carries 1 fF of wire and a 2-fin inverter for the logic's input
pin, and enters the logic through an adc_bridge at half the supply. The run simulates 988 ns at a
largest step of 2 ps under gear, with abstol 1e-9 and chgtol 1e-15, and its log is checked by the
project's spice runner.

The bench reads the slow nodes on a 0.25 ns grid and takes each trial's decision as the level of OUT
8 ns after the third CLK rising edge after the trial was set. It refuses a run whose trials are not set
on the SAR's schedule, whose SEL leaves CK0 during the two chop states, or whose codes do not follow the
SAR's rules from the OUT levels read (tools/azq/dsar_cosim.py, tested in tests/test_dsar_cosim.py).
CK0's crossing duty at each trial code is read over nine cycles from 2 ns after the code was set, and
likewise at the final code. "Filter less reference" is v(inp) - v(inn) of the detector, before the
chopper, at the deciding edge.

| chop | bit | T | CK0 crossing duty (%) | filter less reference (mV) | OUT | reads |
|---|---|---|---|---|---|---|
| 0 | 4 | 16 | 50.174 | +0.919 | 1 | above 50 % |
| 0 | 3 | 24 | 47.299 | -20.092 | 0 | below |
| 0 | 2 | 20 | 48.747 | -9.732 | 0 | below |
| 0 | 1 | 18 | 49.459 | -4.623 | 0 | below |
| 0 | 0 | 17 | 49.810 | -2.123 | 0 | below |
| 1 | 4 | 16 | 50.180 | +0.554 | 0 | above 50 % |
| 1 | 3 | 24 | 47.294 | -20.054 | 1 | below |
| 1 | 2 | 20 | 48.752 | -9.603 | 1 | below |
| 1 | 1 | 18 | 49.464 | -4.506 | 1 | below |
| 1 | 0 | 17 | 49.805 | -2.070 | 1 | below |

| figure | value |
|---|---|
| c0, c1 | 16, 16 |
| CK0's code | 16, no trim error |
| CK0's crossing duty at that code | 50.183 % |
| ring code and frequency | R2 C13 F77, 4.009 GHz |
| simulated time | 988 ns |
| processor minutes | 27.89 |

The run is `signoff sim -j 1 benches/dsar_cosim.toml duty-sar --corner tt --out build/try/dsar-full-3`
(the command of `make duty-sar` with its own run folder), schematic, on the obuf of commit 9b423e3 and
the dcd of commit 7df2686, with the RTL and bench of commit a995088. Both chop states end at the mid
code. The buffer crosses 50 % between codes 16 and 17 (50.17 and 49.81 %), where the filter's balance
moves from +0.9 to -2.1 mV, and the comparator without mismatch has an offset well under that half
step. Every decision agrees in sign with the balance at its edge. Read as duty (50 % plus the balance
over the supply), the balance lies 0.04 % below the crossing duty at T = 16 (50.13 %) and 0.11 % below
it at T = 17 (49.70 %), so the detector's threshold sits at a crossing duty of about 50.06 %, and code
16 is the nearer of the two (0.18 % from 50 % against 0.19 %). The run exercises no detector offset,
since the kit has no mismatch model and the run has no seed, so the chop states' codes do not separate.
Only CK0 is run, and the other phases' SAR is not.

Two earlier runs of the same bench also ended at c0 = c1 = 16: on the obuf of commit 91a15d2 and the
dcd of commit c135ed4 with 50.013 % crossing duty at that code (build/try/dsar-full-1, 27.74 processor
minutes), and on the obuf of commit 9b423e3 and the dcd of commit 11ac5eb, before the detector's
larger input pair, with 50.178 % (build/try/dsar-full-2, 28.19 processor minutes).
