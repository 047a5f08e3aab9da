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
divider's input stage on P1. Every deck uses trap at a largest step of 2 ps with abstol 1e-9 and
chgtol 1e-15, at every corner. The bench measures both ends of every range with the swing of all eight
nodes, then the band edges (F = 0 and F = 127, UP = 0) of every coarse code of every range, then at the
code nearest 4 GHz (F = 64) the proportional step, the supply sensitivity (the DCO's own supply 5 mV low
and high), the power and the buffered duty, and last the EN-low state and the start after EN rises. At
wire = 2 it measures both ends of every range alone.

The band edges are read in one transient. Each range is swept in Gray order of C, so that one coarse bit
moves at a time, and F alternates between the two codes of a coarse code, so that C and F never move
together. Each code is read over 1.2 estimated periods after a wait of 0.75 of a period plus 0.5 of a
period for every coarse unit that turns off on entering it (the fine bank opening counts as one unit). A
plate whose switch opens floats and recharges over several periods, while a closing switch settles within
0.75 of a period. A binary count would open 15 units at once at C = 15 to 16; the Gray order opens 8 at
most.

Figures at every corner, schematic, from `signoff sim signoff/azorq.toml dco --corner tt --out
build/try/dco2-1`, `... --corner ff --out build/try/dco2-2` and `... --corner ss -j 1 --out
build/try/dco2-3`:

| figure | tt | ss | ff | bar or budget |
|---|---|---|---|---|
| fmin_ghz (R = 0, C = 31, F = 127) | 1.585 | 0.934 | 2.713 | at most 3.0 |
| fmax_ghz (R = 3, C = 0, F = 0, UP = 1) | 8.817 | 5.477 | 13.989 | at least 4.5 |
| overlap_min_pct (range 3) | 4.10 | 4.02 | 4.04 | at least 1.0 |
| range_overlap_min_pct | 58.4 | 65.1 | 48.4 | |
| swing_high_min_v | 0.701 | 0.663 | 0.738 | at least 0.9 VDD |
| swing_low_max_v | -0.002 | 0.005 | -0.005 | near 0 |
| coarse_step_min_lsb | 120.6 | 120.5 | 120.6 | 119 |
| coarse_step_max_lsb | 122.0 | 122.1 | 122.1 | 123 |
| code nearest 4 GHz (R, C, F = 64) | 2, 17 | 3, 9 | 0, 11 | |
| kf_mhz_per_lsb there | 0.739 | 0.941 | 0.796 | at most 1.5 |
| dfp_mhz there | 0.398 | 0.465 | 0.442 | 0.3 to 0.8 |
| ksup_mhz_per_mv there | 7.63 | 7.98 | 6.34 | at most 5 |
| power_mw there | 2.53 | 2.14 | 2.26 | 1 to 4 |
| duty, worst of CK0..CK270 at T = 16 (%) | 49.11 | 48.40 | 49.43 | 50 +- 3 |
| hold_high_min_v, hold_low_max_v (EN low) | 0.700, 0.000 | 0.664, 0.001 | 0.735, 0.000 | |
| start_ns (EN rising to a period within 2 %) | 0.45 | 0.49 | 0.45 | at most 5 |
| bench minutes (one core, loaded machine) | 37.8 | 47.8 | 28.8 | 8 |

Per range at tt:

| range | fmin (GHz) | fmax (GHz) | least band overlap (%) | coarse step (LSB) | line residual (%) |
|---|---|---|---|---|---|
| 0 | 1.585 | 3.471 | 4.77 | 120.6 to 121.2 | 0.41 |
| 1 | 2.183 | 4.764 | 4.62 | 120.7 to 121.4 | 0.65 |
| 2 | 3.006 | 6.525 | 4.35 | 120.8 to 121.7 | 1.05 |
| 3 | 4.092 | 8.817 | 4.10 | 120.9 to 122.0 | 1.61 |

The line residual is the largest deviation of the period from the line through C = 16 and C = 31, in %
of the period.

Range ends with every wire load doubled, schematic, from the wire = 2 runs that the tt and ff commands
make (tt_wire_2 and ff_wire_2 in their run folders) and from `signoff sim signoff/azorq.toml dco --corner
ss --at wire=2 -j 1 --out build/try/dco2-4` (2.6, 2.6 and 3.2 minutes):

| figure | tt | ss | ff | bar |
|---|---|---|---|---|
| fmin_ghz, wire = 2 | 1.577 | 0.929 | 2.700 | at most 3.0 (stretch) |
| fmax_ghz, wire = 2 | 8.346 | 5.160 | 13.338 | at least 4.5 (stretch) |

Doubling every wire load moves the slowest code by 0.5 % and the fastest by 5 %, so the range keeps its
margin (ff: 2.70 GHz against 3.0, ss: 5.16 GHz against 4.5).

### Against the previous bench

The previous bench (gear at 2 ps, codes in binary order, one estimated period of settling) gave at tt, in
the whole CI run on commit 7fe8dd1: fmin 1.585, fmax 8.778, overlap 3.99 %, coarse step 117.4 to
122.1 LSB, kf 0.738, dfp 0.397, ksup 7.61, power 2.529 mW, duty 49.11 %, start 0.45 ns. Trap reads the
ring up to 0.45 % faster than gear at tt (1.0 % at ff), most at the fastest codes, because gear at 2 ps reads 0.56 % low against trap at
1 ps (trap at 2 ps reads 0.13 % low). This moves fmax by 0.45 % at tt and 0.96 % at ff. Every figure at
the 4 GHz code moves by 0.3 % or less, while two runs of the previous bench on the same netlist gave dfp
as 0.343 and 0.397 MHz. The coarse steps move at the carries alone (C = 15 to 16 from 117.4 to 121.1 LSB in range 3), and
with them the least overlap (3.99 to 4.10 %).

## Coarse step at the carries

The previous bench read C = 15 to 16 as 117.4 (range 3) to 118.8 LSB (range 0) at tt and down to 115.8 LSB
at ff. Holding C = 15 and 16 of range 3 at tt at both fine ends for twelve periods each (gear at 2 ps,
build/try/dco2-x/s3) gave 153 LSB read at 0.5 to 1.1 periods after the change, 117.7 at 1.5 to 2.5
periods and 120.0 at 4 to 6 periods, and C = 7 to 8 gave 119.8 and 121.0. The previous bench read 1.1 to
2.4 periods after the carry, so the short steps were the reading, not the circuit. With the Gray order
and the wait for opened plates, every step reads 120.5 to 122.1 LSB over ranges, codes and corners,
within 121 +- 2.

Note that the ring does take several periods to settle after a carry. The loop model's plate settling
after a code change stands for this.

## Supply sensitivity

The ring is not starved, so its current follows VDD. Two resistive headers (a PMOS with its gate on VSS
between VDD and the four stages, 200 fF of decoupling on the ring's supply) were tried at tt at
R = 2, C = 17, F = 64 (trap at 2 ps, build/try/dco2-x/h0, h300, h600):

| header | ring supply (V) | f (GHz) | ksup (MHz/mV) | ksup / f (MHz/mV per GHz) | swing high (V) |
|---|---|---|---|---|---|
| none | 0.700 | 3.990 | 7.63 | 1.91 | 0.703 |
| 600 fins | 0.662 | 3.704 | 7.41 | 2.00 | 0.665 |
| 300 fins | 0.631 | 3.456 | 7.14 | 2.07 | 0.634 |

A resistive header lowers the frequency more than the sensitivity, so at the same frequency the ring is
as sensitive or more, and at 300 fins the swing already sits at 0.9 VDD. Meeting 5 MHz/mV needs the ring's
current set by a source that does not follow VDD (a regulated or current-starved supply with its own
reference). That is a change of the block's architecture and was not made.

## Bench time

The bench takes 29 to 48 minutes a corner on one core of a loaded machine against the 8 planned, so its
entry in the sign-off configuration allows 90. Almost all of it is the band-edge transient: 256 held codes
of about 600 BSIM-CMG devices at a 2 ps step (205 ns at tt, 104220 time points). Device evaluation takes
88 % of the run, at about 3.2 Newton iterations a time point (a 3 ns deck at tt). The levers were measured on 32 held codes of
ranges 0 and 3 (build/try/dco2-x):

| lever | result |
|---|---|
| abstol 1e-9, chgtol 1e-15 | frequencies within 90 ppm of the default, same time; kept |
| KLU in place of sparse | the same frequencies, 11 % faster in one comparison on a loaded machine; not adopted |
| trap in place of gear at 2 ps | 6 to 11 % faster, and 0.13 % from trap at 1 ps where gear is 0.56 %; kept |
| 3 ps | 1.3 to 1.75 times faster at tt, stops at ff with trap or gear |
| 4 to 6 ps | stop at tt with every tolerance tried; 4 ps with cshunt 1e-17 is no faster than 3 ps |
| a step that follows the period | needs steps above 3 ps in ranges 0 and 1, which stop |
| fewer codes | not taken: the overlap is judged at every adjacent pair of every range |
| shorter settling | a closing switch settles in 0.75 of a period, an opening one takes several (see above) |

The Gray order and the waits add 5 % of transient time, which the carry readings need.

## Not met

- Supply sensitivity 6.3 to 7.98 MHz/mV against 5 (see above).
- Bench time 28.8 to 47.8 minutes a corner against 8 (see above).

## Not run

The phase order and the spacing of the eight phases were not measured in this revision, nor quadrature
under mismatch (the quad bench is not built). The impulse-sensitivity phase-noise estimate and the
specification's crossings (slow and cold, fast and hot at low supply) were not run on this netlist.

## Plot

doc/img/dco_tuning_tt.png shows the band of every coarse code (F = 0 top edge, F = 127 bottom edge) of
each range at tt. It is made from the tt run above by
`python3 tools/azq/plot_dco.py build/try/dco2-1/spec/dco/tt/dco_tables.json doc/img/dco_tuning_tt.png`.

## Test tables

tests/cases/dco_tables_tt.json, dco_tables_ss.json and dco_tables_ff.json are the bench's dco_tables.json
of the runs above (`--out build/try/dco2-1` for tt, `dco2-3` for ss, `dco2-2` for ff), copied unchanged.
Their "generator" key names the command. The logic bench's table generator (`make logic-tables`) reads
them and writes rtl/tb/azorq_dco_tables.svh. On these tables the logic bench has 0 failures in 55 cases
and a worst sequence of 441 reference cycles (`signoff sim signoff/azorq.toml logic --corner tt --out
build/try/lead-logic-2`, RTL).
