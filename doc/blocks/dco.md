# DCO

The DCO is a four-stage pseudo-differential ring whose eight nodes swing from rail to rail and give
eight phases 45 degrees apart. Each stage holds two half-stages (one per polarity) and a pair of
cross-coupled keepers that tie the two polarities together. A half-stage is four tri-state slices in
parallel, each an inverter with its enable devices at the rails. The base slice is on in every range and
the other three are switched in by a thermometer decode of R, so the ring's drive, not its supply, sets
the range. Every node carries one bank of switched loads (coarse, fine and proportional) and a fixed load.
A plate whose switch is open is held at VDD through a bias line, so every load has a defined level in
both states. Nothing starves the ring, so its nodes reach both rails and every reader (the output
buffers, the divider and the dummies) crosses near the ring's own midpoint.

The netlist is `analog/dco.sp`, subcircuit `dco`. All figures below come from the schematic (BSIM-CMG
ASAP7 lvt transistors with junctions by the rule of Device geometry, ideal capacitors and
resistors scaled by cscale and rscale, wire loads written {C*cscale*wire}).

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
UP and UPB see the same load, because UP drives a replica of the proportional cells and of their bias
device.

## Ring and ranges

| slice | input fins (P and N) | enable fins | on in |
|---|---|---|---|
| base | 53 | 106 | every range |
| A | 19 | 38 | R >= 1 |
| B | 26 | 52 | R >= 2 |
| C | 38 | 76 | R = 3 |

The drive totals 53, 72, 98 and 136 fins. Because the off slices keep their drains on the node, the node
capacitance is the same in every range and the frequency follows the drive. The enable devices have
twice the input fins, so a slice drives about two thirds of a plain inverter of its input fins. Slice C
was widened from 34 to 38 fins once the junctions were in, so that range 3 still reaches 4.8 GHz at ss.
The keepers (13 fins) are a quarter of the base slice. Each node has a fixed load of 50 fF, which sets
the band together with the banks and sets the power spent at 4 GHz.

The ring was sized from a first-order estimate of thermal phase noise for a ring oscillator,
L(df) = (8/3) (kT/P) (VDD/Vchar) (f0/df)^2, with VDD/Vchar about 2.3 for these short-channel devices.
At the measured 2.68 mW at 4 GHz (tt) it gives about -98 dBc/Hz at 1 MHz, inside the -95 dBc/Hz
budget. Flicker noise is not in this estimate, and the impulse-sensitivity estimate was not run on this
netlist as part of the DCO's work.

## Banks

Every coarse bit is built from identical units. A unit is a 3.527 fF capacitor from the node to its
plate, a 10-fin switch from the plate to VSS, the plate's 0.15 fF wire and a 48.6 kOhm bias resistor from
the plate to the bit's bias line. With the switch off the plate (wire and junction) is in series with
the capacitor, and the step per unit is about 3.3 fF. The switch's on resistance times the unit
capacitor is about 2 ps. In the netlist the 2^k units of bit k are one instance (dco_unit1 to
dco_unit16) carrying 2^k times the capacitor, the switch's fins and junction and the plate wire, and
1/2^k of the resistor. This is exact because the units share both nodes and the junction rule is linear
in fin count.

A fine cell is a series capacitor Cs from the node to a plate with 2.4 fF to VSS and its 0.15 fF wire,
shorted by its switch, and its own bias resistor. The step is Cs^2 / (Cs + Cp), with Cp the plate's whole
capacitance, switch junction included. The LSB is drawn as 1.06/128 of a coarse step (27.1 aF), so that
128 LSB span 1.06 coarse steps. The switches are 6 fins for bits 0 to 3 and 13 fins for bits 4 to 6, so
that the large bits have about the same on-resistance time constant as a coarse unit.

The proportional cell is a fine cell drawn at 0.84 LSB (Cs = 0.2536 fF, a step of about 22.6 aF) with a
3-fin switch on UPB, which puts Df_P near 0.6 MHz at the 4 GHz code at tt. A fixed step of load moves the
frequency in proportion to f^2, and Df_P follows K_F over corners (0.77 to 0.85 of it), so Df_P spans
0.46 MHz (ff) to 0.67 MHz (ss). The switch stays at 3 fins, which keeps the phase detector's
latch lightly loaded, and its on resistance times Cs is under 1 ps. The bias resistor is 68.2 kOhm,
0.2 ns with the plate as for the fine cells. Its replica on UP (the eight cells of the eight nodes as one
instance) has the same switch, plate and bias resistor, but its series capacitor goes to VSS, so it
loads UP alike and moves no node.

### Plate bias

Each bit has one bias line shared by its plates on all eight nodes: a PMOS from VDD to the line, gated by
the bit's own switch gate, and from the line one resistor to each plate. When the switch is on, the PMOS
is off and no current flows; when the switch is off, the PMOS pulls the line to VDD and the resistor
holds the plate there. The plates of one bit swing at eight phases 45 degrees apart, so the line carries
almost no ring signal. Each resistor is sized with its plate's capacitance to 0.2 ns, a pole near
0.8 GHz, five times below 4 GHz. By a first-order estimate the off load then carries a fraction
(2 pi f 0.2 ns)^-2 of its step at a ring frequency f (7 % at 3 GHz, 3 % at 4.5 GHz), alike for coarse
and fine cells, so the coarse step in fine LSB does not move with it; the measured steps are indeed
flat over ranges. The PMOS is one fin for each unit or cell it serves
(8 x 2^k fins for coarse bit k, 8 for each fine bit and for the proportional cells).

A plate held at VDD swings about 0.33 V either side of it, so its switch stays off through the cycle.
A floating plate, as before, dipped below VSS and turned its own switch on in reverse, and it recharged
over several nanoseconds after each opening (the loop model's plate settling). A stack of 20 nm devices
was not used for the bias: the 30 to 70 kOhm that 0.2 ns needs for a unit or a fine cell is four to nine
one-fin devices in series (about 7.8 kOhm each, fully on at tt), and over the 104 plates that would
have added 400 to 900 devices to the block's 355. The bias resistors are ideal resistors scaled by
rscale, as every resistor of the project.

An opened plate still has to rise from VSS to VDD, and the charge it draws through its capacitor is a
current into the ring node while it does, so the ring runs fast for about a nanosecond after a switch
opens. At ss one or two units read 40 to 50 ppm fast 1 ns after they open and sixteen units 300 ppm,
halving or better each further 0.25 ns, and the fine bank 54 ppm; a switch that closes settles within
0.5 ns (held codes at (3, 10..16) read period by period, build/try/rec3/ss, on the netlist before the
last sizing of slice C, Cfx and Cu). This is far shorter than a reference period, and the settling
check below shows what the loop sees of it.

Every node carries one identical bank and a reader or its dummy. P0, P2, P4 and P6 feed the output
buffers, whose input stage is 32/20 fins with three inverters on its output, and P1 feeds the divider's
2/2-fin input stage. P3, P5 and P7 each carry a dummy (dco_dummy) made of two parts: dco_reader, the
divider's input stage with a 4/4-fin load, and dco_pad, the rest of the buffer's input stage and its
load (30/18 fins, then 50/60 fins with three nets of wire). P1 carries dco_pad inside the block, so
with the divider on it all eight nodes see the buffer's input stage. The testbenches stand dco_reader on
P1 for the divider.

The heavier readers lower the fastest code by 1.2 %, 1.1 % and 1.5 % at tt, ss and ff (7.733, 4.908 and
12.02 GHz against 7.830, 4.960 and 12.21 GHz) and move the coarse steps by at most 0.14 LSB (120.56 to
121.27, 120.82 to 122.22 and 120.02 to 120.74 LSB). These are the dco bench's runs
build/try/obufmm-9-dco-tt, -ss and -ff against build/try/dco-6tt, -ss and -ff on the 2/2-fin dummies.
Those runs still stood 2/2-fin stages on P0, P2, P4 and P6, so they carried only half of the readers'
extra load. Since commit 2cc4bc2 every bench deck stands dco_dummy on P0, P2, P4 and P6 (Azorq design
failures, Quadrature and duty benches), and the fastest code reads 7.638, 4.857 and 11.845 GHz, the
slowest 1.490, 0.885 and 2.517 GHz and the coarse steps 120.49 to 121.32, 120.80 to 122.27 and 120.07 to
120.77 LSB at tt, ss and ff (`signoff sim -j 6 signoff/azorq.toml dco model --corner tt,ss,ff --out
build/try/ld-1`).

## Enable

EN gates every slice. With EN low no slice drives, a 26-fin NMOS pulls each of P0..P3 low and a 26-fin
PMOS pulls each of P4..P7 high. They are twice the keepers, so they flip a stage whose keepers latched
the other way when the slices stopped. Every node carries both hold devices, one of them always off, so
the hold adds the same load to every node. When EN rises, the last stage alone sees inputs that disagree
with its outputs, and the ring starts from that stage.

## Testbench

The bench is `benches/dco.py`, run as `signoff sim signoff/azorq.toml dco --corner C`. It drives every
code pin through two inverters of its own from PWL sources and loads the ring as the loop top does: 1 fF
of wire on every phase, the block's dummy of a buffer's input stage (dco_dummy) on P0, P2, P4 and P6, or the four output
buffers at mid trim (T = 16) into their 1 fF and 20 fF spine, and on P1 the reader that the block's
dummies stand for, so that the two halves of the ring carry equal loads. Every deck uses trap at a
largest step of 2 ps with abstol 1e-9 and chgtol 1e-15, at every corner, and saves only the vectors it
reads. Each code is read over whole periods of the rising and falling edges of all eight nodes.

| deck | codes held (R, C, F) | read for |
|---|---|---|
| probe | (3, 0, 0) and (0, 0, 0) with UP = 1, then (0, 31, 127) | fmax and fmin, the swing at both ends, the table's period guesses |
| table | F = 0 and F = 127 at every C whose band reaches 2.8-4.8 GHz, in every range | the overlap and the coarse step in LSB of every adjacent pair, the code nearest 4 GHz and K_F there |
| detail | the 4 GHz code: F = 72 to 64, the DCO's own supply 5 mV low and high, UP rising, EN dropped four times | the fine step and Df_P 0.5 ns and 8 ns after their change, the supply sensitivity, the power, the buffered duty, the stop and start times and the held levels |

At wire = 2 the probe runs alone with (3, 0, 0, UP = 1) and (0, 31, 127).

The table reads each range with C rising at F = 0 and then again at F = 127, so that the fine bank
opens only at a change of range and every other coarse step opens a plate. A code is read over 1.15
guessed periods
after a wait of 0.75 of a guessed period when switches only close, 1.0 ns plus 0.15 ns times the
natural log of the units opened when coarse units open, and 1.1 ns when the fine bank opens. A change of
range waits 1.5 ns, and the first code 1.5 ns while the ring starts. The guesses are the line of range 0
between its probed ends, divided for each range above by the probed ratio of ranges 3 and 0 a range,
and made 1 % long. The bands are chosen on the guesses, and a range with one band or none in the span is
left out.

The coarse step is read between band centres, (f(C, 0) + f(C, 127)) / 2, over the mean fine LSB of the
two codes, (f(C, 0) - f(C, 127)) / 127. The overlap of C and C + 1 is f(C + 1, 0) - f(C, 127) in % of
the step between their centres.

The settling check steps F from 72 to 64 (fine bit 3 opens) and raises UP (the proportional plate
opens), and reads each 0.5 ns and 8 ns after the change, over 4 periods for F and 6 for UP. The supply
steps sit inside the fine step's wait and return to nominal 4 ns before its late window. EN is dropped
after the UP step's late window and after three runs, each a quarter period longer than the one
before, so the four stops fall at four phases of the ring. The stop time runs from EN's edge at the
bench's source to the moment after which every node stays in its state (P0..P3 below 0.1 VDD, P4..P7
above 0.9 VDD) for the 2.2 ns hold; the held levels are read over each hold's last 0.3 ns, and the
start time over the 2.5 ns run after the first stop.

## Figures

Schematic, from `signoff sim -j 1 signoff/azorq.toml dco --corner tt --out build/try/prop-1`,
`... --corner ss --out build/try/prop-2` and `... --corner ff --out build/try/prop-3`, on the
proportional cell of 0.84 LSB (the ring, banks and output buffer of commit 36c7252):

| figure | tt | ss | ff | bar or target |
|---|---|---|---|---|
| fmin_ghz (R = 0, C = 31, F = 127) | 1.511 | 0.894 | 2.566 | at most 3.0 (target 2.8) |
| fmax_ghz (R = 3, C = 0, F = 0, UP = 1) | 7.828 | 4.958 | 12.202 | at least 4.5 (target 4.8) |
| overlap_min_pct | 4.73 | 3.97 | 5.06 | at least 1.0 |
| coarse_step_min_lsb | 120.5 | 120.8 | 120.0 | at least 119 |
| coarse_step_max_lsb | 121.3 | 122.2 | 120.9 | at most 123 |
| swing_high_min_v (0.9 VDD) | 0.680 (0.630) | 0.636 (0.599) | 0.722 (0.661) | at least 0.9 VDD |
| swing_low_max_v | 0.012 | 0.017 | 0.007 | near 0 |
| code nearest 4 GHz (R, C, F = 64) | 2, 13 | 3, 7 | 1, 23 | |
| f_code4g_ghz | 4.0231 | 3.9867 | 4.0153 |  |
| kf_mhz_per_lsb there | 0.728 | 0.871 | 0.545 | at most 1.5 |
| dfp_mhz, 8 ns after UP rose | 0.596 | 0.674 | 0.461 | 0.4 to 0.8 (target 0.6 at tt) |
| dfp_early_mhz, 0.5 ns after | 0.597 | 0.681 | 0.462 |  |
| fine_step_mhz (F 72 to 64), 8 ns after | 5.831 | 6.834 | 4.417 |  |
| fine_step_early_mhz, 0.5 ns after | 5.837 | 6.869 | 4.412 |  |
| settle_error_pct (worse of the two) | 0.22 | 1.02 | 0.24 | at most 2 |
| ksup_mhz_per_mv | 7.88 | 8.05 | 6.81 | at most 5 |
| power_mw | 2.68 | 2.34 | 3.11 | 1 to 4 |
| duty error, CK0 to CK270 at T = 16 (% from 50) | 0.39 | 0.96 | 0.09 | 3 |
| stop_ns, worst of four phases | 0.54 | 0.74 | 0.42 | at most 2 |
| hold_high_min_v, hold_low_max_v (EN low) | 0.700, 0.000 | 0.664, 0.001 | 0.735, 0.000 | |
| start_ns (EN rising to a period within 2 %) | 0.49 | 0.55 | 0.46 | at most 5 |
| cpu_minutes of the bench | 8.54 | 5.91 | 7.54 | 9 |

The code nearest 4 GHz is chosen among the measured bands as the estimator chooses, the range whose code
sits nearest mid-scale. Per range at each corner, over the bands that reach 2.8-4.8 GHz:

| corner | range | codes read | least band overlap (%) | coarse step (LSB) |
|---|---|---|---|---|
| tt | 0 | 2 | 5.10 | 120.8 to 120.8 |
| tt | 1 | 15 | 4.80 | 120.5 to 121.2 |
| tt | 2 | 27 | 4.73 | 120.6 to 121.3 |
| tt | 3 | 12 | 4.87 | 120.9 to 121.1 |
| ss | 2 | 8 | 4.35 | 120.8 to 121.7 |
| ss | 3 | 23 | 3.97 | 120.8 to 122.2 |
| ff | 0 | 26 | 5.06 | 120.0 to 120.9 |
| ff | 1 | 20 | 5.26 | 120.1 to 120.7 |

The measured bands alone cover 2.807 to 4.939 GHz at tt, 2.807 to 4.957 GHz at ss and 2.795 to
4.956 GHz at ff without a gap (the bands' selection stops where the guessed band leaves 2.8-4.8 GHz).

Range ends with every wire load doubled, schematic, from the wire = 2 runs that the same commands make
(tt_wire_2, ss_wire_2 and ff_wire_2 in the run folders):

| figure | tt | ss | ff | bar |
|---|---|---|---|---|
| fmin_ghz, wire = 2 | 1.504 | 0.890 | 2.555 | at most 3.0 (stretch) |
| fmax_ghz, wire = 2 | 7.493 | 4.720 | 11.762 | at least 4.5 (stretch) |
| cpu_minutes, wire = 2 | 0.33 | 0.31 | 0.35 | 1 |

## Merged units

A held code (R, C, F) = (2, 16, 64) at tt, UP = 0, read over 12 periods after 3 periods and 1 ns of
start (5.3 ns of transient, trap at 2 ps, the bench's deck with the input stages as readers), gave
3.782388 GHz on the merged netlist and 3.782385 GHz on the netlist with every unit repeated (1 ppm
apart), at 5.15 and 8.60 s of machine time a simulated ns, with both runs and two other ngspice runs on
the machine (build/try/cmp/merged and build/try/cmp/repeated, made by a script that calls
tools/azq/dco.py's lay_out and simulate on the corner header of `signoff sim signoff/azorq.toml dco
--corner tt`). Both netlists were the block of commit ae2f399, before the plate bias and the holds.

## Proportional step on the loop top

Df_P is read three times at tt: by this bench at the code nearest 4 GHz, by the loop bench's fit on
its held-code deck, and on the loop top's ten reference cycles (the loop bench's run 2). In the whole CI
run of commit 29b8d21, with the cell of 0.6 LSB, the fit read 0.4069 MHz and the top 0.4280 MHz, 5.2 %
apart. The gap was searched from the fit's deck by adding the top's differences one at a time, each
kept for the rows below it. Every deck holds one code with UP low and then high (rising at 6 ns),
reads whole periods of all eight nodes over 1.5-6.0 ns and 7.0-11.5 ns, and uses the fit's options
(gear) at the largest step given. The decks were built by a script in build/try/prop-gap from the CI
run's header and cells (`gap.py TAG CELLS R C F UP RING PINS STEP`, run folder build/try/prop-gap/TAG),
which is not kept in the tree.

| element added (cell of 0.6 LSB, tt) | f at UP = 0, 0.5 ps (GHz) | Df_P, 1.7 ps (MHz) | Df_P, 0.5 ps (MHz) | folder |
|---|---|---|---|---|
| the fit's deck rebuilt, code (2, 14, 96) | 3.9170 | 0.4056 | 0.4074 | a_fitcode, a_fitcode_05 |
| the logic's code on the top, (2, 13, 101) | 3.9987 | 0.4225 | 0.4235 | b_topcode, b_topcode_05 |
| UP and UPB from the bbpd's latch, clocked by the refrx from REFIN through 50 ohm | 3.9987 | 0.4217 | 0.4226 | c_bbpd, c_bbpd_05 |
| P0, P2, P4 and P6 into the obufs at T = 16 with wire and spine, the dcd on the spine | 3.9986 | 0.4209 | 0.4226 | d_obuf, d_obuf_05 |
| every code pin from the logic's 2127 ohm driver through 1 fF, azorq_lbuf and 1 fF | 3.9986 | 0.3954 | 0.4228 | e_lbuf, e_lbuf_05 |

The fit's own deck read 0.4069 MHz in that CI run, and the top 0.4280 MHz at 3.995 GHz (1.7 ps). The
supply makes no difference, since the top and the decks both hold VDD on an ideal source.

The element that closes the gap is the code, not a load. The fit reads Df_P at 3.913 GHz and the top
runs at 3.995 GHz, and a fixed step of load moves the frequency in proportion to f^2, so the rebuilt
fit's 0.4074 MHz at 3.9170 GHz scales to 0.4246 MHz at the top's code, against 0.4235 MHz read there
(both at 0.5 ps). The loads of the top then move the step by under 0.3 %, and the last 1.1 % to the
top's figure is within the reading of ten cycles at 1.7 ps. The model card keeps the step as a period, Df_P / f^2, so the model already gives it at
the top's frequency (0.424 MHz in run 3 of that CI run), and the fit's deck needs no added element.

With the cell of 0.84 LSB (commit 21ba17e), tt:

| deck | f (GHz) | Df_P (MHz) | folder |
|---|---|---|---|
| the fit's deck rebuilt, (2, 14, 96), 1.7 ps | 3.9124 | 0.5647 | n_a_fitcode |
| the same, scaled by f^2 to the top's 3.9941 GHz | | 0.5886 | |
| the logic's code, (2, 13, 101), 0.5 ps | 3.9976 | 0.5889 | n_b_topcode_05 |
| every element above added, 0.5 ps | 3.9975 | 0.5878 | n_e_all_05 |
| the loop top's run 2, 1.7 ps | 3.9941 | 0.5890 | top_new |

The last row reruns that CI run's run-2 deck (the same REFIN, logic library and preset code) on the new
cell. The top and the scaled fit agree within 0.1 %, so the gap at the new size is well inside 2 %.

At 1.7 ps one deck read Df_P 6.5 % low (the last row of the first table), while the others moved by
under 0.4 % from their 0.5 ps figures. Df_P is 1e-4 of the frequency, and a whole-period read at
1.7 ps can miss it by that much on one deck. The frequency itself reads 0.09 % lower at 1.7 ps than at
0.5 ps, alike in both UP states.

## Supply sensitivity

The ring is not starved, so its current follows VDD. Two resistive headers (a PMOS with its gate on VSS
between VDD and the four stages, 200 fF of decoupling on the ring's supply) were tried at tt on the
netlist before the junctions, at R = 2, C = 17, F = 64 (trap at 2 ps, run folders dco2-x/h0, h300 and
h600 of that work, not kept):

| header | ring supply (V) | f (GHz) | ksup (MHz/mV) | ksup / f (MHz/mV per GHz) | swing high (V) |
|---|---|---|---|---|---|
| none | 0.700 | 3.990 | 7.63 | 1.91 | 0.703 |
| 600 fins | 0.662 | 3.704 | 7.41 | 2.00 | 0.665 |
| 300 fins | 0.631 | 3.456 | 7.14 | 2.07 | 0.634 |

A resistive header lowers the frequency more than the sensitivity, so at the same frequency the ring is
as sensitive or more, and at 300 fins the swing already sits at 0.9 VDD. Meeting 5 MHz/mV needs the
ring's current set by a source that does not follow VDD (a regulated or current-starved supply with its
own reference). That is a change of the block's architecture and was not made.

## Bench time

The bench took 8.54 (tt), 5.91 (ss) and 7.54 (ff) CPU minutes in the runs above, against the 9
planned, and 0.33, 0.31 and 0.35 at wire = 2 against 1. Its decks are 157.8 ns of transient at tt
(probe 7.6, table 114.5, detail 35.7), 107.9 ns at ss and 134.7 ns at ff.

The table sets the time. At tt all four ranges reach into 2.8-4.8 GHz, so 56 codes are read (112 band
edges; 31 codes at ss and 46 at ff), and their windows take about 36 ns and their waits about 78 ns.
Every other coarse step opens a plate and waits 1.0 ns or more, which at ss holds a reading within
about 50 ppm, 0.3 LSB of a coarse step (see Plate bias). Half-period windows were tried and read wrong
after every code change (failure notes, DCO item 11). The detail deck's two 8 ns waits are 16 of its
35.7 ns.

## Not met

- Supply sensitivity 6.81 to 8.05 MHz/mV against 5 (see Supply sensitivity).

## Not run

Quadrature under mismatch was not measured (the quad bench is not built). The impulse-sensitivity
phase-noise estimate and the specification's crossings (slow and cold, fast and hot at low supply) were
not run on this netlist with this bench. The codes outside the bands that reach 2.8-4.8 GHz were not
read, except the range ends. The loop bench has not been run on the cell of 0.84 LSB, and the
proportional step on the loop top was read at tt only.

## Plot

doc/img/dco_tuning_tt.png shows the band of every measured coarse code (F = 0 top edge, F = 127 bottom
edge) of each range at tt, and dotted the lines that fill the logic bench's tables. It is made by `python3 tools/azq/plot_dco.py build/try/prop-1/spec/dco/tt/dco_tables.json
doc/img/dco_tuning_tt.png` from the tt run of commit 21ba17e (build/try/prop-1), with the proportional
cell of 0.84 LSB.

## Test tables

tests/cases/dco_tables_tt.json, dco_tables_ss.json and dco_tables_ff.json are the bench's dco_tables.json
of the runs of commit 21ba17e (build/try/prop-1, prop-2 and prop-3, with the proportional cell of
0.84 LSB), copied unchanged in commit 30b5313. Their "generator" key names the command and their "measured" key
the codes that were read. The other codes lie on the line of period against C through the measured ones
(and the probed end for ranges 0 and 3), with the measured band width; a range with no measured band at
a corner follows the probe's guess. `python3 tools/azq/gen_tables.py` reads them
and writes rtl/tb/azorq_dco_tables.svh. On these tables the logic bench has 0 failures in 59 cases and a worst
sequence of 442 reference cycles (whole CI run on a clean clone of commit 99a480c, RTL).
