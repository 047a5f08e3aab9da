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

In the netlist the 2^k units of coarse bit k are one instance (dco_unit1 to dco_unit16) carrying 2^k
times the capacitor, the switch's fins and junction and the plate wire, and the eight replicas on UP are
one instance (dco_replica). This is exact because the units share both nodes and the junction rule is
linear in fin count. A held code (R, C, F) = (2, 16, 64) at tt, UP = 0, read over 12 periods after 3
periods and 1 ns of start (5.3 ns of transient, trap at 2 ps, the bench's deck with the input stages as
readers), gave 3.782388 GHz on the merged netlist and 3.782385 GHz on the repeated one (1 ppm apart), at
5.15 and 8.60 s of machine time a simulated ns, with both runs and two other ngspice runs on the machine
(build/try/cmp/merged and build/try/cmp/repeated, made by a script that calls tools/azq/dco.py's
lay_out and simulate on the corner header of `signoff sim signoff/azorq.toml dco --corner tt`).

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
chgtol 1e-15, at every corner, and saves only the vectors it reads. At wire = 2 the probe runs alone.

| deck | codes held (R, C, F) | read for |
|---|---|---|
| probe | (3, 0, 0) and (0, 0, 0) with UP = 1, then (0, 31, 127) | the table's period guesses, and fmin and fmax at wire = 2 |
| table | F = 0 and F = 127 at every C of every range | the overlap of every adjacent pair of bands, the coarse step in LSB at every code, the line residual, the code nearest 4 GHz and K_F there |
| table | (R, 0, 0) with UP = 1 in every range | the top of every range, fmax and the range overlap |
| table | (R, 31, 127) and (R, 0, 0) with UP = 1 | the swing of all eight nodes |
| detail | the code nearest 4 GHz at F = 64 with UP = 0, 1, 0, 1, then the DCO's own supply 5 mV low and high | the proportional step, the supply sensitivity, the power and the buffered duty |
| start | the same code, EN low and then high | the EN-low levels and the start time |

The table is one transient. Each range is swept in Gray order of C, so that one coarse bit moves at a
time, and F alternates between the two codes of a coarse code, so that C and F never move together.
Ranges 1 and 3 are swept backwards, so that each range starts on the code where the one before ended
and the banks never move with the range. A code is read over 1.15 guessed periods after a wait of 0.75
of a guessed period, plus 0.5 for every coarse unit that turns off on entering it (the fine bank opening
counts as one unit) and 0.03 for every unit that turns on. A plate whose switch opens floats and
recharges over several periods. A change of range waits 1.5 ns more, and the first code 1 ns more while
the ring starts. The guesses are the line of range 0 between its probed ends, divided for each range
above by the probed ratio of ranges 3 and 0 a range, and made 1 % long. On the previous tables every
window so holds 1.16 to 1.19 true periods, where the eight nodes' edges, T/8 apart, need 1.125 for one
full period of one node.

Figures at every corner, schematic, from `signoff sim signoff/azorq.toml dco --corner tt -j 1 --out
build/try/dco3-11`, `... --corner ss -j 1 --out build/try/dco3-8` and `... --corner ff -j 1 --out
build/try/dco3-10`:

| figure | tt | ss | ff | bar or budget |
|---|---|---|---|---|
| fmin_ghz (R = 0, C = 31, F = 127) | 1.585 | 0.934 | 2.713 | at most 3.0 |
| fmax_ghz (R = 3, C = 0, F = 0, UP = 1) | 8.801 | 5.460 | 13.979 | at least 4.5 |
| overlap_min_pct | 4.01 | 4.09 | 3.97 | at least 1.0 |
| range_overlap_min_pct | 58.3 | 64.7 | 48.3 |  |
| swing_high_min_v | 0.701 | 0.663 | 0.738 | at least 0.9 VDD |
| swing_low_max_v | -0.002 | 0.000 | -0.004 | near 0 |
| coarse_step_min_lsb | 120.6 | 120.5 | 120.5 | 119 |
| coarse_step_max_lsb | 122.1 | 122.0 | 122.2 | 123 |
| code nearest 4 GHz (R, C, F = 64) | 2, 17 | 3, 9 | 0, 11 | |
| kf_mhz_per_lsb there | 0.740 | 0.940 | 0.797 | at most 1.5 |
| dfp_mhz there | 0.391 | 0.441 | 0.435 | 0.3 to 0.8 |
| ksup_mhz_per_mv there | 7.63 | 7.98 | 6.34 | at most 5 |
| power_mw there | 2.53 | 2.14 | 2.26 | 1 to 4 |
| duty, worst of CK0..CK270 at T = 16 (%) | 49.11 | 48.40 | 49.43 | 50 +- 3 |
| hold_high_min_v, hold_low_max_v (EN low) | 0.700, 0.000 | 0.664, 0.001 | 0.735, 0.000 | |
| start_ns (EN rising to a period within 2 %) | 0.45 | 0.49 | 0.45 | at most 5 |
| bench minutes (one core, loaded machine) | 26.3 | 44.4 | 22.5 | 8 |

Per range at tt:

| range | fmin (GHz) | fmax (GHz) | least band overlap (%) | coarse step (LSB) | line residual (%) |
|---|---|---|---|---|---|
| 0 | 1.585 | 3.467 | 4.79 | 120.6 to 121.2 | 0.41 |
| 1 | 2.183 | 4.758 | 4.67 | 120.7 to 121.3 | 0.64 |
| 2 | 3.006 | 6.516 | 4.30 | 120.8 to 121.8 | 1.07 |
| 3 | 4.092 | 8.801 | 4.01 | 120.9 to 122.1 | 1.59 |

The line residual is the largest deviation of the period from the line through C = 16 and C = 31, in %
of the period.

Range ends with every wire load doubled, schematic, from the wire = 2 runs that the same commands make
(tt_wire_2, ss_wire_2 and ff_wire_2 in their run folders, 1.0 to 1.1 minutes):

| figure | tt | ss | ff | bar |
|---|---|---|---|---|
| fmin_ghz, wire = 2 | 1.577 | 0.929 | 2.700 | at most 3.0 (stretch) |
| fmax_ghz, wire = 2 | 8.332 | 5.143 | 13.326 | at least 4.5 (stretch) |

Doubling every wire load moves the slowest code by 0.5 % and the fastest by 5 %, so the range keeps its
margin (ff: 2.70 GHz against 3.0, ss: 5.14 GHz against 4.5).

### Against the previous bench

The previous bench held both ends of every range in its probe, ran the ranges in one deck with 1.5 ns at
each change, and read windows of 1.2 guessed periods on guesses 10 % long. Its figures in the whole CI
run on commit 97d5b3c, beside this bench's:

| figure | tt previous | tt this | ss previous | ss this | ff previous | ff this |
|---|---|---|---|---|---|---|
| fmin | 1.5849 | 1.5849 | 0.9338 | 0.9338 | 2.7130 | 2.7130 |
| fmax | 8.8171 | 8.8015 | 5.4775 | 5.4599 | 13.9886 | 13.9794 |
| least overlap | 4.10 % | 4.01 % | 4.02 % | 4.09 % | 4.04 % | 3.97 % |
| range overlap | 58.4 % | 58.3 % | 65.1 % | 64.7 % | 48.4 % | 48.3 % |
| swing high | 0.7008 V | 0.7008 V | 0.6626 V | 0.6626 V | 0.7384 V | 0.7381 V |
| least step | 120.63 LSB | 120.60 LSB | 120.51 LSB | 120.52 LSB | 120.60 LSB | 120.53 LSB |
| largest step | 122.00 LSB | 122.10 LSB | 122.09 LSB | 122.01 LSB | 122.06 LSB | 122.16 LSB |
| kf | 0.7393 | 0.7398 | 0.9408 | 0.9399 | 0.7963 | 0.7967 |
| dfp | 0.3982 | 0.3915 | 0.4646 | 0.4411 | 0.4424 | 0.4348 |
| ksup | 7.633 | 7.632 | 7.984 | 7.984 | 6.344 | 6.344 |
| power | 2.529 mW | 2.529 mW | 2.138 mW | 2.138 mW | 2.264 mW | 2.263 mW |
| duty error | 0.886 % | 0.886 % | 1.604 % | 1.603 % | 0.570 % | 0.570 % |
| start | 0.446 ns | 0.446 ns | 0.489 ns | 0.489 ns | 0.450 ns | 0.450 ns |

The readings carry the history of the floating plates. Holding one code for ten periods after different
codes at tt (build/try/dco3-x/settle), R = 3, C = 20 read 5.14443 to 5.14468 GHz at F = 0 and 5.03260 to
5.03268 GHz at F = 127, and R = 0, C = 20 read 1.99344 to 1.99349 and 1.94970 to 1.94972 GHz, 10 to
50 ppm apart, while one full period reads within 5 ppm. Range 0 starts the same way in every run here.
Its least overlap read 4.77, 4.79, 4.74 and 4.62 % and its coarse steps 120.6 to 121.2, 120.6 to 121.2,
120.6 to 121.3 and 120.6 to 121.4 LSB in the previous bench, this bench, a run with one deck per range
(build/try/dco3-2) and a run that waited 0.5 of a period after closing switches
(build/try/dco3-x/base05). The least overlap therefore carries about 0.15 % of noise and a coarse step about 0.15 LSB.
Single codes of range 3 read up to 200 ppm apart between the two benches, where this bench sweeps the
range backwards and so reaches every code from the other side.

Against that noise, fmin, the swing, kf, ksup, the power, the duty and the start time move by 0.1 % or
less, the least overlap by 0.07 to 0.09 % and the coarse steps by 0.1 LSB at most. dfp moves 1.7 % at
tt and ff and 5 % at ss with nothing in its deck changed but a start 0.5 ns earlier, which is the noise
of a 100 ppm difference read over five periods.

The previous bench read fmax one guessed period after all 31 coarse units and the fine bank opened, and
this bench reads it after the ring starts with those switches open and at the end of a sweep, 0.18 % (tt),
0.32 % (ss) and 0.07 % (ff) lower, and the range overlap with it. Holding (3, 0, 0) with UP = 1 after
(3, 31, 127) at tt read 8.813 GHz 0.25 ns after the change and 8.801 GHz 4.75 ns after
(build/try/dco3-x/settle/fmax), so the previous figure was read before the opened plates settled.

## Coarse step at the carries

The previous bench of the first revision read C = 15 to 16 as 117.4 (range 3) to 118.8 LSB (range 0) at
tt and down to 115.8 LSB at ff. Holding C = 15 and 16 of range 3 at tt at both fine ends for twelve
periods each (gear at 2 ps, build/try/dco2-x/s3) gave 153 LSB read at 0.5 to 1.1 periods after the
change, 117.7 at 1.5 to 2.5 periods and 120.0 at 4 to 6 periods, and C = 7 to 8 gave 119.8 and 121.0.
That bench read 1.1 to 2.4 periods after the carry, so the short steps were the reading, not the
circuit. With the Gray order and the waits for opened and closed plates, every step reads 120.5 to
122.2 LSB over ranges, codes and corners, within 121 +- 2.

Note that the ring does take several periods to settle after a carry. The loop model's plate settling
after a code change stands for this.

## Phase spacing

In the settle holds at tt (ranges 0 and 3, build/try/dco3-x/settle), the rising edges of P0 to P7 sit
at k T/8 within 0.0003 of T/8 at every code read. The falling edges all sit 0.063 (range 3) to 0.076
(range 0) of T/8 early, the same for every node, which is a crossing duty of 49.1 to 49.2 %.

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

The bench takes 26.3 (tt), 44.4 (ss) and 22.5 (ff) minutes on one core of a loaded machine
against the 8 planned, so its entry in the sign-off configuration allows 90.

Nearly all of it is device evaluation. In 8 ns of the table deck at tt, 92 % of the CPU time is the
matrix load of about 600 BSIM-CMG devices, at 3.2 Newton iterations a 2 ps step (build/try/dco3-x/save).
Options do not move this: reltol 2e-3, vntol 1e-5 and abstol 1e-8 cut the iterations by 1 to 3 % at the
same time a point, and saving only the vectors read saved 5 % of the time and 75 % of the memory. A
simulated nanosecond costs 7 to 13 s on this machine, so the bench's time is its simulated time.

Simulated time and CPU minutes by deck at tt:

| deck | previous bench (CI, commit 97d5b3c) | this bench (build/try/dco3-11) |
|---|---|---|
| probe | 17.6 ns, 2.7 min (8 codes, 1.5 ns at each range) | 7.0 ns, 1.0 min (3 codes) |
| table | 205.3 ns, 32.9 min | 192.3 ns, 22.7 min |
| detail | 11.7 ns, 2.2 min | 11.2 ns, 1.8 min |
| start | 9.5 ns, 1.4 min | 6.5 ns, 0.7 min |

The table splits into windows and waits. Laid out on the previous tables, the previous bench's table was
102.7 ns of windows and 102.2 ns of waits at tt, and this one is 91.9 and 99.9 (ss: 171.6 and 166.8
against 153.3 and 162.9; ff: 61.4 and 63.5 against 55.1 and 62.2). One period of each of the 256 band
edges adds up to 77.7 ns at tt, 129.8 at ss and 46.4 at ff, which at the 7 to 9 s a nanosecond of the
runs above is 9, 17 and 7 minutes before any wait, probe or detail. The specification's wording keeps all 256: the overlap of
every adjacent pair of bands needs both edges of every code, and the coarse step in LSB needs the fine
span at every range, code and corner. So 8 minutes a corner cannot be met by reading every band edge
over a full period at a 2 ps step, and steps above 2 ps stop these decks.

The levers, each measured at tt unless named:

| lever | result |
|---|---|
| windows of 1.15 guessed periods on guesses from the probe made 1 % long, 1.16 to 1.19 true periods against 1.32 to 1.42 | 10.8 ns less at tt; kept |
| a probe of 3 codes in place of both ends of every range | 17.6 to 7.0 ns; kept |
| a shorter wait at a change of range than the 1.5 ns set for revision 2's starved supply | a change of range settles in 0.4 to 0.6 ns, and 3 periods of the range entered read the first code of range 3 204 ppm slow at ff (build/try/dco3-5); 1.5 ns kept |
| each code held in all four ranges in turn, so that the banks move once for four readings | about 1.8 ns of range waits a code, 115 ns in all; not taken |
| one deck per range, each started fresh (build/try/dco3-2) | ranges 1 to 3 read up to 190 ppm slow and the bench took 34.6 minutes; not taken |
| 0.5 in place of 0.75 of a period after switches close (build/try/dco3-x/base05) | 7 % less table, but 8 units read 141 ppm fast 0.5 of a period after they close in range 3, where range 3's least overlap fell to 2.69 % and its steps spread to 119.4 to 123.7 LSB; not taken |
| shorter waits after switches open | a unit or the fine bank still reads 20 to 60 ppm fast 1.25 periods after it opens and 8 units 26 to 65 ppm after 4.75 (build/try/dco3-x/settle), so these waits are not more than enough; kept |
| 0.03 of a period more for every unit that turns on | 16 units read 480 ppm fast 0.77 of a period after they close (build/try/dco3-2); kept |
| a start-up run of 2.5 ns after EN rises in place of 5 | 9.5 to 6.5 ns; kept |
| KLU, gear, steps of 3 ps and more | measured before (failure notes), not repeated |

## Not met

- Supply sensitivity 6.34 to 7.98 MHz/mV against 5 (see above).
- Bench time 22.5 to 44.4 minutes a corner against 8 (see above).

## Not run

Quadrature under mismatch was not measured (the quad bench is not built). The impulse-sensitivity
phase-noise estimate and the specification's crossings (slow and cold, fast and hot at low supply) were
not run on this netlist with this bench.

## Plot

doc/img/dco_tuning_tt.png shows the band of every coarse code (F = 0 top edge, F = 127 bottom edge) of
each range at tt. It is made from the tt run above by
`python3 tools/azq/plot_dco.py build/try/dco3-11/spec/dco/tt/dco_tables.json doc/img/dco_tuning_tt.png`.

## Test tables

tests/cases/dco_tables_tt.json, dco_tables_ss.json and dco_tables_ff.json are the bench's dco_tables.json
of the runs above (`--out build/try/dco3-11` for tt, `dco3-8` for ss, `dco3-10` for ff), copied unchanged.
Their "generator" key names the command. The logic bench's table generator (`make logic-tables`) reads
them and writes rtl/tb/azorq_dco_tables.svh. On these tables the logic bench has 0 failures in 55 cases and a worst sequence of 441 reference cycles
(`signoff sim signoff/azorq.toml logic --corner tt --out build/try/dco3-12`, RTL).
