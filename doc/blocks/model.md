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
(M, the preset code, the DCO's own supply, the transient) and the frontend. The behavioural frontend is
a reference source with 2 ps edges and the XSPICE BBPD. The transistor frontend is the refrx driven
through 50 ohm with 60 ps edges and the bbpd, fed by DIVR and DIVRB with the transistor divider's edge
and loaded by the DCO's bank gates and the logic's input inverters; it is used by the loop bench's
settling run. Every d_cosim input has a net of its own, since a node shared with another XSPICE input
loses its events. Analog and digital nodes are named apart, since SPICE names are case-blind. The deck
writes azq_events.vcd (the reference, DIVR, UP, P1, enable, state, lock and the codes, at 1 fs) and
azq_freq.txt (the DCO frequency every 0.5 ns).

## Fitting at the corner

Both benches measure the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST before any model run.
Every DCO deck runs with one set of options at every corner (gear, largest step 1.7 ps, gminsteps = 0,
abstol = 1 nA, chgtol = 1e-15), and the deck that holds the refrx and bbpd takes a 1 ps largest
step. Code pins are driven through two inverters of ours, and the pins that hold one level through a
deck share one pair. Every ring node carries its reader's input stage and 1 fF of wire.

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

The abstol of 1 nA removes the stops at ff on breakpoints of the code pins (Azorq design failures, The
ff stops at code-pin breakpoints). REFIN has 60 ps edges in every deck, since at ff every deck with
the refrx stopped just after a 30 ps edge. Gear is used for the transistor DCO after a comparison
with trap on the held codes at 4 GHz (tt, 2 ps): every frequency came out 0.10 % lower under gear,
K_F within 0.3 % and Df_P within 0.1 %.

| parameter | measured on | how |
|---|---|---|
| Tc(R, C) | DCO | every range at C = 0, then C = 8, 16, 24, 31 (`model`) or 16, 31 (`loop`), at F = 0 and UP = 1; a monotone cubic between them |
| tf(R) | DCO | at the code nearest 4 GHz, F = 32 against F = 96; the other ranges scaled by their coarse step |
| tp(R) | DCO | at the same code, UP raised at F = 96 and read over 16 periods (a reference period) after one, against F = 96 with UP low; the other ranges scaled by their coarse step |
| kfo, tfo | DCO | F from 96 to 32 (bit 6 alone turns off) over 14 periods: the periods after the change, the first left out, fitted by an exponential no faster than a period, its amplitude over bit 6's settled load |
| ksup | DCO | the DCO's own supply at -5 and +5 mV (`model` only; the loop bench holds its supply) |
| tplate | DCO | the area between the settled period and each period after the 64 LSB fine step, over the step |
| tdiv, tdivr | DCO into the divider | P1 rising to DIV and DIVR rising, M = 16, at the code nearest 4 GHz |
| DIVR edge | divider | 10-90 % time of DIVR's rising edge, as the bridge's 0-100 % ramp |
| tck2up, trise | refrx into bbpd | REFCK rising to UP's change over four reference cycles, D 20 ps either side of REFCK, the first cycle left out; UP's own edge |

The code nearest 4 GHz is taken in the range that the logic's range count picks for 4 GHz (the slowest
whose C = 31 reaches 5/8 of it), so that it is the code that the loop locks to. That range is scaled
so that its table passes through the code as measured on its own with the divider on P1, and the model
and the transistors agree there. Setting that one code apart from the sweep instead put a step of 1.7
to 2.6 LSB into the coarse steps on either side of it (116.7 and 120.2 LSB against 118.4 at ff), which
a carry at that code met. Each fitted value is printed as `fit_NAME`, and the whole fit goes to
fit.json in the run folder.

UP and UPB are driven like the other code pins, so no DCO deck holds the detector and none needs its
1 ps step. At tt on commit 8109fab, UP through the refrx and bbpd gave Df_P = 0.383 MHz and UP from
two inverters of ours 0.394 MHz read over 6 periods (build/try/model-1 and build/try/fit-1, the same netlists), K_F
0.6699 and 0.6705 MHz/LSB, and every table frequency agreed within 0.03 %. The opened plates came out at 0.56 % and 0.36 ns
(14 periods, UP high) against 0.09 % and 1.07 ns (24 periods, UP low), both under 0.4 LSB of bit 6's
load. The fit took 12.3 minutes
of CPU as it was and 4.3 minutes in its present form.

## Model bench

`signoff sim signoff/azorq.toml model --corner X` fits the model and runs:

1. Seven cold starts, one for every M of 12..18, each with its own DCO starting phase (0, 1.37 or 2.71
   cycles, so the count windows fall at other phases of DIV4) and its own scale of the fitted periods
   (0.9974, 1 or 1.0026, a third of a count of 128 either way, which moves each count's residual).
   Every pairing of a late phase with a low or high scale occurs once. est_err_pct is the largest
   |error| of the DCO frequency while the corrected estimate is held, against M x 250 MHz. lock_us is
   the largest time from enable to the later of the lock flag's last rise and the first reference
   edge from which the phase error stays within 5 ps of its final value. Each cold start runs 2.5 us
   from enable, and the phase error must hold for at least 50 cycles after lock, so a lock up to about
   2.3 us is still measured.
2. The coarse carry: a preset start at M = 16 whose lock point sits at F = 8 (the fitted periods scaled
   by under a coarse step to put it there), the reference aligned to DIVR, then after 0.5 us the DCO's
   supply drifts down by 14 fine LSB of frequency at 12 MHz/us, about half the tracking slew at Ki 1/8.
   The loop must carry C down one step; carry_pe_pp_ps is the peak-to-peak phase error from 0.25 us
   to the end. A run without a carry fails the bench.
3. Supply ripple: the same preset start at the code nearest 4 GHz, then 5 mV of 1 MHz on the DCO's
   supply for 1.3 us; ripple_pp_ps is the peak-to-peak phase error while the ripple is on.
4. At tt, the noise budget (`noise.jitter_budget`) with the phase error of the M = 16 cold start after
   lock, the local K_F, the proportional step and Ki 1/8: jitter_ps and jitter_SOURCE_ps.

The bench prints its own minutes. `make model-plot RUN=DIR` draws doc/img/lock_model_tt.png from the
M = 16 cold start of a finished tt run folder (the other runs' waveforms are deleted once measured).

## Figures

All figures below come from the model (behavioural loop, logic as RTL in d_cosim) fitted to the
transistor blocks of the working tree at the time of the run, DCO revision 3, with the logic of
commit af5f4dc. Each was printed by `signoff sim signoff/azorq.toml model --corner X --out DIR` into
the run folder named. The minutes are those of one core on a machine shared with other runs.

### tt (0.70 V, 25 C), run build/try/pll3-12

Code nearest 4 GHz: R = 2, C = 17. Local K_F 0.733 MHz/LSB, Df_P 0.478 MHz (UP through the bbpd),
supply 7.64 MHz/mV, plate settling below 0.1 ps. K_F at C = 0 of ranges 0-3: 0.969, 1.290, 1.697,
2.173 MHz/LSB. Divider: P1 to DIVR 49.1 ps, DIVR edge 20.6 ps. Bbpd: REFCK to UP 31.5 ps, UP edge
21.7 ps.

| M | DCO phase (cycles) | scale | after the fit (%) | est_err (%) | lock (us) |
|---|---|---|---|---|---|
| 12 | 0 | 1 | +0.029 | +0.029 | 1.793 |
| 13 | 1.37 | 0.9974 | +0.773 | -0.137 | 1.473 |
| 14 | 2.71 | 1.0026 | -0.258 | +0.573 | 1.469 |
| 15 | 1.37 | 1.0026 | -0.171 | +0.709 | 1.649 |
| 16 | 0 | 1 | -0.578 | +0.229 | 1.573 |
| 17 | 2.71 | 0.9974 | -0.440 | +0.295 | 1.565 |
| 18 | 0 | 1.0026 | +0.896 | +0.234 | 1.569 |

est_err_pct = 0.709 (M = 15) and lock_us = 1.793 (M = 12), both met. Every estimate of this table is
within 0.001 % of the run at abstol = 1 pA with UP from two inverters of ours (build/try/pll2-4), and
every lock time is equal to it. The coarse carry went from C = 17 to 16 at 0.912 us (10.26 MHz of
drift over 0.85 us, table scale 1.00737) with carry_pe_pp_ps = 5.08, met. With 5 mV of 1 MHz ripple
the loop does not track (ripple_pp_ps = 10526, the stretch row), as the Azorq design review (DR-29)
expects at Ki 1/8.

A table without C = 8 (build/try/pll3-3, stopped after M = 14) left M = 12 on the carry from C = 15
to 16 of range 1: it carried back and forth from 1.2 us on and never raised the lock flag, so C = 8
stays in the table. M = 12 at tt lies within a few LSB of that carry, and whether it locks depends on
where the fitted periods put the carry (a finding for the logic's carry handling).

The noise budget (an estimate from simulated sensitivities and device noise, with the M = 16 cold
start's phase error after lock) gave jitter_ps = 0.84 at tt against 4.5 (stretch 3.5):

| source | ps rms |
|---|---|
| limit cycle | 0.75 |
| sigma-delta | 0.25 |
| DCO thermal | 0.23 |
| BBPD | 0.13 |
| reference and refrx | 0.07 |
| DCO flicker | 0.03 |
| buffers | 0.03 |

The whole bench took 16.6 minutes at tt (fit 10.9, seven cold starts 2.4, noise budget, carry and
ripple the rest), against its budget of 10.

![cold start at tt, M = 16](../img/lock_model_tt.png)

doc/img/lock_model_tt.png is the M = 16 cold start of that run, drawn by `python3 benches/pll.py
plot-model build/try/pll3-12/spec/model/tt doc/img/lock_model_tt.png`.

### tt with the opened fine plates, run build/try/pll4-4

The same command at tt on the model DCO with the settling of opened fine plates, fitted at 0.39 % of
the opened load and 0.83 ns, with Df_P read at a held F = 96 over 4 periods (0.471 MHz), on the bbpd
before its memory was removed. Every estimate and every lock time of the table above came out the
same, so est_err_pct = 0.709 and lock_us = 1.793 stand. The coarse carry gave carry_pe_pp_ps = 5.51
and the noise budget jitter_ps = 0.75 (limit cycle 0.65, sigma-delta 0.26, DCO thermal 0.22), both
met, and ripple_pp_ps = 10492. The bench took 22.2 minutes on a machine shared with five other runs.
After the last changes of the fit (Df_P read over 16 periods, 0.425 MHz at tt, the first period
left out of the opened plates' fit, 0.21 %, the held codes with the bbpd at 1 ps) and on the revised
bbpd, the same command (build/try/pll4-8) gave est_err_pct = 0.708, lock_us = 1.649 (M = 15),
carry_pe_pp_ps = 8.94 and jitter_ps = 0.67 (limit cycle 0.56), all met, and ripple_pp_ps = 10818, in
22.57 minutes.

### ss (0.665 V, 125 C), run build/try/pll3-13

The fit took 8.7 minutes and the whole bench 11.8 minutes, without the noise budget. Code nearest
4 GHz: R = 3, C = 9. Local K_F 0.927 MHz/LSB, Df_P 0.619 MHz, supply 7.96 MHz/mV. Divider: P1 to DIVR
70.5 ps, DIVR edge 34.8 ps. Bbpd: REFCK to UP 45.0 ps, UP edge 33.5 ps.

| M | DCO phase (cycles) | scale | after the fit (%) | est_err (%) | lock (us) |
|---|---|---|---|---|---|
| 12 | 0 | 1 | +0.144 | +0.144 | 1.681 |
| 13 | 1.37 | 0.9974 | -0.321 | -0.271 | 1.761 |
| 14 | 2.71 | 1.0026 | -0.121 | -0.115 | 1.681 |
| 15 | 1.37 | 1.0026 | -0.704 | +0.098 | 1.761 |
| 16 | 0 | 1 | -0.133 | -0.133 | 1.681 |
| 17 | 2.71 | 0.9974 | -1.679 | -0.305 | 1.681 |
| 18 | 0 | 1.0026 | -0.798 | -0.121 | 1.681 |

est_err_pct = 0.305 (M = 17) and lock_us = 1.761 (M = 13), both met, and every M locked. The coarse
carry went from C = 9 to 8 at 1.040 us (12.97 MHz of drift over 1.08 us, table scale 1.01451) with
carry_pe_pp_ps = 6.12, met. ripple_pp_ps = 16114 misses the stretch row, as at tt.

### ff (0.735 V, -40 C), run build/try/pll3-14

The fit took 7.3 minutes and the whole bench 11.2 minutes, without the noise budget. Every deck ran
through at ff with abstol = 1 nA. Code nearest 4 GHz: R = 0, C = 12. Local K_F 0.756 MHz/LSB, Df_P
0.564 MHz, supply 6.29 MHz/mV. Divider: P1 to DIVR 35.4 ps, DIVR edge 13.2 ps. Bbpd: REFCK to UP
23.2 ps, UP edge 15.4 ps.

| M | DCO phase (cycles) | scale | after the fit (%) | est_err (%) | lock (us) |
|---|---|---|---|---|---|
| 12 | 0 | 1 | +0.180 | +0.180 | 1.369 |
| 13 | 1.37 | 0.9974 | -0.204 | -0.200 | 1.369 |
| 14 | 2.71 | 1.0026 | +0.392 | +0.398 | 1.369 |
| 15 | 1.37 | 1.0026 | +0.505 | -0.329 | 1.369 |
| 16 | 0 | 1 | -0.349 | -0.349 | 1.369 |
| 17 | 2.71 | 0.9974 | +0.489 | +0.490 | 1.365 |
| 18 | 0 | 1.0026 | -0.195 | -0.195 | 1.469 |

est_err_pct = 0.490 (M = 17) and lock_us = 1.469 (M = 18), both met, and every M locked. The coarse
carry went from C = 11 to 10 at 0.944 us (10.58 MHz of drift over 0.88 us, table scale 1.02108) with
carry_pe_pp_ps = 5.11, met. ripple_pp_ps = 10812 misses the stretch row, as at tt.

The divider's DIV follows P1 by 224.8 ps at ff (6.6 ps at tt, 60.7 ps at ss), nearly a whole DCO
period. The model takes the value as measured, and whether the measurement pairs DIV with the right
P1 edge there was not examined.

After the fit's DIVR edge moved to the edge before the last (the last can run past the record at ff),
the model bench was run alone at each corner (`signoff sim signoff/azorq.toml model --corner X --out
build/try/model-X-1`, model):

| figure | tt | ss | ff | whole CI run of commit 8e422da (tt, ss) |
|---|---|---|---|---|
| est_err_pct | 0.708 | 0.302 | 0.492 | 0.708, 0.302 |
| lock_us | 1.649 | 1.761 | 1.469 | 1.649, 1.761 |
| carry_pe_pp_ps | 6.96 | 5.99 | 5.42 | 8.94, 7.17 |
| jitter_ps | 0.85 | | | 0.67 |
| minutes | 28.3 | 24.1 | 25.0 | 34.1, 30.4 |

The fitted DIVR edge moved by 0.05 %, and the estimate and lock time did not move, but the carry figure
moved by 1-2 ps and the jitter's limit-cycle part by 0.2 ps. Both follow where the limit cycle happens to
sit when the carry or the noiseless run begins, so a change of that size is their spread and not a
margin, and loop_coarse_crossing has at least 1 ps less margin at tt than the better of the two runs shows.
