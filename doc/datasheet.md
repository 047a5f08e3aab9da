# Azorq datasheet

Quadrature all-digital PLL, ASAP7 (pre-layout, predictive low-threshold FinFET models, nmos_lvt and
pmos_lvt). 250 MHz reference, M = 12..18, four phases at 3.0-4.5 GHz. Supply 0.70 V +-5 %, -40..125 C.
Corners as the specification's limits give them: tt (0.70 V, 25 C, passives x1.0), ss (0.665 V, 125 C,
x1.2), ff (0.735 V, -40 C, x0.8); wire loads 0.15 fF local, 1 fF between blocks, 20 fF spine per phase.

Every figure names its run: a bench of signoff/azorq.toml (run by `signoff run signoff/azorq.toml`, or
alone by `signoff sim signoff/azorq.toml BENCH --corner X`). "Schematic" is transistors in ngspice;
"model" is the behavioural loop fitted to the transistor DCO at the same corner. No layout is drawn: no
figure is from an extracted netlist. The noise figures (jitter) are not estimated yet.

## The specification's rows

| row (specification) | bar | tt | ss | ff | run, source |
|---|---|---|---|---|---|
| 1. range low, fmin_ghz | <= 3.0 GHz | 1.509 | 0.905 | 2.628 | dco bench, schematic |
| 1. range high, fmax_ghz | >= 4.5 GHz | 8.420 | 5.179 | 13.62 | dco bench, schematic |
| 1. coarse bands overlap, overlap_min_pct | >= 1 % | 2.58 | 2.92 | 2.92 | dco bench, schematic |
| 2. estimate error, est_err_pct (worst M) | <= 3 % | 0.80 | 0.71 | 0.40 | model bench, model |
| 3. lock time, lock_us (worst M) | <= 2 us | 1.921 | 1.841 | 1.765 | model bench, model |
| 4. jitter | <= 4.5 ps | not estimated | | | pending |
| 5. quadrature | <= 2.5 ps | not built | | | pending |
| 6. duty after trim | 50 +- 1.5 % | not built | | | pending |
| 7. phase error in lock, pe_pp_ps | <= 10 ps | 8.08 | 9.12 | run stops | loop bench, schematic |
| 8. power, power_mw | <= 16 mW (tt) | 0.65 | (0.93) | | loop bench, schematic |
| lock on transistors, typical (locked) | 1 | 1 | | | loop bench, schematic |
| lock on transistors, every corner (locked) | 1 | 1 | 1 | run stops | loop bench, schematic |
| model against transistors | <= 20 % | not built | | | pending |
| logic bench: failures, cases | 0, >= 3 | 0, 23 | | | logic bench, RTL |
| reset test: unknown outputs | 0 | 0 | | | reset bench, RTL (Icarus) |
| logic flow: slack, violations | >= 0, 0 | not built | | | pending |
| divider counts (project row) | 0 wrong of 9 | 0 | 0 | 0 | divider bench, schematic |


## Blocks

Design notes with sizes and every bench figure: the DCO, divider, refrx, bbpd, obuf, dcd, logic and model
notes under doc/blocks (titles "DCO", "Divider", "refrx", "bbpd", "obuf", "dcd", "Logic", "Behavioural
model").

| block | devices | job | key figures (schematic unless marked) |
|---|---|---|---|
| refrx | 10 | Schmitt inverter behind the 50 ohm reference source | hysteresis 76.7 mV (tt), delay 24.5 / 31.8 / 19.6 ps (tt/ss/ff); frontend bench |
| bbpd | 25 | StrongARM + NAND SR latch, UP = DCO late | 0 wrong signs at +-2 ps and beyond at every corner; CK-to-UP 41.8 / 62.6 / 29.0 ps; frontend bench |
| dco | 162 | 4-stage pseudo-differential ring, R[1:0] header legs, C[4:0] binary switched capacitors, F[6:0] series-capacitor cells, proportional cell on UPB; one identical bank cell on every node | see "DCO" below |
| divider | 231 | 4 TSPC 2/3 cells, extension for 12..15, counting mode, two-flop retimer on IN | 0 wrong of 9 cases at every corner; retimer margin 77.6 / 64.6 / 86.0 ps; IN-to-DIVR 43.9 / 65.3 / 30.7 ps; divider bench |
| obuf x4 | 18 each | tapered chain, trim on the last pull-down | duty at T = 16: 49.5 / 48.2 / 50.0 %; trim LSB and range unmet (see the obuf note); outputs bench |
| dcd | 69 | TG mux, 2nd-order RC against RC of VDD/2, StrongARM, chopper | 0 wrong of 4 decisions at 48 / 52 % duty at every corner; outputs bench |
| logic | about 6,900 generic cells (yosys) | sequencer, two-point estimator, counters, integral path, lock | logic bench: 23 cases, 0 failures; reset test: 0 unknown outputs (RTL, no corner) |

## DCO (dco bench, schematic)

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz (R = 0, C = 31, F = 127, UP = 0) | 1.509 | 0.905 | 2.628 |
| fmax_ghz (R = 3, C = 0, F = 0, UP = 1) | 8.420 | 5.179 | 13.62 |
| overlap_min_pct (least overlap of adjacent coarse bands) | 2.58 | 2.92 | 2.92 |
| range_overlap_min_pct | 54.1 | 62.0 | 45.4 |
| K_F at the 4 GHz code (MHz/LSB) | 0.853 | 1.021 | 0.834 |
| Df_P at the 4 GHz code (MHz) | 0.693 | 0.772 | 0.708 |
| supply sensitivity (MHz/mV; budget 3) | 8.97 | 8.35 | 8.65 |
| power at 4 GHz (mW) | 0.61 | 0.68 | 0.44 |

The ff column comes from a dco bench run with a 2 ps largest step (the bench's ff setting); tt and ss use
4 ps. With every wire load doubled (dco bench at wire = 2): fmin 1.489 / 0.893 / 2.594 GHz and fmax
8.187 / 5.023 / 13.12 GHz at tt / ss / ff, so the range rows hold; the least coarse-band overlap is
3.06 % at tt but -1.55 % at ff (one code of range 2), so adjacent coarse bands no longer all overlap at ff
with doubled wires. Those ff figures are from a run at a 4 ps step; at the bench's 2 ps ff step the
wire = 2 run stops with "Timestep too small" (at 25.7 ns, on a code source), so the stretch rows at ff
with doubled wires print as not measured. Quadrature with doubled wires is not measured (no quad bench).

Tuning curves at tt: doc/img/dco_tuning_tt.png (made by tools/azq/plot_dco.py from the dco bench's
table).

## Behavioural model (model bench, model fitted at each corner)

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| est_err_pct, worst of M = 12..18 and three count-window phases | 0.80 | 0.71 | 0.40 | <= 3 % |
| lock_us, worst | 1.921 | 1.841 | 1.765 | <= 2 us |
| est_err_pct at M = 16 | 0.10 | 0.22 | 0.40 | |
| lock_us at M = 16 | 1.713 | 1.645 | 1.445 | |

Cold start at tt, M = 16: doc/img/lock_model_tt.png (made by `make model-plot`).

## Not measured yet

Jitter (no noise estimate), quadrature and duty after trim (no quad or duty bench), model against
transistors (no agree bench), supply ripple, the logic's flow (slack and routing). signoff/pending lists
each with its reason.
