# Noise budget

The jitter of the locked loop is an estimate built from simulated sensitivities and device noise.
ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here is the
jitter of a noisy transient, and none is the jitter of a noiseless run. The budget (tools/azq/noise.py)
measures the DCO's impulse sensitivity function (ISF) with charge kicks in one transient, takes the
device noise from `.noise` at bias points of that transient, turns the noise of every edge outside the
ring into time by the slope of that edge, and shapes each source by the bang-bang loop linearised
around the jitter at the detector's input. The deterministic part (the limit cycle and the sigma-delta
on F) comes from the model's noiseless locked run. Every source is integrated from 10 kHz to 125 MHz
at the DCO's frequency, and the total is their root sum of squares.

## DCO

One transient runs the ring at the code that the caller gives, its nodes loaded as in the loop top:
the four output buffers on P0, P2, P4 and P6 (each into 21 fF of spine and wire), the divider's
standard input stage on P1 (2/2 fins; the divider's flops behind it do not reach P1), 1 fF of wire on
every node and the code pins held by buffers like the loop top's. The proportional input is held at
UP = 0. After 2.5 ns of start-up, 20 triangular current pulses of 0.2 fC (2 ps at the base, about 1 %
of a node's charge swing) are injected into P0, three cycles apart. Each of 10 phases of the cycle is
kicked twice, once with each sign, so that the second-order response and any slow drift cancel in the
fitted ISF. The transient uses trap with a 2 ps largest step, the largest that any DCO deck takes.

The edges of all eight nodes, rising and falling, are fitted at once to `t = n T + o_s + a_j`, with one
period T, one offset o_s for each edge sequence and one intercept a_j for each stretch between kicks
(from 1.2 cycles after a kick to 1 ps, the pulse's half width, before the next one). An edge that
crosses while a pulse rises takes part of its charge, so it is left out. The shift of kick j is `a_(j+1) - a_j`, and its phase
sensitivity is `h = -2 pi shift / (T q)` in rad/C (a kick that makes the edges later is a phase lag).
A Fourier series of four harmonics is fitted to the 20 samples, and node P(k) takes the ISF of P0
shifted by its own measured delay, since every node carries the same stage, bank and load.

Device noise comes from `.noise` at five bias points over the first half cycle, every ring node held by
a voltage source at its transient value and every held source read by a current-controlled sensor of
gain 1. The sensors are summed with weight 1 for the noise itself, and once with weight k + 1 for node
P(k), so that the ratio of the two tells which node each device injects into. The second half cycle is
the first with P(k) and P(k+4) exchanged. The white level of every device is read at 1 GHz, below the
corners of the bank's series capacitors, and its flicker coefficient K (S = K/f) at 1 MHz. `.noise`
runs with the default sparse solver, since KLU breaks it, and with rshunt = 1 Tohm to hold the floating
bank plates.

The free-running phase noise follows Hajimiri and Lee (A general theory of phase noise in electrical
oscillators, IEEE JSSC 33(2), 1998), with the noise taken as cyclostationary:

    S_phi(f) = sum_k < h_k^2 W_k > / (2 pi f)^2  +  sum_g < h_k(g) sqrt(K_g) >^2 / (f (2 pi f)^2)
    L(f)     = S_phi(f) / 2

where < > is the mean over the cycle, W_k the white current density into node k and K_g the flicker
coefficient of group g. The NMOS devices of one node are on at nearly the same time, and so are its
PMOS devices, so each of the two sets is one flicker group. A device whose noise reaches several nodes (the slice-enable drivers, whose lines
go to every stage) is put on the node that its weight ratio is nearest, and the run prints the largest
of them.

## Edges outside the ring

A second transient of 5.5 ns (2 ps largest step) runs the ring with the divider on P1, the buffer of P0
into its spine, the input stages of the other three buffers, and the reference (a 0/VDD clock with 30 ps edges through 50 ohm) into refrx, whose REFCK clocks the
BBPD on DIVR and DIVRB. It gives one crossing of every stage of the reference path (REFIN, the Schmitt
output, its buffer, REFCK) and of the buffer's rising path (a1, a2, the twelve inverters d1 to d12,
the gate gp and the last stage into CK0), DIVR's crossing with DIVRB and the BBPD's decision time.

Each stage is then held at its crossing: its input and its output node at their transient values, in a
small deck of refrx, BBPD and buffer alone. The noise current S into the output node, integrated over
the window t_w from 10 % of the swing to the crossing, against the charging current I of the held
source (I = C dV/dt), moves the crossing by

    sigma^2 = (S_white / 2) t_w / I^2          S_t(f) = (K / f) (t_w / I)^2

The input node of refrx is held by 50 ohm and about 2 fF, so its window is R C. For the BBPD the input
pair's drains are held at their mean during a decision with CK high and DIVR = DIVRB at their crossing
level. Their noise current, referred to the input by the pair's transconductance (two operating points
1 mV apart) and averaged over the decision time t_d, is an input noise S / (2 gm^2 t_d), which the slope
of DIVR - DIVRB at its crossing turns into time. The white jitter of an edge is spread evenly up to half
its edge rate (the reference and the BBPD at 250 MHz, the buffer at the DCO's frequency), and its
flicker part keeps its 1/f shape. The phase noise of the reference oscillator itself is not part of
the IP and is left out.

## Loop

The loop is taken at the reference rate. A sign from the BBPD steps the DCO by Df_P for the next cycle
and adds Ki LSB to the integral, which moves the DCO by K_F a LSB. In time units, with the detector
linearised as K = sqrt(2/pi) / sigma_e,

    G(z) = K (T_ref / f_DCO) (Df_P + K_F Ki / (1 - z^-1)) / (z - 1)

The DCO's noise reaches the output through 1 / (1 + G), the reference and the BBPD through G / (1 + G),
and the buffer directly. sigma_e, the rms phase error at the detector's input, is the limit cycle's rms
and the random part of the error together, found by iteration.

The deterministic part is read from the phase-error series of the model's noiseless locked run (DIVR -
REFCK at every reference cycle): its in-band rms from the periodogram of the series. A first-order
sigma-delta on F holds a fraction of an LSB, whose error is uniform over one LSB, white, and worth
K_F T_ref / f_DCO of phase a cycle; its in-band part after 1 / (1 + G) is printed as sigma_delta, and
limit_cycle is the rest of the series in quadrature, since the model run contains both.

## Interface

The model bench calls, at tt only:

    noise.jitter_budget(folder, header, netlist, code, f_dco_hz, pe_series_s, kf_hz_per_lsb, dfp_hz,
                        ki_lsb, m=16, f_ref_hz=250e6)

| argument | meaning |
|---|---|
| folder | folder for the decks, logs and noise_budget.json (created) |
| header, netlist | the corner's header and netlist; the netlist must hold dco, divider, refrx, bbpd and obuf |
| code | (R, C, F) of the DCO near f_dco_hz |
| f_dco_hz | the DCO's frequency at the code (the kicks are placed by it; the measured one is used after) |
| pe_series_s | DIVR - REFCK at every reference cycle in lock, noiseless model run (s) |
| kf_hz_per_lsb, dfp_hz, ki_lsb | K_F, the proportional step and the tracking Ki |
| m, f_ref_hz | divide ratio and reference frequency |

| result key | meaning |
|---|---|
| jitter_ps | total, 10 kHz to 125 MHz, rms (estimate) |
| sources | ps by source: dco_thermal, dco_flicker, reference, bbpd, buffers, sigma_delta, limit_cycle |
| l_1mhz_dbc | L of the free-running DCO at 1 MHz, also split as l_1mhz_white_dbc and l_1mhz_flicker_dbc |
| f_dco_hz, dco_power_mw | measured in the kick transient |
| shared_white_fraction | share of the ring's white noise from devices that reach several nodes |
| detector_gain_per_s, detector_input_jitter_ps | the linearised BBPD |
| isf, edges | the ISF samples and fit, and every edge stage's window, current, slope and jitter |
| spectra | offsets and L(f) at the output by source, for `noise.plot(result, png)` |

A simulation that fails, a log without its end mark, a missing or garbled noise file, an edge that is
not found or a detector with no gain raises NoiseError or SimError, never a zero figure.

## Results at tt

All figures below are estimates from simulated sensitivities and device noise on the schematic, made by
the model bench at tt in the whole CI run on a clean clone of commit 171e639, with the buffer of
commit 2bf591d and every ring node loaded as the chip loads it (its run folder
build/signoff/azorq/spec/model/tt, noise/noise_budget.json and the bench's log). The noise code was
(2, 12, 107) at 4.002 GHz, M = 16, with the bench's own fit (K_F 0.703 MHz/LSB) and the tracking Ki of
3/64 LSB, and the series was the locked reference cycles of its M = 16 cold start. The whole CI run of
commit 99a480c, on the buffer with four tapered inverters, gave 0.558 ps (DCO thermal 0.188, flicker
0.025, reference 0.088, BBPD 0.042, buffer 0.033, sigma-delta 0.266, limit cycle 0.440 ps).

| source | rms, 10 kHz to 125 MHz |
|---|---|
| DCO thermal | 0.190 ps |
| DCO flicker | 0.027 ps |
| reference (50 ohm source and refrx) | 0.080 ps |
| BBPD | 0.039 ps |
| output buffer (one phase) | 0.016 ps |
| sigma-delta on F | 0.258 ps |
| limit cycle (rest of the model's series) | 0.546 ps |
| total | 0.640 ps |

The total is under the jitter limit of 4.5 ps and the stretch limit of 3.5 ps. The limit cycle
dominates. The linearised BBPD gain was 1.23e12 per second at 0.65 ps of phase error at its input.

The ring at (2, 12, 107), 4.002 GHz, gave L(1 MHz) -96.8 dBc/Hz free running (white -98.1, flicker
-102.5 dBc/Hz) at 2.82 mW of ring power.

Every edge jitter below is per edge, white, before the loop.

| stage | window | current | jitter |
|---|---|---|---|
| REFIN (50 ohm) | 0.13 ps (R C) | 62 uA | 75 fs |
| Schmitt output | 5.0 ps | 65 uA | 46 fs |
| receiver buffer | 4.4 ps | 95 uA | 45 fs |
| REFCK | 4.6 ps | 317 uA | 22 fs |
| buffer input stage (a1) | 7.4 ps | 441 uA | 34 fs |
| buffer second stage (a2) | 2.8 ps | 293 uA | 19 fs |
| buffer chain, d1 to d12, each | 1.6-2.2 ps | 381-439 uA | 12-15 fs |
| buffer gate (gp) | 2.5 ps | 556 uA | 12 fs |
| CK0 | 5.7 ps | 1154 uA | 13 fs |
| buffer, in all | | | 63 fs |
| BBPD, 8.4 ps decision, gm 0.52 mS | | | 49 fs (6.8 mV on DIVR - DIVRB at 138 mV/ps) |

doc/img/phase_noise_tt.png shows L(f) at the output by source from that run, drawn by
`noise.plot(json.load(open("RUN/noise_budget.json")), "doc/img/phase_noise_tt.png")` with tools/ on the
Python path. The limit cycle is not drawn, since it is a series of tones, not a density.

Earlier runs on DCO revision 3, with the other blocks as of commit 16d6cd6, were made by one call of
`jitter_budget` from a command bench in a copy of the configuration outside the project (`signoff sim
COPY noise --corner tt --out build/try/noise-11`, code (2, 17, 32), 4.011 GHz), and gave 0.80 ps in all
and -96.1 dBc/Hz at 1 MHz. There a 2 ps largest step in the kick transient gave -96.8 dBc/Hz and
0.263 ps of DCO thermal jitter against -96.1 dBc/Hz and 0.284 ps at 3 ps, and kicks of twice the charge
(0.4 fC, build/try/noise-12) gave -96.5 dBc/Hz and 0.233 ps, so the kicks are small enough for the
response to be linear. The budget runs at 2 ps, since above it the DCO decks stop on Newton failures.

## Not covered

- The reference oscillator's own phase noise and the supply's noise are not in the budget. The benches'
  supplies are ideal.
- 131 devices reach several ring nodes, the largest of them the slice-enable drivers, whose lines go to
  every stage. Together they carry 2.3 % of the ring's white noise at the first bias point (result key
  shared_white_fraction, the run above). Each is put on one node, so its correlated effect on all nodes
  is not modelled.
- DCO noise above 125 MHz that the detector's sampling folds into its input is left out of sigma_e.
- The proportional bank is held at UP = 0 during the kicks. The budget runs at tt only, as the jitter
  limit sets it, and was not run at other corners.

## Tests

`python3 -m pytest tests/test_noise.py` holds known answers for every step of the budget:

| part | known answer |
|---|---|
| ISF integration | the textbook white phase noise of a sinusoidal ISF; flicker upconverted by the ISF's mean alone; one device's flicker coherent over the cycle |
| band and series | white density over 10 kHz to 125 MHz (half the band gives sqrt 2 less); an in-band and an out-of-band tone |
| kicked ring | edges with known shifts of both signs; eight nodes 45 degrees apart with a three-term ISF, read back with its sign, its negation, every node's delay, the bias points of a quiet cycle and the power, with one kick on P0's edge |
| edge stages | linear ramps of unequal rates at every stage: crossing, window from 10 % of the swing and slope, each beside an edge of the other sense |
| detector | crossing time, level and slope of DIVR - DIVRB, the decision time as the first of SA and SB in both orders, and the pair's drain level at mid-decision |
| stage and detector jitter | the charge rule, the 50 ohm window and the input-referred detector noise, by hand |
| device noise | spectra of a known raw file (tests/cases/noise_device_raw.txt), the device-to-node map and the device names in a hierarchy |
| loop | the gain's sign and scale, the error and tracking transfers, the sigma-delta and edge densities |

Each measurement also has cases that must fail: missing, garbled (tests/cases/noise_device_garbled_raw.txt,
tests/cases/noise_edges_garbled.dat) and short files, a missing node, a detector whose input falls, a
latch that never decides, a stage that never switches, a ring that draws no power, and zero or negative
currents, slopes and windows.
