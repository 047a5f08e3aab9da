# refrx: reference receiver

`.subckt refrx VDD VSS IN OUT` (analog/refrx.sp) is a Schmitt inverter followed by two inverters that
drive REFCK. REFIN arrives through a 50 ohm source. OUT is inverted, so REFCK rises when REFIN falls.
REFCK clocks the phase detector and the logic and carries 1 fF of wire between blocks.

## Design

The Schmitt stage is a stack of four 4-fin devices with a 1-fin feedback device on each middle node.
The pull-up pair against NPF sets the falling trip point and the pull-down pair against NNF the rising
one. The feedback devices are drawn at 21 nm. At 20 nm the hysteresis reached 101 mV at ss and -40 C,
and 22 nm left 49.7 mV at ff, 125 C and 0.665 V, so the drawn length centres the spread between the
two crossings. The output inverters (3/3 fins, then 12/8) give REFCK a rising edge of about 10 ps into
4 fF, so the detector's sampling instant sits close to REFCK's crossing at every corner.

| device | fins, length | reason |
|---|---|---|
| NP1, NP2, NN1, NN2 | 4, 20 nm | stack against the feedback: 3 fins gave 101 mV at tt, 5 fins 62 mV |
| NPF, NNF | 1, 21 nm | hysteresis within 50-100 mV from ss cold to ff hot at low supply |
| NP3, NN3 | 3, 20 nm | fan-out of about 4 into the output stage |
| NP4 / NN4 | 12 / 8, 20 nm | sharp REFCK rising edge, the sampling edge |

## Figures

Schematic, bench frontend: `signoff sim signoff/azorq.toml frontend --corner C`. The hysteresis comes
from a 40 ns ramp up and down through 50 ohm, the delay from REFIN at 250 MHz with 30 ps edges, both at
half swing, with REFCK loaded by the detector, 2 fF of logic clock and 1 fF of wire.

| figure | ss | tt | ff | ss, -40 C | row |
|---|---|---|---|---|---|
| refrx_hyst_mv | 55.1 | 75.2 | 87.5 | 99.6 | 50-100 |
| refrx_vhigh_mv / refrx_vlow_mv | 355.0 / 299.9 | 377.1 / 301.9 | 395.4 / 307.8 | 375.6 / 275.9 | |
| refrx_delay_ps | 32.4 | 24.9 | 20.0 | 29.3 | at most 50 |
| refrx_power_uw (250 MHz, with its loads) | 0.97 | 0.98 | 1.08 | 0.88 | |

The ss, -40 C column is the row refrx_hysteresis_cold, which signoff runs at ss alone. The figures
come from `signoff sim signoff/azorq.toml frontend --corner C` with the detector's 20-fin tail on REFCK
(build/try/front3-ss2, front3-tt2 with `--at temp=25` and front3-ff2 with `--at temp=-40`).

The specification's crossings are in the crossings note. Added jitter (50 fs rms in the plan's
budget) is not simulated here, because ngspice's devices are silent in transient, and belongs to the
noise budget.
