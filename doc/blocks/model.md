# Behavioural model (model/)

The loop in ngspice with one behavioural block per transistor block: a Verilog-A DCO with continuous
phase, an XSPICE divider and BBPD with explicit delays, and the logic itself (rtl/) in d_cosim through
Verilator. It runs a cold start (enable, range, the counts at C = 31 and C = 16, the fit, the third count,
the correction, acquisition, tracking, lock) in under a minute, and the model bench fits it to the
transistor DCO at each corner before it runs.

| file | what |
|---|---|
| model/azq_dco.va | DCO: phase integrated on a node, period from the measured 4 x 32 coarse table |
| model/azq_xspice.sp | XSPICE divider (`azq_xdiv`) and BBPD (`azq_xbbpd`) |
| model/azq_model.sp | the loop deck: reference, logic in d_cosim, bridges, DCO, divider, BBPD |
| tools/azq/model.py | the card (fit from transistor figures), the run folder, the event reader, the measurements |
| benches/model.py | the model bench (signoff bench `model`), and `--plot` for the lock transient |
| mk/model.mk | `make model-osdi` (build/model/azq_dco.osdi), `model-test`, `model-bench`, `model-plot` |
| tests/test_model.py, tests/cases/model_* | known answers for the measurements |

## DCO (model/azq_dco.va)

    T    = Tc(R, C) + F tf(R) + (1 - UP) tp(R)
    f    = EN (1 + ksup (V(VDD) - vnom)) / T
    d(ph)/dt = f                       (cycles, on an internal node)
    P1   = V(VDD) (1 + tanh(10 sin(2 pi (ph + phase0 - 1/8)))) / 2, through 3 ohm and 1 pF

- Tc(R, C) is the table itself (128 parameters t<R>_<CC>), never a line, so the estimate meets the
  DCO's real curvature (Azorq design review, DR-2). tf(R), tp(R): period added per fine LSB and by the
  proportional load; ksup: relative frequency per volt of supply. Code inputs are 0/VDD voltages,
  thresholded at VDD/2.
- The phase is a linear ramp between code changes, which trapezoidal integration follows exactly, so
  the model adds no frequency error of its own whatever the time step.
- OpenVAF models are continuous-time only: no cross, timer, transition, idtmod or absdelay. P1 is a
  smooth function of the phase; its 3 ps output pole holds 0.7 pC, far above chgtol, so the truncation
  error control puts time points on every edge and the XSPICE bridge's event lands within 6 fs rms of
  the analog crossing (at a 10 ps maximum step; 2.5 ps rms without it: Azorq design failures, Model).
- FOUT carries the instantaneous frequency in GHz (observation).
- Loaded with `pre_osdi azq_dco.osdi` in the deck's .control section (ngspice 45); the kit's
  BSIM-CMG comes from signoff's .spiceinit (SPICE_USERINIT_DIR).

## Divider and BBPD (model/azq_xspice.sp)

Gate delay 3 ps, flip-flop clock-to-output 10 ps, bridges 1 ps; no XSPICE default (1 ns) stands.
- `azq_xdiv`: 5-bit counter of P1's rising edges, wrap when q + 1 = M; DIV high for floor(M/2) of M
  cycles; DIVR is DIV retimed by one more flip-flop on IN (first DIVR edge M + 1 input cycles after
  RST falls, as the transistor divider's "one input cycle later"); CNT = 1 gives DIV4 = f/4 from a
  two-flip-flop counter held in reset otherwise (DIV keeps /M while counting: the logic reads only
  DIV4 then). Longest path about 30 ps against 175 ps at 5.7 GHz.
- `azq_xbbpd`: a flip-flop sampling DIVR at REFCK's rising edge, UP = 1 when DIVR is still low;
  clock-to-UP tck2up = 70 ps (the transistor BBPD's, to be replaced by the frontend bench's figure);
  UPA: UP as a 0/VDD voltage with 20 ps edges into the DCO's proportional input.

## Loop deck (model/azq_model.sp)

REFCK: 250 MHz pulse with 2 ps edges (breakpoints on the edges: exact events). The logic in d_cosim
(build/logic/azorq_cosim.so, `make logic-cosim`), clock-to-output 10 ps; its nodes are listed din[26]
first and dout[24] first; every d_cosim input has a net of its own (Azorq design failures, Model). The codes
enter the DCO through dac_bridges with 20 ps edges. A preset start (pre = 1, preset code) and a
reference delay (tref) are parameters, for the agreement runs. Outputs: azq_events.vcd (every event of
REFCK, DIVR, UP, enable, state, lock and the codes, at 1 fs) and azq_freq.txt (the DCO frequency every
0.5 ns).

## Measurements (tools/azq/model.py)

- est_err_pct: mean DCO frequency while the corrected estimate's code is held, from 1 ns after it is
  written to the start of ACQUIRE, relative to M x 250 MHz. fit_err_pct (printed, not a figure): the
  same for the fitted line's code, held through the third count.
- lock_us: from enable to the later of the lock flag's last rise (up to the end of the run) and the
  first reference edge from which the phase error (DIVR rising edge minus REFCK rising edge, both
  XSPICE events) stays within +-5 ps of its final value (median of the last 32 cycles) to the end of
  the run; the run must go on at least 50 reference cycles after it.
- Worst: largest |est_err_pct| and largest lock_us over every run.

## Model bench (benches/model.py, signoff bench `model`)

1. Transistor DCO at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the DCO bench's
   functions (probe, lay_out, simulate, nearest_code; largest step 2 ps, holds from 2 ns on): one
   transient per range with the 32-point coarse table at F = 0, UP = 1 and one hold at C = 16,
   F = 127 (K_F per range); one transient of long holds at the code nearest 4.0 GHz (F = 64): UP
   toggled three times (Df_P) and the DCO's supply at -5/+5 mV twice (supply sensitivity). The fitted
   table, gains and measured frequencies go to dco_measured.json in the run folder; the runs' results
   to model_results.json.
2. fit_card: Tc as measured; tf(R) = K_F / (f0 f127); tp from Df_P, scaled to the other ranges by their
   mean coarse step (the proportional load is a fraction of the coarse unit).
3. Cold starts: M = 12..18 from DCO starting phase 0, and M = 12, 16, 18 from phases 1.37 and 2.71
   cycles (DIV4's four cycles seen at 0, 1/3 and 2/3: the count windows fall at other phases).
   Two ngspice processes at once; 3.2 us from enable a run.
4. Prints est_err_pct, est_err_pct_m16, m_run, then lock_us (worst over all runs) and lock_us_m16
   only when every run locked; otherwise it names the runs without lock and exits non-zero.

## Figures

All from the model (behavioural loop, logic as RTL), fitted to the transistor DCO (analog/dco.sp) at
the corner. Each figure comes from `signoff sim signoff/azorq.toml model --corner <corner>`; two ngspice
processes at once; m_run = 7 (every M) at every corner.

### tt (0.70 V, 25 C)

Bench time 602 s (DCO measurement 327 s at a 2 ps largest step, 13 cold starts of 32-51 s each).
Transistor DCO: code nearest 4.0 GHz R = 2, C = 13; K_F 0.663 MHz/LSB, Df_P 0.388 MHz, supply
8.78 MHz/mV; coarse step 119-134 fine LSB (mean 127/129/129/123 for R = 0..3), so 128 fine
codes span 0.99-1.04 of a coarse step.

| M | DCO phase (cycles) | after the fit (%) | est_err (%) | lock (us) | pe p-p, last 32 cycles (ps) |
|---|---|---|---|---|---|
| 12 | 0 | +0.442 | -0.498 | 1.661 | 4.6 |
| 12 | 1.37 | +0.439 | -0.498 | 1.505 | 4.5 |
| 12 | 2.71 | +0.441 | -0.498 | 1.537 | 5.5 |
| 13 | 0 | +0.039 | -0.819 | 1.725 | 5.0 |
| 14 | 0 | +0.149 | +0.147 | 1.541 | 5.3 |
| 15 | 0 | +0.304 | +0.305 | 1.721 | 2.2 |
| 16 | 0 | +0.514 | -0.211 | 1.697 | 3.1 |
| 16 | 1.37 | -0.031 | -0.031 | 1.845 | 5.3 |
| 16 | 2.71 | -0.031 | -0.031 | 1.673 | 5.7 |
| 17 | 0 | -0.125 | -0.125 | 1.809 | 3.5 |
| 18 | 0 | -0.047 | -0.047 | 1.805 | 2.8 |
| 18 | 1.37 | -0.176 | -0.176 | 1.821 | 4.2 |
| 18 | 2.71 | -0.176 | -0.176 | 1.801 | 2.1 |

tt: est_err_pct = 0.819 (M = 13), lock_us = 1.845 (M = 16, phase 1.37), est_err_pct_m16 = 0.211,
lock_us_m16 = 1.697. "After the fit": the fitted line's code, held through the third count (printed by
the bench, not a figure). pe p-p: the phase error's spread over the last 32 reference cycles of the run.

![cold start at tt, M = 16](../img/lock_model_tt.png)

doc/img/lock_model_tt.png: M = 16, DCO phase 0, from that tt run; made by `make model-plot`
(`python3 benches/model.py --plot build/signoff/azorq.sim.model/spec/model/tt doc/img/lock_model_tt.png`)
right after the bench (signoff empties its run folders on the next run).

### ss (0.665 V, 125 C, cscale 1.2)

`signoff sim signoff/azorq.toml model --corner ss`: bench time 551 s (DCO 263 s, at the DCO functions'
own 4 ps largest step: this run came before the bench capped it at 2 ps). Transistor DCO: code
nearest 4.0 GHz R = 3, C = 8; K_F 0.577 MHz/LSB, Df_P 0.454 MHz, supply 8.55 MHz/mV; coarse step
125-140 fine LSB (fine span 0.94-0.97 of a coarse step); range 3 spans 2.32-5.28 GHz.

| M | DCO phase (cycles) | after the fit (%) | est_err (%) | lock (us) | pe p-p (ps) |
|---|---|---|---|---|---|
| 12 | 0 | +0.087 | +0.087 | 1.701 | 2.3 |
| 12 | 1.37 | +0.095 | -1.081 | 1.957 | 3.7 |
| 12 | 2.71 | +0.233 | +0.233 | 1.737 | 3.7 |
| 13 | 0 | -0.023 | -0.023 | 1.781 | 2.1 |
| 14 | 0 | -0.045 | -0.045 | 1.793 | 4.9 |
| 15 | 0 | -0.315 | -0.317 | 1.821 | 4.7 |
| 16 | 0 | -0.538 | +0.149 | 1.801 | 2.7 |
| 16 | 1.37 | -0.540 | +0.149 | 1.793 | 4.4 |
| 16 | 2.71 | -1.038 | -0.353 | 1.677 | 4.4 |
| 17 | 0 | -0.780 | -0.130 | 1.801 | 1.9 |
| 18 | 0 | -1.013 | +0.238 | 1.689 | 1.6 |
| 18 | 1.37 | -1.025 | -0.405 | 1.809 | 2.2 |
| 18 | 2.71 | -2.084 | +0.005 | 1.789 | 2.8 |

ss: est_err_pct = 1.081 (M = 12, phase 1.37), lock_us = 1.957 (the same run), est_err_pct_m16 = 0.149,
lock_us_m16 = 1.801, m_run = 7. At ss the range search takes 0.41 us (all four ranges counted), each
W = 64 count 0.29 us, the fit 0.08, the third count 0.16, the correction 0.09, acquisition 0.29-0.45
and tracking to the lock flag 0.17 us.

### ff (0.735 V, -40 C, cscale 0.8)

`signoff sim signoff/azorq.toml model --corner ff`: bench time 612 s (DCO 341 s at a 2 ps largest step).
Transistor DCO: code nearest 4.0 GHz R = 0, C = 11; K_F 0.628 MHz/LSB, Df_P 0.442 MHz, supply
8.65 MHz/mV; coarse step 119-132 fine LSB (fine span 0.97-1.03 of a coarse step); range 3 reaches
13.6 GHz at C = 0 (the 5.0 GHz floor code keeps the loop away from it).

| M | DCO phase (cycles) | after the fit (%) | est_err (%) | lock (us) | pe p-p (ps) |
|---|---|---|---|---|---|
| 12 | 0 | +0.247 | +0.247 | 1.405 | 7.8 |
| 12 | 1.37 | +0.088 | +0.088 | 1.453 | 3.0 |
| 12 | 2.71 | +0.091 | -1.007 | 1.669 | 7.5 |
| 13 | 0 | +0.250 | +0.250 | 1.561 | 5.1 |
| 14 | 0 | +0.291 | +0.293 | 1.413 | 2.1 |
| 15 | 0 | +0.331 | -0.530 | 1.725 | 1.6 |
| 16 | 0 | +0.282 | +0.280 | 1.393 | 4.7 |
| 16 | 1.37 | -0.317 | +0.444 | 1.537 | 4.0 |
| 16 | 2.71 | -0.317 | +0.444 | 1.449 | 2.9 |
| 17 | 0 | -0.060 | -0.060 | 1.617 | 4.0 |
| 18 | 0 | -0.030 | -0.030 | 1.613 | 3.1 |
| 18 | 1.37 | -0.030 | -0.030 | 1.589 | 2.7 |
| 18 | 2.71 | -0.030 | -0.030 | 1.449 | 1.6 |

ff: est_err_pct = 1.007 (M = 12, phase 2.71), lock_us = 1.725 (M = 15), est_err_pct_m16 = 0.280,
lock_us_m16 = 1.393, m_run = 7.

## Findings for the other blocks
- Fine span against the drawn ratio: the logic moves C when F leaves [2, 125] and lands 121 LSB away.
  With the DCO netlist of the first tt runs the coarse step was 126-143 fine LSB (fine span 0.93-0.98
  of a step): each C move jumped the frequency by 5-22 LSB (3-14 MHz), and M = 13, sitting at the
  C = 21/22 boundary, ping-ponged C with a +-300 ps phase swing and never locked in 3.2 us. With the
  latest netlist the step is 119-134 LSB at tt (span 0.99-1.04) and 125-140 at ss (0.94-0.97, the
  netlist of that run): still short of the architecture's 1.06, so a target near a C boundary can
  still hunt at ss.
- The secant correction can undo a good fit: tt M = 13 +0.04 % after the fit became -0.82 %; ss M = 12
  (phase 1.37) +0.10 % became -1.08 %; ff M = 12 (phase 2.71) +0.09 % became -1.01 %. The third count
  (W = 32 on DIV4) is +-1 of about 96-144 counts, 0.7-1.0 %, against the 0.8 % the budget gives it.
  A W = 64 third count, or a correction applied only when the count misses its target by more than
  one, would keep the fit's better results.
- Lock time margin: 1.85 us (tt), 1.96 us (ss), 1.73 us (ff) worst against the 2 us bar. At ss the
  range search alone takes 0.41 us (four W = 16 counts) against its 0.06 us budget; each W = 64 count
  takes 0.29 us (budget 0.26), acquisition 0.29-0.45 us (budget 0.3).
- Supply sensitivity 8.6-9.0 MHz/mV at every corner against the 3 MHz/mV budget (Azorq design
  review, DR-11); the model carries it (ksup), but no supply ripple run is made here yet.

## Not done
- jitter_ps and ripple_pp_ps (rows of bench `model`) are not printed by this bench yet: the phase
  noise by source and the supply-ripple run are not part of it.
