# refrx: reference receiver

`.subckt refrx VDD VSS IN OUT` (analog/refrx.sp) is a Schmitt inverter followed by two inverters that
drive REFCK. REFIN arrives through a 50 ohm source. OUT is inverted, so REFCK rises when REFIN falls.
REFCK clocks the phase detector and the logic and carries 1 fF of wire between blocks.

## Design

Every device is drawn at 20 nm, the one gate length of the kit. The Schmitt stage is a stack of two
pull-up and two pull-down devices with a feedback device on each middle node. The outer pull-down NN1
against its feedback device NNF sets the rising trip point, and the outer pull-up NP1 against NPF sets
the falling one. The hysteresis follows the fin ratio of each pair, 5:1 on the pull-down side and 4:1 on
the pull-up side, and it spreads with the threshold voltage over temperature by a factor of about 1.7
between ss at 125 C and ss at -40 C. The pull-down pair is drawn at 20:4 fins rather than 10:2, because
the larger pair spreads less (56.9 to 97.2 mV against 54.7 to 96.2 mV). With the ratios at 4:1 on both
sides the hysteresis reached 103.3 mV at ss and -40 C.

The output inverters (3/3 fins, then 12/8) give REFCK a sharp rising edge into its load (about 10 ps,
a sizing estimate that no bench prints), so the detector's sampling instant sits close to REFCK's
crossing at every corner.

| device | fins | reason |
|---|---|---|
| NN1 / NNF | 20 / 4 | rising trip point, 5:1 |
| NP1 / NPF | 4 / 1 | falling trip point, 4:1 |
| NN2, NP2 | 4 | inner devices of the stack |
| NP3 / NN3 | 3 / 3 | fan-out of about 4 into the output stage |
| NP4 / NN4 | 12 / 8 | sharp REFCK rising edge, the sampling edge |

## Figures

All figures are from the schematic. The frontend bench measures the trip points on a ramp up and down
through 50 ohm that moves at VDD in 40 ns between 0.2 and 0.8 VDD, and the delay from REFIN at 250 MHz with 30 ps edges, both at half swing, with
REFCK loaded by the detector, 2 fF of logic clock and 1 fF of wire. Its trip deck
(benches/frontend_trip.sp) was first run by hand with ngspice at each corner's header, on the committed
refrx and bbpd at its own 1 ps step (run folders build/try/outputs-21/tt, ss, ff, ss_cold and
ff_hot_low), and gave the same trip points as the whole bench below to within 0.1 mV.

| figure | tt | ss | ff | ss, -40 C | ff, 125 C, 0.665 V | row |
|---|---|---|---|---|---|---|
| refrx_hyst_mv | 73.79 | 56.86 | 83.36 | 97.17 | 52.26 | 50-100 |
| refrx_vhigh_mv / refrx_vlow_mv | 362.8 / 289.0 | 338.3 / 281.4 | 381.1 / 297.8 | 366.4 / 269.2 | 330.5 / 278.2 | |
| refrx_delay_ps | 29.18 | 38.61 | 23.06 | 34.61 | 27.22 | at most 50 |
| refrx_power_uw (250 MHz, with its loads) | 1.34 | 1.30 | 1.50 | 1.17 | 1.38 | |
| power_uw (receiver and detector) | 2.67 | 2.82 | 3.04 | 2.10 | 3.01 | at most 200 at tt |

The ss, -40 C column is the row refrx_hysteresis_cold, and the last column is the fast, hot crossing at
low supply, which is not a row. The runs are `signoff sim -j 1 signoff/azorq.toml frontend --corner C
--out DIR` with DIR build/try/outputs-29 (tt), outputs-30 (ss), outputs-32 (ff), outputs-final-front-sscold
(ss with `--at temp=-40`, on commit 0619502) and outputs-31 (ff with `--at temp=125 --at vdd=0.665`).
Every frontend row was met in each, and each took 4.3 to 5.2 processor minutes (3.9 to 5.8 with the
cold runs that the commands also started). The whole CI run on a clean clone of commit 29b8d21 gave the
same figures at tt, ss, ff and ss, -40 C on the same netlists, in 3.12 to 3.64 CPU minutes a corner. The
fast, hot crossing was not part of that run.

Added jitter (50 fs rms in the plan's budget) is not simulated here, because ngspice's devices are
silent in transient, and belongs to the noise budget.
