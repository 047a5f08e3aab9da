# DCO

The DCO is a four-stage pseudo-differential ring whose eight nodes swing from rail to rail and give
eight phases 45 degrees apart. Each stage holds two half-stages (one per polarity) and a pair of
cross-coupled keepers that tie the two polarities together. A half-stage is four tri-state slices in
parallel, each an inverter with its enable devices at the rails. The base slice is on in every range and
the other three are switched in by a thermometer decode of R, so the ring's drive, not its supply, sets
the range. Every node carries one bank of switched loads (coarse, fine and proportional) and a fixed load.
Nothing starves the ring, so its nodes reach both rails and every reader (the output buffers, the divider
and the dummies) crosses near the ring's own midpoint.

The netlist is `analog/dco.sp`, subcircuit `dco`. All figures below come from the schematic (BSIM-CMG
ASAP7 lvt transistors, ideal capacitors scaled by cscale, wire loads written {C*cscale*wire}).

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 0.70 V nominal |
| EN | in | 1 runs the ring; 0 holds P0..P3 low and P4..P7 high |
| R1, R0 | in | range, R = 0 slowest, R = 3 fastest |
| C4..C0 | in | coarse code, C = 0 no load (fastest), C = 31 full load |
| F6..F0 | in | fine code, F = 0 fastest, F = 127 slowest |
| UP, UPB | in | proportional path from the phase detector's latch; UPB = 1 adds the proportional load |
| P0..P7 | out | ring nodes, P(k) lags P0 by k x 45 degrees; P0, P2, P4, P6 feed the buffers, P1 the divider |

Every code input is a static gate load (the coarse bits go through local drivers inside the block).
UP and UPB see the same load, because UP drives replicas of the proportional cells.

## Ring and ranges

| slice | input fins (P and N) | enable fins | on in |
|---|---|---|---|
| base | 53 | 106 | every range |
| A | 19 | 38 | R >= 1 |
| B | 26 | 52 | R >= 2 |
| C | 34 | 68 | R = 3 |

The drive totals 53, 72, 98 and 132 fins, about x1.36 a range. Because the off slices keep their drains on
the node, the node capacitance is the same in every range and the frequency follows the drive. The enable
devices have twice the input fins, so a slice drives about two thirds of a plain inverter of its input
fins. The keepers (13 fins) are a quarter of the base slice. Each node has a fixed load of 51 fF, which
sets the band together with the banks and sets the power spent at 4 GHz.

The ring was sized from a first-order estimate of thermal phase noise for a ring oscillator,
L(df) = (8/3) (kT/P) (VDD/Vchar) (f0/df)^2, with VDD/Vchar about 2.3 for these short-channel devices,
because the project's impulse-sensitivity estimate did not exist yet when the sizes were chosen. At the
measured 2.53 mW at 4 GHz (tt) it gives about -98 dBc/Hz at 1 MHz, 3 dB inside the -95 dBc/Hz budget.
Flicker noise is not in this estimate, and the impulse-sensitivity estimate was not run on this netlist
as part of the DCO's work.

## Banks

Every coarse bit is built from identical unit cells. Bit k has 2^k of them. A unit holds a 3.52 fF
capacitor from the node to its plate, a 10-fin switch from the plate to VSS and the plate's 0.15 fF wire,
so every parasitic scales with the bit weight. With the switch off, the plate (wire and junction,
about 0.26 fF) is in series with the capacitor, and the step per unit is 3.28 fF. The switch's on
resistance times the unit capacitor is about 2 ps.

A fine cell is a series capacitor Cs from the node to a plate with 2.4 fF to VSS and its 0.15 fF wire,
shorted by its switch. The step is Cs^2 / (Cs + Cp), with Cp the plate's whole capacitance, switch
junction included. The LSB is drawn as 1.06/128 of a coarse step (27.1 aF), so that 128 LSB span
1.06 coarse steps. The switches are 6 fins for bits 0 to 3 and 13 fins for bits 4 to 6, so that the
large bits have about the same on-resistance time constant as a coarse unit and shrink alike at the
fast edges of range 3.

The proportional cell is a fine cell drawn at 0.6 LSB with a 3-fin switch on UPB. Its replica on UP has
the same switch and plate, but its series capacitor goes to VSS, so it loads UP alike and moves no node.

Every node carries one identical bank and a reader or its dummy. P3, P5 and P7 carry a dummy of the
buffer's first two stages (2/2 and 4/4 fins), so all eight nodes see one load.

## Enable

EN gates every slice. With EN low no slice drives, a 1-fin NMOS holds each of P0..P3 low and a 1-fin PMOS
holds each of P4..P7 high, and the keepers keep that state. Every node carries both hold devices, one of
them always off, so the hold adds the same load to every node. When EN rises, the last stage alone sees
inputs that disagree with its outputs, and the ring starts from that stage.

## Figures

The bench is `benches/dco.py`, run as `signoff sim signoff/azorq.toml dco --corner C`. It drives every
code pin through two inverters of its own from PWL sources and loads the ring as the loop top does: 1 fF of
wire on every phase, the four output buffers at mid trim (T = 16) into their 1 fF and 20 fF spine, and the
divider's input stage on P1. Gear at a largest step of 2 ps is used at every corner. The bench measures
both ends of every range with the swing of all eight nodes, then the band edges (F = 0 and F = 127,
UP = 0) of every coarse code of every range, then at the code nearest 4 GHz (F = 64) the proportional
step, the supply sensitivity (the DCO's own supply 5 mV low and high), the power and the buffered duty,
and last the EN-low state and the start after EN rises. At wire = 2 it measures both ends of the range
alone.

Figures at every corner, schematic, from `signoff sim signoff/azorq.toml dco --corner ss,tt -j 2 --out
build/try/dco-4` (tt, ss) and `signoff sim signoff/azorq.toml dco --corner ff -j 1 --out build/try/dco-6`
(ff):

| figure | tt | ss | ff | bar or budget |
|---|---|---|---|---|
| fmin_ghz (R = 0, C = 31, F = 127) | 1.585 | 0.934 | 2.711 | at most 3.0 |
| fmax_ghz (R = 3, C = 0, F = 0, UP = 1) | 8.778 | 5.468 | 13.855 | at least 4.5 |
| overlap_min_pct (range 3) | 3.96 | 3.90 | 4.02 | at least 1.0 |
| range_overlap_min_pct | 58.3 | 65.0 | 48.0 | |
| swing_high_min_v | 0.701 | 0.663 | 0.738 | at least 0.9 VDD |
| swing_low_max_v | -0.002 | 0.005 | -0.004 | near 0 |
| coarse_step_min_lsb | 117.4 | 117.4 | 115.8 | 119 |
| coarse_step_max_lsb | 122.2 | 122.2 | 122.1 | 123 |
| code nearest 4 GHz (R, C, F = 64) | 2, 17 | 3, 9 | 0, 11 | |
| kf_mhz_per_lsb there | 0.739 | 0.939 | 0.793 | at most 1.5 |
| dfp_mhz there | 0.343 | 0.307 | 0.440 | 0.3 to 0.8 |
| ksup_mhz_per_mv there | 7.61 | 7.96 | 6.32 | at most 5 |
| power_mw there | 2.53 | 2.14 | 2.26 | 1 to 4 |
| duty, worst of CK0..CK270 at T = 16 (%) | 49.11 | 48.39 | 49.42 | 50 +- 3 |
| hold_high_min_v, hold_low_max_v (EN low) | 0.700, 0.000 | 0.665, 0.001 | 0.735, 0.000 | |
| start_ns (EN rising to a period within 2 %) | 0.45 | 0.50 | 0.45 | at most 5 |
| bench minutes (one core, loaded machine) | 39.4 | 54.3 | 25.0 | 8 |

Per range at tt:

| range | fmin (GHz) | fmax (GHz) | least band overlap (%) | coarse step (LSB) | line residual (%) |
|---|---|---|---|---|---|
| 0 | 1.585 | 3.467 | 4.66 | 118.8 to 121.4 | 0.50 |
| 1 | 2.183 | 4.755 | 4.51 | 118.6 to 121.5 | 0.77 |
| 2 | 3.005 | 6.508 | 4.27 | 118.2 to 121.8 | 1.20 |
| 3 | 4.088 | 8.778 | 3.96 | 117.4 to 122.2 | 1.83 |

The line residual is the largest deviation of the period from the line through C = 16 and C = 31, in %
of the period.

Range ends at every corner, schematic. The wire = 1 figures come from the first (probe) run of
`--out build/try/dco-4` (ss) and `--out build/try/dco-6` (ff), the wire = 2 figures from
`signoff sim signoff/azorq.toml dco --corner tt,ss,ff -j 3 --out build/try/dco-2`, all on this netlist:

| figure | tt | ss | ff | bar |
|---|---|---|---|---|
| fmin_ghz | 1.585 | 0.934 | 2.711 | at most 3.0 |
| fmax_ghz | 8.778 | 5.468 | 13.855 | at least 4.5 |
| fmin_ghz, wire = 2 | 1.577 | 0.929 | 2.699 | at most 3.0 (stretch) |
| fmax_ghz, wire = 2 | 8.314 | 5.151 | 13.219 | at least 4.5 (stretch) |

Doubling every wire load moves the slowest code by 0.5 % and the fastest by 5-6 %, so the range keeps
its margin (ff: 2.70 GHz against 3.0, ss: 5.15 GHz against 4.5).

## Not met

- Coarse step 115.8 to 122.2 LSB against 119 to 123. At tt, away from the carries, every step reads
  120.0 to 122.2 LSB in every range. The short steps sit at the carries alone: C = 15 to 16 reads 117.4
  (range 3) to 118.8 (range 0), and C = 7 to 8 and 23 to 24 read 119.6 to 120.0. At a carry the plates
  of the bits that turn off are left floating and recharge over about a period (the switch conducts in
  reverse below VSS), and the bench settles one period before it reads, so part of the dip may be the
  reading, not the drawn step. This was not checked with a longer settling time.
- Supply sensitivity 6.3 to 8.0 MHz/mV against 5. Nothing starves the ring, so its current follows VDD. A light
  starving header (a few tens of mV) would lower it, at the cost of some swing.
- The bench takes 25 to 54 minutes a corner on one core of a loaded machine against the 8 minutes
  planned, so its entry in the sign-off configuration allows 90. The
  cost is about 600 BSIM-CMG devices at a 2 ps step over about 180 ns of held codes (256 band edges,
  each settled one period and read over 1.2). The step cannot grow (the time step collapsed at 3 and
  4 ps), and the band overlap needs every adjacent pair of every range.

## Not run

The phase order and the spacing of the eight phases were not measured in this revision, nor quadrature
under mismatch (the quad bench is not built). The impulse-sensitivity phase-noise estimate and the
specification's crossings (slow and cold, fast and hot at low supply) were not run on this netlist.

## Plot

doc/img/dco_tuning_tt.png shows the band of every coarse code (F = 0 top edge, F = 127 bottom edge) of
each range at tt. It is made from the tt run of the bench by
`python3 tools/azq/plot_dco.py RUN/dco_tables.json doc/img/dco_tuning_tt.png`.

## Test tables

tests/cases/dco_tables_tt.json, dco_tables_ss.json and dco_tables_ff.json are the bench's dco_tables.json
of the runs above, copied unchanged. Their "generator" key names the command. The logic bench's table
generator reads them.
