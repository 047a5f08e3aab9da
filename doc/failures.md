# Azorq design failures

Each design failure met while building Azorq, one note a cause: symptom, cause, fix. Runs named here are
schematic (transistor) runs unless they say model. A run folder under build/ is a working run on the
machine where it was made and is not committed. A note marked open has no fix yet.

## DCO

### Coarse code had no effect
- Symptom: the first deck of the bank cell ran at one frequency for every code.
- Cause: the cell's internal plates were named c0..c4. SPICE names are case-blind, so each plate was the
  control port C0..C4 itself and the capacitors hung on the code lines, always loading the node.
- Fix: the plates were renamed sc0..sc4, sf0..sf6 and sfp. The same slip met the buffer and the loop
  deck later (Case-blind names joined two nodes, under Model and loop benches).

### Fine bits as a switch and a tiny capacitor do not scale
- Symptom (an estimate before drawing): a fine LSB of about 11 aF is far below the junction of the
  smallest switch (tens of aF), so every fine bit would weigh about the same.
- Cause: a switch's own plate capacitance adds to a switched capacitor.
- Fix: series-capacitor cells, Cs from the node to a 2 fF plate shorted by the switch. The step is
  Cs^2/(Cs + Cq), set bit by bit, and the switch junction is a few % of Cq for every bit alike.

### Binary header legs cannot give geometric ranges
- Symptom: with R0 and R1 binary-weighted, the four ranges spread only 1.36x (range 3 over range 0) at
  tt, and the step from range 2 to 3 was 1.02x.
- Cause: the ring's frequency saturates with header strength (period = T0 (1 + a/n_fins)), so legs that
  add up in fins do not multiply in frequency.
- Fix: thermometer legs decoded from R (R >= 1, R >= 2, R = 3), each sized for about x1.3.

### Stacked slices too weak at first sizing
- Symptom: at ss range 3 reached only 3.69 GHz at C = 0 (24-fin base slice, 30 fF fixed load), and one
  range spanned 2.6x over C where about 2.1x was aimed at (scratch probe).
- Cause: a tri-state slice drives about half as hard as a plain inverter of the same input fins, and the
  ring's own node capacitance came out near 10 fF, so the coarse bank outweighed the rest of the node.
- Fix: every slice and the fixed load scaled up, the coarse unit step lowered against the fixed load.

### Fast corner above 3.0 GHz at full load
- Symptom: with ranges about x1.3 apart the slowest code at ff ran at 3.08 GHz, above the 3.0 GHz bar.
- Cause: the spread over corners is about 2.9x at full load (cscale alone gives 1.5x), and four ranges of
  x1.3 times about 2.0x within a range cover only 4.4x.
- Fix: ranges x1.35 apart and a smaller base slice, so the union spans about 5.5x at every corner.

### Coarse bands gapped at the fast ranges
- Symptom: in the first cut the fine span over one coarse step was 1.03 in range 0 but 0.91 in range 3
  (0.83 at range 3, C = 0, tt), so adjacent coarse bands left gaps of up to 17 % of a step at every
  corner (band_overlap -16 to -17 %).
- Cause: the 2-fin fine switch (about 2.5 kOhm on) does not short its 2 fF plate within the edges of the
  fast ranges, so the fine step shrinks as the ring speeds up. The 2-fin coarse switches shrink the coarse
  step too, but less.
- Fix: 8-fin fine switches with Cs recomputed for their 90 aF junction, and coarse switches of 4 fins a
  unit (step recomputed for the 45 aF junction, fine LSB 10.82 aF for a drawn ratio of 1.06). Scratch
  runs (range 3 at C = 0 and 15, range 0 at C = 3 and 15; tt, ss, ff) gave a fine span of 1.08-1.10
  coarse steps, flat over ranges and corners. 8-fin fine switches alone were tried first: the span rose
  to 1.10 at range 0 but 1.16 at range 3, C = 0. Device count unchanged (162).

### Off coarse plates recharge after a carry
- Symptom: band overlaps of -13 % at C = 7/8 and 15/16 and bit weights 3 % off in the F = 0 table, exact
  in the F = 127 table. Later, on the revision-3 DCO, the dco bench read the coarse step as 117.4 LSB at
  C = 15 to 16 in range 3 at tt (118.7 in range 0) and 119.6 to 120.0 at C = 7 to 8 and 23 to 24,
  against 120.5 to 122.2 elsewhere.
- Cause: the plates of coarse units that just turned off float and recharge over several periods (the
  switch conducts in reverse when the plate dips below VSS), and the bench read them before they
  settled. Holding C = 15 and 16 at both fine ends for twelve periods each (range 3, tt, gear at 2 ps)
  gave 117.7 LSB read 1.5 to 2.5 periods after the change, 120.0 at 4 to 6 periods, and 121.0 at C = 7
  to 8 (119.8 early). Units that turn on settle within 0.75 of a period.
- Fix: first one period of settling (weights within 1 %), and the memory was judged rather than mended:
  raising the settling from 1 to 3 periods moved the overlap at C = 3 to 4 (range 0, tt) from 4.9 to
  5.2 %, within the scatter of the other codes, and its phase cost was bounded at about 0.8 ps once a
  carry. Then the table ran each range in Gray order of C, with F alternating so that C and F never move
  together, and waited 0.75 of a period plus 0.5 for every unit (or the fine bank) that turns off; a
  binary count opens 15 units at once, the Gray order 8 at most. The final DCO holds every open plate at
  VDD through a bias line (the design review's DR-32).

### Opened plates run the ring fast for a nanosecond
- Symptom: with the plates biased to VDD, a code that opens switches reads fast and settles with about
  0.35 ns at ss (one or two units 40 to 50 ppm 1 ns after, sixteen units 300 ppm), while closing settles
  within 0.5 ns.
- Cause: an opened plate rises from VSS to VDD through its bias line, and the charge it draws through
  its capacitor is a current into the ring node until it is done.
- Fix: the table reads C rising at F = 0 and then at F = 127, so that the fine bank opens once a range
  and every other coarse step opens a plate, and waits 1.0 ns plus 0.15 ns times the log of the units
  opened (1.1 ns for the fine bank).

### Open plates started from uic read ranges 1 to 3 slow
- Symptom: with a fresh deck for each range, started from uic, ranges 1 to 3 read C = 0 to 15 20 to
  190 ppm below the previous bench, most at C = 0, while range 0 and C = 16 to 31 agreed within 25 ppm.
  The least coarse step fell to 118.4 LSB, at C = 23 to 24 in range 3 (build/try/dco3-2, tt).
- Cause: the open plates start at 0 V from uic and take about half a sweep to reach the level where
  the running ring holds them. Starting the plates of P4 at their share of its swing read lower still
  (272 ppm at C = 0 of range 1, build/try/dco3-x/smoke). The step at C = 23 to 24 was the first reading
  after 16 units turn on, 0.77 of a period later; 8 units read 141 ppm fast after 0.5 of a period and
  9 ppm after 0.75 in range 3.
- Fix: every range in one deck, every other range swept backwards so that each range starts where the
  one before ended, and 0.03 of a period more wait for every unit that turns on.

### A change of range settles slowly
- Symptom: at tt the bench stopped on "edges disagree" at R = 0, C = 0, and with wire = 2 a coarse step
  came out negative at R = 3, C = 0 (revision-2 DCO). On the revision-3 DCO the dco bench stopped at tt
  with "edges disagree on the period at R=3 C=0 F=0" when its probe stepped from range 0 to range 3
  with half a guessed period of wait (build/try/dco3-1).
- Cause: on revision 2 the ring supply VR (0.5 pF behind a starved header) took over a nanosecond to
  settle. On revision 3, holding C = 20 for ten periods in each range at tt
  (build/try/dco3-x/settle/r2tt), the period was within 20 ppm 1.5 periods after range 3 to 2, 1.0 after
  2 to 1 and 0.75 after 1 to 0, and within 150 ppm only 2 periods after range 0 to 3, 0.4 to 0.6 ns in
  every case.
- Fix: 1.5 ns of extra settling at every range change (dco.RANGE_SETTLE). The probe goes from range 3
  down to range 0, and the table holds every code of a range before the next. A wait of 3 periods of
  the range entered read the first code of range 3 204 ppm slow at ff (build/try/dco3-5).

### Probe windows guessed from a faster ring
- Symptom: "no full period" at R = 0, C = 31 at ss. Later, at ss and -40 C, the outputs bench stopped
  with "no full period in the window" at R0, C0, F0, and at ss with the passives at 0.8 with "edges
  disagree on the period" (2.5 %) at the same code.
- Cause: the probe assumed no code below 1 GHz (range 0 at ss, hot, full load runs at 0.91 GHz), and
  later gave the fastest codes a window of 0.5 ns and 0.18 ns of settling, guessed from the typical
  ring, where at the slow crossings the fastest code of range 0 runs below 2 GHz.
- Fix: probe guesses of 2 ns (slow codes) and 0.6 ns (fast codes); then every probed code gets the
  window and settling of a 1.2 ns period.

### Table window missed a full period at ff
- Symptom: "no full period in the window" at ff, R = 0, C = 1, F = 127, with the window cut to 1.05
  guessed periods.
- Cause: the edges of P0, P2, P4 and P6 fall at only four distinct times a period (a rise of P4 is a fall
  of P0), so a window needs 1.25 periods, not the 1.125 that eight distinct edge times would need.
- Fix: periods are read from all eight nodes, and the window stays at 1.2 guessed periods.

### Half-period reads misread the table
- Symptom: with windows read from half periods (0.8 of a period), the coarse steps spread over 114.8 to
  125.5 LSB at tt, and Df_P read 0.5 ns and 8 ns after UP rose differed by 31 % at ss.
- Cause: a code change leaves the two halves of the ring unequal for about 2 ns (200 to 500 ppm at 0.5
  to 1 ns), which cancels over a whole period of one node but not over half of one. The reader on P1
  also differed from the dummy on P5.
- Fix: whole periods of every node, and the block's own reader dummy on P1 in the bench decks.

### DCO measurement refused its first hold
- Symptom: the model bench stopped at once: "edges disagree on the period at R=0 C=0 F=0" (299, 298 and
  292 ps on three nodes).
- Cause: the ring starts at t = 0 and its first hold began 0.4 ns later, while it was still starting.
- Fix: the holds are laid from 2 ns on (T_START), the ring running at the first code before.

### EN low could not stop a running ring in its documented state
- Symptom: with EN low, a stage whose two nodes were latched the wrong way stayed so.
- Cause: the hold devices were one fin, against 13-fin keepers that latch whatever state each pair holds
  when the slices turn off.
- Fix: holds of 26 fins. The dco bench drops EN at four phases a quarter period apart and reads every
  node in its state within 0.42 to 0.75 ns.

### DCO bench cost at a 1 ps step
- Symptom: 8.6 s of CPU a ns of transient with the 160-device DCO, so 384 held codes would take over 20
  minutes a corner.
- Cause: BSIM-CMG evaluation at every step.
- Fix: a largest step of 4 ps at first (frequencies within 0.1-0.7 % of 1 ps), windows of 1.2 estimated
  periods on eight edge sequences, and the band edges only in the table run. Steps above 2 ps later
  stopped the decks (Steps above 2 ps stop the DCO decks, below), so 2 ps stayed.

### KLU slower than the default solver
- Symptom: the range probe took 310 s with `.option klu` against 240 s with the default solver at tt.
- Cause: the matrix is small next to the cost of about 600 BSIM-CMG devices a step.
- Fix: the default solver is kept.

### Df_P read 6 % low at a 1.7 ps step on one held-code deck
- Symptom: in the search for the gap between the loop top's proportional step and the fit's (tt, 0.6 LSB
  cell), the held-code deck with every load of the top read Df_P 0.3954 MHz at a largest step of 1.7 ps,
  against 0.4209 MHz for the same deck with the code pins on the bench's own drivers.
- Cause: the reading, not the circuit. Df_P is 1e-4 of the frequency, 27 fs of period, and a whole-period
  read over 18 periods at 1.7 ps carries errors of that order that change with the deck's time steps. At
  0.5 ps the two decks read 0.4228 and 0.4226 MHz, and the other decks of the search moved by under 0.4 %
  between 1.7 and 0.5 ps.
- Fix: the search compares its decks at 0.5 ps (build/try/prop-gap, the *_05 folders).

## Simulator stops in the DCO and divider decks

### Steps above 2 ps stop the DCO decks
- Symptom: "Timestep too small" in DCO decks at steps above 2 ps, naming whichever node comes first,
  most often the EN driver's inner node (xdrven.m), which sits at a constant level:
  - range 3's table in the model bench at ff, 5.48 ns, 4 ps;
  - the held-code deck at tt, 0.55 ns in a code driver, 4 ps;
  - the ring probe of the divider and outputs benches, about 6 ns at a range change, 4 ps, trap and gear;
  - the dco bench's EN driver at tt and ff at 4 ps with trap and gear, with and without uic, and at
    3 ps with gear (timestep 5e-24); rshunt = 1e10 only delayed it;
  - held codes at 4, 5 and 6 ps at tt and 3 ps at ff, trap and gear.
- Cause: not found. The trouble moves to the R0 driver when EN is tied to its source. The stops were the
  same with abstol 1e-9 (chgtol 1e-15), abstol 1 uA, vntol 0.1 mV, gmin 1e-15, rshunt 1e9, trtol 3,
  itl4 50 and 100, KLU, maxord 2, noopiter, pivtol and pivrel, an EN low start without uic, and code
  pins on inverters, on 2 kOhm or under xmu. reltol 1e-4 ran, at 2.4 ps a step on average. cshunt 1e-17
  ran 4 ps at tt, no faster than 3 ps there, and stopped 3 ps at ff. With every static pin on a resistor
  one run went through at half the time, but its merged twin stopped. At 2 ps every corner runs.
- Fix: none found. 2 ps at every corner (on the dco bench with gear at first, about twice the CPU of
  4 ps; the model bench's fast pass, sweep and local holds about 5 minutes a corner). The DCO decks keep
  a 2 ps step with trap, which reads within 0.13 % of trap at 1 ps
  (gear at 2 ps reads 0.56 % low), with abstol 1e-9, and are made cheaper by devices and simulated time
  (the design review's DR-34 and DR-35).

### Stops at the code pins' breakpoints
- Symptom: with gear at 2 ps, the held codes with the divider on P1 stopped at ff at 9.096 ns (trouble
  with xdrven.m; without the divider they ran through), and the coarse sweep at ss at 27.68 ns (trouble
  with the UPB pin's source; the same plan ran through at tt). At 1.7 ps the ff sweep stopped at
  13.66 ns (the UPB pin's source) on a breakpoint where C0..C2 switch, with any itl4, gmin, maxord or
  method tried.
- Cause: ngspice's branch-current test on the ideal sources that drive the code inverters' gates, at the
  very small steps just after a breakpoint, against the default abstol of 1 pA. The ff deck had stopped
  at the same 9.096 ns with abstol 1e-10, with gmin 1e-10 and rshunt 1e10; 1 fF in place of 0.15 fF on
  the drive inverters' inner node moved it to 7.063 ns, and trap to 1.873 ns. Both coarse-sweep stops
  fell within 0.05 ps of a segment boundary.
- Fix: every deck of the model and loop benches runs with abstol = 1 nA and chgtol = 1e-15. The coarse
  sweep at ff then ran through (build/try/pll3-1), with the tt table equal to four or five digits.

### The divider stops at steps above 1.5 ps
- Symptom: divider runs at a 3 ps step failed at a repeatable time (4 GHz) at the bench's first inverter,
  and at 2 ps the 1 GHz counting run failed once; a sine source, 50 ohm, reltol 1e-4, itl4 100, xmu and
  rshunt did not help. The noise budget's edge transient (ring, divider, refrx, BBPD) stopped at 3 ps
  while its kick transient ran (119 s against 207 s at 2 ps). Later the divider bench's ring-and-divider
  transient stopped at ff at 4.75 ns (trouble with node en) at 2 ps, also with abstol 1e-9 and chgtol
  1e-15.
- Cause: the divider itself at -40 C, not the ring or its code pins. The divider alone on a 3 GHz pulse
  stopped at 1.698 ns at ff (trouble at its M0 pin), alike with abstol 1e-9, rshunt 1e9, gmin 1e-15,
  itl4 200, reltol 1e-4, maxord 2 and a 1 ohm control driver, and at 2.219 ns with trap. At 27 C it ran
  through, and at -40 C it ran through at 1.5 ps and 1 ps; 2, 2.5, 3, 5 and 10 ps stopped.
- Fix: 1 ps at first (a 2 ps run gave the same delays within 0.1 ps; about 11 minutes a corner instead
  of 6), now 1.5 ps at every corner, with the ring replayed into the divider from a short ring run
  (A PWL replay cut the step at every sample, under Divider). The noise budget's kick transient ran at
  3 ps for a time and its edge transient at 2 ps; both now run at 2 ps.

## Divider

### DIV high for only 27 % of the period at M = 15
- Symptom: a logic-level model of the chain gave DIV = A2 high for 4 input cycles of 12..15 in the
  three-cell modes.
- Cause: A is high for one of the cell's 2 or 3 input cycles, and every swallowed cycle of cells 0 and 1
  falls in A2's low time.
- Fix: with three cells DIV is B2, high in the cycle that holds the swallows (4 + 2 M1 + M0 of M,
  33..47 %); with four cells A3 (44..50 %).

### Retimer stages clocked by their own launching edge
- Symptom: R2 (clocked on IN falling, like cell 0) saw its data move only 31 ps after its own clock edge
  at tt, M = 16; R1 (clocked by A0 rising) saw DIV move 35 ps after its clock edge at ff, M = 12.
- Cause: each was clocked by the edge that launches its data (R1's output through two clock-to-Q delays;
  the ripple through cells 1..3), which leaves only those delays as hold margin.
- Fix: R2 clocked on IN rising (CK0B), about half a period after the data moves (78..133 ps either side
  at tt and ss over M = 12..18); R1 clocked by A0 falling, one input period after the launch.

### A spurious DIVR edge after a reset in mid-run
- Symptom: with the ring running and the divider reset between cases, M = 17, M = 18 and counting at
  5.5 GHz gave a DIVR edge within the first input cycle after release (DIVR counted 19, 20 and 18).
- Cause: R1's clock was !A0, high while cell 0 is held in reset. A 1 that R1 had sampled kept its
  clocked pull-down on against the 1-fin reset PMOS, and the fight left QBR1 at a middle level.
- Fix: R1's clock is NOR(A0, RST), low in reset.

### Bare NMOS loads left the operating point singular
- Symptom: "singular matrix" at the operating point once the retimer's clock inverter was added.
- Cause: loads written as a bare NMOS with drain, source and bulk on ground leave the model's internal
  drain node undetermined during gmin stepping.
- Fix: each load is a real next stage (an inverter with a wired output).

### The three-cell ratios showed no second retimed edge
- Symptom: with the ring driving the divider, M = 12..15 gave two DIV edges but one DIVR edge in each
  case's window, counted as wrong divisions.
- Cause: the window ran M + 3.5 input cycles after reset; with three cells DIVR follows DIV by more input
  cycles than at M = 16.
- Fix: the window runs M + 6 input cycles.

### The bench stopped on a wrong division instead of counting it
- Symptom: with the planted extension-bit slip, the divider bench exited with "too few DIV edges", which
  signoff takes as a bench that cannot run.
- Cause: missing divided edges were treated as unreadable data.
- Fix: a case with fewer divided edges than its run holds counts in wrong_counts.

### A PWL replay cut the step at every sample
- Symptom: the first replay of P1 (about 25 points a period over 63 ns) was still running after 5.5
  minutes at ff, longer than the divider alone on a pulse (3 minutes).
- Cause: ngspice sets a breakpoint at every PWL point and cuts the step after each one.
- Fix: each replayed period is a B source summing its harmonics (about 14 for P1 within 1 mV). The
  outputs bench's spine phases, with sharper edges, are kept within 5 mV, since their mean is exact.

### The master-slave output stage still let DIVRB lead
- Symptom: DIVRB's fall came 1.6 ps (tt) and 2.5 ps (ss) ahead of DIVR's rise at the detector's pins (the
  output stage alone into the bbpd and 1 fF, build/try/front-x).
- Cause: the nmos of each slave gate opened an inverter delay before its pmos (0.4 ps at tt, 0.9 ps at
  ss), and the 2-fin drivers into the detector's input inverters added about as much again.
- Fix: the slave gates' nmos take ckc, an inverter after ck, with 2-fin nmos against 3-fin pmos, and
  4/4-fin drivers. The pins then cross within 0.25 ps at tt, ss and ff.

## Receiver, detector, buffers and duty detector

### The bbpd sampled 11 ps after CK's edge
- Symptom: with D and DB straight into the StrongARM, offsets of +1, +2 and +5 ps gave UP = 0 at tt
  (bbpd_wrong = 3), and a scan put the zero-offset point at about +11 ps.
- Cause: the decision needs the tail node, then the input drains, then the outputs to move, about 10 ps
  after CK crosses VDD/2, while D and DB keep moving.
- Fix: one crossed inverter on each of D and DB delays the inputs by about as much (+0.0 ps at tt,
  +1.8 at ss, -0.8 at ff).

### The decision turned late at ss
- Symptom: with two-inverter input buffers the zero point sat at -0.8 (tt), +4.5 (ss) and -1.5 ps (ff).
  Later the bench's scan turned it at +0.4 ps at tt and +1.9 ps at ss, so at ss a DIVR edge 1 ps late
  still read as early. With the precharge back (The phase detector kept its last decision) it
  turned at +1.875 ps at ss, +0.625 at tt and +0.375 at ff, 8-fin tail.
- Cause: the latch's sampling instant, set by the discharge of xa and xb before the outputs move, slows
  at ss (125 C, 0.665 V) more than the input inverters delay DIVR.
- Fix: first the precharge devices were dropped (tail 8 fins, one crossed inverter with a 4/1 pull-up,
  input pair 7 fins; spread 2.6 ps), which left ss open. Then a 20-fin tail. By hand on the bench's
  decks the turning points at ss and ff were +1.875 and +0.375 ps with 8 fins, +0.625 and -0.125 with
  14, and +0.125 and -0.125 with 20. Input pairs of 10 fins moved neither corner, 6-fin input pull-ups
  gave +1.125 and -0.125, and 3-fin gate loads on di and dbi +0.375 and -1.625.

### The phase detector kept its last decision
- Symptom: the decision turned 1.0 ps later after a run of DN decisions than after a run of UP decisions
  at every corner (ss +1.625 and +0.625 ps, tt +0.375 and -0.625, ff +0.125 and -0.875), from the
  bench's decks run by hand with a second scan approached from late edges. In the settling run at ss
  the phase at the latch sat at one value for five or six cycles at a time, in a limit cycle of about
  16 cycles whose sign runs passed the lock detector's 8, so the flag never rose.
- Cause: the NAND SR latch's gate load on sa and sb depended on the state it held (0.75 ps), and xa and
  xb, left at VDD - Vt, kept part of the last decision (0.25 ps at ss). On the frontend deck an offset
  preceded by a decision of each sign gave the last decision back over 8.25 to 9.0 ps at ss and 2.75 to
  3.5 ps at tt. In the settling run DIVR reaches the latch a whole number of 1 ps steps after CK, so a
  phase inside that band keeps one decision until the integral moves it by a step.
- Fix: an inverter on each of sa and sb drives a NOR SR latch, and PMOS devices precharge xa and xb to
  VDD. The bench scans from both sides and after alternating decisions, with rows on each turning point.

### The detector turned 1.4 ps late on the divider's own edges
- Symptom: on DIVR and DIVRB from the divider's output stage the decision turned at +1.375 ps at tt and
  beyond the scan's +1.3 ps at ss (build/try/front-5), where it had turned at -0.375 and +0.125 ps on
  25 ps ramps through 50 ohm.
- Cause: the divider's edges are 6.6 ps (tt) to 11 ps (ss) from 20 to 80 %, sharper than the ramps the
  input inverters were sized on, and the inverters' trip point sets where an edge rate turns the
  decision. 3-fin or 2-fin pull-ups moved the turn later (+1.6 and +2.1 ps at tt), 2-fin divider drivers
  to +0.6 ps with 0.55 ps of skew (build/try/front-y).
- Fix: the input inverters' pull-down is a 1-fin device over a 2-fin device: +0.125 (tt), +0.125 (ss)
  and +0.375 ps (ff). Two 1-fin devices in series overshot to -1.125 ps at ss.

### The frontend bench stopped on a wrong decision
- Symptom: at ss the bench stopped ("an output already sat at its final rail") instead of counting.
- Cause: a wrong decision at +-1 ps leaves UP and UPB unchanged, and the settling measure refused it.
- Fix: settling and CK-to-UP are timed only for decisions of the right sign; wrong or unresolved ones
  count in bbpd_wrong, and a wrong one at +-2 ps leaves bbpd_tres_ps unmeasurable (the bench fails).

### The frontend bench stopped on its own scan
- Symptom: "scan offsets must rise in even steps" at tt.
- Cause: the scan was read from the offsets measured at the pins, up to 0.05 ps off their targets.
- Fix: the scan is read from its targets, which the bench checks at the pins to 0.1 ps.

### The first frontend run counted 19 CK edges for 18 cycles
- Symptom: the bench stopped at "19 CK and 18 D rising edges".
- Cause: the transient ran 0.5 ns past the 19th REFCK edge.
- Fix: stop 0.1 ns before the edge after the last cycle.

### The receiver's hysteresis passed 100 mV at ss, -40 C
- Symptom: with the feedback devices at 20 nm in place of 21 nm, the trip deck gave 103.3 mV at ss,
  -40 C against the 100 mV bar (58.7 mV at ss). Before the 21 nm cut, 20 nm had given 101.1 mV there
  (the design review's DR-31).
- Cause: the hysteresis follows the outer devices' strength against the feedback devices, and spreads
  with the threshold over temperature (about 1.76 times from ss to ss, -40 C).
- Fix: the pull-down pair drawn 20:4 fins and the pull-up pair 4:1, all at 20 nm. Trip deck by hand at
  a 4 ps step: 97.2 mV at ss, -40 C, 56.9 mV at ss, 52.3 mV at ff, 125 C, 0.665 V. A 5:1 pair of 10 and
  2 fins spread more (96.2 and 54.7 mV, 50.2 mV at the hot crossing).

### The receiver's snap rings the trapezoidal rule through 50 ohm
- Symptom: "Timestep too small" at node in, on the receiver's trip ramp at ff: at the lower trip point
  with a 2 ps step (first deck); at 66 ns on the falling ramp at a 5 ps step; and with the 20-fin bbpd
  tail at 66.26 ns at 2 ps (build/try/front3-ff), where the 8-fin tail had run through. The settling
  run stopped at 10 ps after gmin stepping and, with source stepping, at the first REFIN edge (0.2 ns)
  at 3 or 2.5 ps.
- Cause: REFIN's node has a time constant of about 0.05 ps (50 ohm and about 1 fF), and the Schmitt
  stage's snap couples into it through the stack's gate-drain capacitance.
- Fix: 0.5 ps on the first trip deck; after the deck at 5 ps stopped, 2 ps at every corner; with the
  20-fin tail 1 ps (at ff then through, 45 s by hand). The settling run runs at 2 ps.

### The detector's deck stopped at ff with the passives high
- Symptom: "Timestep too small" at 42 ns, node ck90, at a 5 ps largest step (ff, rscale = cscale = 1.2).
- Cause: trapezoidal integration of the 50 ohm test-clock nodes, whose time constant is far below the step.
- Fix: 2 ps, the step the detector's deck used before at every corner.

### Operating point by gmin or by source stepping
- Symptom: at ss the log held singular-matrix warnings from gmin stepping before source stepping
  converged, and the common library refused it. With `gminsteps=0` taken over, the detector deck had
  no operating point at ff ("Transient op failed, timestep too small").
- Cause: the Schmitt trigger's feedback and the BSIM-CMG internal nodes defeat gmin stepping at 125 C,
  while the detector's deck needs it at ff.
- Fix: `.option gminsteps=0` in the frontend and model decks, and ngspice's default in the outputs decks.

### Device names
- Symptom: ngspice found no model for devices named P...
- Cause: OSDI devices need the N prefix in plain ngspice, pmos too.
- Fix: every device is written N... (NP... for PMOS).

### Buffer trim: steps large at the weak end, uneven at the MSB
- Symptom: first sizing (fixed leg 4 fins, 120 nm switches): duty 60.8 % (T = 0) to 46.9 % (T = 31) at
  tt, 71.5 % at T = 0 at ss where the output no longer swung; steps 1.6 % at T = 0..1, 0.2-0.3 % around
  T = 16 but 0.48 % at 15 to 16.
- Cause: the falling delay goes as 1/(N0 + T u). With binary legs the largest step over the smallest
  equals S(31)/S(0); a 10 % span with every step at most 0.4 % needs S(31)/S(0) <= 1.24 and a falling
  delay of about 130 ps at T = 0, which cannot swing at 4 GHz. The 15 to 16 step: an off leg's floating
  middle node (with its 0.15 fF wire) still takes charge from OUT at each fall.
- Fix so far: fixed leg 5 fins, 100 nm leg switches under short input devices, pull-up 14 fins: at tt
  57.8, 49.5 and 47.5 % at T = 0, 16 and 31, worst step 1.05 % (T = 0..1), 0.40 % at 15 to 16; at ss the
  span is 19.6 % and the weak codes move the rising edge 7.7 ps. The switch on the OUT side removes the
  MSB unevenness (0.34-0.38 % at 14..17) but moves the rising edge by 8 ps over the codes (DR-9), so it
  was not taken. The trim rows stayed unmet on that buffer.
- Fix: the trim no longer sets a drive strength. The falling edge is a ramp through one resistor (1.065
  kohm in the buffer of commit 2bf591d) into binary switched PMOS capacitance, so the falling delay grows
  in proportion to the code's capacitance and the steps are even: trim +5.65 / -5.47 %, +5.96 / -5.79 %,
  +5.23 / -5.10 % and worst step 0.369, 0.391, 0.355 % at tt, ss, ff (outputs bench, schematic, build/try/
  obufmm-8-tt, -ss, -ff). The rising path has no trim device in it, and the rising edge moves at most
  0.055 ps over the 32 codes.

### Stacked trim switches left the buffer's trim short at ff
- Symptom: with each leg's 100 nm switch replaced by five 20 nm switches in series, T = 0 added 3.87 %
  over T = 16 at ff (build/try/outputs-9), under the 5 % row; four switches gave 4.08 %
  (build/try/outputs-11) and two 4.79 % (no log of that run is kept).
- Cause: a stack of short devices is weaker than the 100 nm device it replaced at ff.
- Fix: each leg is its input device over one switch of its width. Those legs are stronger at ss, which
  put the untrimmed duty at 44.9 % there (build/try/outputs-12), so the rising stage N4P went from 14 to
  20 fins.

### The duty detector's latch held its last decision
- Symptom: with every detector's latch started at the wrong decision, some kept it on inputs of a few
  mV that read the other way (build/try/outputs-7, tt: CK180 at 50.47 %, about +2.7 mV, stayed at
  OUT = 0).
- Cause: sa and sb drove the NAND latch directly, and the side whose NAND stack was on carried more gate
  load, so the StrongARM leaned towards the decision already held.
- Fix: sa and sb each drive an inverter into a NOR latch.

### The duty detector read the trimmed spine high
- Symptom: at 49.5 % crossing duty the low-pass input read 1.07 to 1.28 % of duty high at tt
  (build/try/outputs-7), so a phase at 49.5 % was called above 50 %.
- Cause: the detector reads the mean voltage, and the buffers' fall has a longer tail than their rise.
  Two inverters after the mux moved the error, not removed it: 2/2 fins read +1.1 % at tt, 7/5 then 2/2
  fins read -1.0 % at ss and +0.5 % at ff (build/try/outputs-8, -9).
- Fix: no inverters. The reference divider sits at 0.5025 VDD, where the spine's mean reads near 50 %
  crossing duty at tt, ss and ff, with 20-fin N4P and two-device trim legs.

### The detector's first decisions followed the start of the run
- Symptom: with every detector deciding once, 4 ns after the start, two inputs of sixteen decided
  against their own settled input in both chop states (build/try/outputs-15 to -17, ss and tt).
- Cause: the mux node rose from 0 V at the start, and the first low-pass section carried its 4 GHz
  ripple offset by up to about 7 mV, as the phase stood at time 0. Both decay with the slow pole
  (8-11 ns).
- Fix: the deck starts from an operating point with the ladders held, and the first section starts at
  the reference level plus its periodic ripple at time 0, computed from the replayed phase.

### The ramp buffer's rising edge carried 1.07 ps of delay sigma at ss
- Symptom: with threshold mismatch at 15 mV over the square root of the fin count, the quad bench gave
  2.24, 2.83 and 2.02 ps worst interval error over 8 seeds at tt, ss and ff on the ramp buffer of commit
  9b423e3, and 3.5 to 4.0 ps at ss on a later revision, against the 2.5 ps row.
- Cause: the rising (sampling) edge passed through a resistor ramp and slow stages, where a threshold
  offset turns into delay through the slow slew; the rising delay's sigma at ss came to 1.07 ps, and the
  interval is the difference of two such delays.
- Fix: the rising path is a 32/20-fin input stage, twelve fast inverters and a NAND driver for a 40-fin
  last PMOS, with the ramp and the trim on the falling path only (commit 2bf591d). The rising delay's
  sigma at ss is 0.30 ps, and the quad bench gives 1.136 ps at ss (build/try/obufmm-10-quad-ss).

### The buffer's duty follows the passives at the crossings (open)
- Symptom: at the passives crossings the untrimmed duty is 45.5 % (ss, R and C at 0.8) and 55.0 % (ff,
  at 1.2), the trim spans 4.0 / 3.8 % at the first and steps 0.52 % at the second, and the detector
  decides 6 inputs wrong at the first; the temperature crossings give a 4.5 % span (ff, 125 C, 0.665
  V) and a 0.43 % step (ss, -40 C) (`make -j2 crossings CROSSING_BENCHES=outputs` on commit 2cc4bc2,
  Azorq crossings). Every row is met at tt, ss and ff.
- Cause: the falling edge is a resistor ramp into MOS capacitance and the rising edge a chain of
  transistors; the corners move both together, the crossings apart. The detector's reference and
  low-pass are RC too.
- Fix: none yet. A falling-edge delay made of the same devices as the rising chain, with the trim a
  fraction of it, would take the passives out of the duty.

### The duty detector's raw offset passed the trim's reach at ss
- Symptom: duty err_pct 2.592 % at ss with one trim error (build/try/duty-18) on the detector of commit
  11ac5eb.
- Cause: the StrongARM input pair was small; its raw offset spread from -2.53 to +3.00 % of duty over
  the 8 seeds at ss, and one chop state of one phase then read a rail of the SAR.
- Fix: a 24-fin input pair with 4-fin cross-coupled NMOS and tail (commit 7df2686): raw offset -1.31 to
  +1.28 %, chopped offset within 0.031 %, err_pct 0.560 % at ss with no trim error (build/try/dcd-9).

### The chopper's leakage read the reference low at 125 C
- Symptom: 8 wrong decisions on the outputs bench at ff, 125 C, 0.665 V, where the bench reads the
  reference with the phase inputs at 0 V.
- Cause: the 6+6-fin chopper gates leaked enough at 125 C to pull the reference node 10 mV low.
- Fix: 3+3-fin chopper gates (commit adfa921); that crossing then gave 0 wrong and 0.368 mV of ripple
  (build/try/dcd-17), and err_pct 0.561 % at ss (build/try/dcd-19).

## Quadrature and duty benches

### The quad bench stopped at ff on its own settling check
- Symptom: at ff the bench stopped at seed 1 (and at seed 4 with the wire doubled): "the ring had not
  settled", the last two CK0 cycles' intervals 0.07 to 0.08 ps apart against the bench's 0.05 ps
  (build/try/obufmm-13-quad-ff; whole CI run of commit 4b4cd2c, where quadrature had no figure at ff).
  Held three periods longer, and then six, seed 4 still did not settle.
- Cause: not settling. Seed 4's deck at wire = 2, held at one code for 8 ns (30 CK0 cycles), shows its
  intervals moving by up to 0.085 ps from one cycle to the next with no drift: the 1 ps step's own
  wander on the fast corner's edges, above the 0.05 ps check.
- Fix: the check takes 0.15 ps, above that wander and 6 % of the row's 2.5 ps. A seed whose segment has
  not settled still runs again with every wait three periods longer, up to three times, and a segment
  unsettled after that fails the bench.

### The benches loaded the buffers' ring nodes with 2/2-fin stages
- Symptom: once the buffer's input stage grew to 32/20 fins (commit 2bf591d), the dco bench's probe and
  table decks, the loop bench's fit, the divider, outputs and duty benches' ring and the noise budget's
  decks still stood a 2/2-fin inverter on P0, P2, P4 and P6, while the DCO's own dummies on P3, P5 and
  P7 carried the buffer's input stage. A scratch held-code deck at R3 C0 F0 read 4.907 GHz at ss with
  the 2/2-fin stages and 4.857 GHz with the dummies (7.731 and 7.637 GHz at tt).
- Cause: the benches' loads were written for the first buffer, whose input stage was 2/2 fins, and the
  new buffer changed the DCO's dummies but not the benches.
- Fix: every such deck stands the block's dco_dummy (the buffer's input stage as the DCO's dummies
  carry it) on P0, P2, P4 and P6, and dco_reader (the divider's input stage) on P1 where the divider
  is not in the deck (commit 2cc4bc2). The quad bench and the loop top carry the buffers themselves.

### Spine edges wandered at a 2 ps step at ff
- Symptom: the intervals of one held code moved by about 0.1 ps from cycle to cycle at ff.
- Cause: a 2 ps largest step against 10-15 ps edges on the spines.
- Fix: the quad and duty decks run at a 1 ps largest step, which is most of their processor time
  (pending rows quad_bench_minutes and duty_bench_minutes).

## Logic

### Tracking entered with a large phase error
- Symptom: the first cold start (M = 16, development table) never locked in 4 us: after acquisition the
  phase swung +-450 ps with a 1.6 us period. In the logic bench, after ACQUIRE (Kp 8, Ki 1/2 LSB for 64
  cycles) the code swung +-20 fine LSB and the phase +-1.3 ns over about 600 cycles; some cases locked
  only after the 2048-cycle TRACK limit started a new calibration.
- Cause: the divider restarts on a reference edge, so acquisition starts a few hundred ps off, and the
  estimate leaves up to 0.5 % (-0.44 %, 27 fine LSB, in that cold start). A bang-bang PI loop slides to
  lock only while its proportional step exceeds the frequency error a cycle; Kp 8 LSB is about 6 ps a
  cycle, so the integral wound up, and tracking (0.5 ps proportional bank, Ki 1/8) carried the
  oscillation on.
- Fix: acquisition gears (32, 1), (16, 1/2), (8, 1/4), (4, 1/8), (2, 1/8), each ended by 4 sign reversals
  or a cycle limit, checked first on a discrete-time model over +-1.9 ns and +-0.5 % (settled in 150
  cycles at most). The same cold start then locked in 1.9 us.

### Acquisition with Kp = 4 Ki did not settle in its schedule
- Symptom: a discrete-time model of ACQUIRE with Kp = 4 Ki, Ki from 4 LSB and gains halved every 12-24
  cycles left the phase swinging by hundreds of ps to several ns for starting phases of 0-800 ps and
  residuals of +-1.2 %.
- Cause: the divider restart leaves DIVR one to two DCO periods late, and a proportional step of 4 Ki
  pulls that in only while the integral winds far past the residual.
- Fix: Kp = 8 Ki, with Ki0 set from the fine gain at the code, so that Kp0 exceeds the largest residual;
  within 11 ps over the last 32 cycles in the model, and every logic bench case locks at the end of
  ACQUIRE.

### Lock flag missed at the end of ACQUIRE
- Symptom: a few cases (tt, M = 18 among them) took 146 cycles from ACQUIRE to the flag instead of 106,
  since the window ending with ACQUIRE saw a sign run of 9 or 10.
- Cause: the last of seven gears ran at Ki0/64 with Kp of 0 or 1 LSB for 12 cycles.
- Fix: six gears, the last at Ki0/32 for 24 cycles; runs in that window are now 7 at most.

### Carries landing off the stored step
- Symptom: with a true coarse step of 119 or 123 LSB, the first carry gave 10-15 ps peak-to-peak over
  five seeds and sign runs of up to 32; one seed of the 119 LSB case recalibrated. On the revision-3
  tables the logic bench then failed 7 of 55 cases, 13.7-19.2 ps at ss with M = 16 and 18 (R = 3,
  C = 5 and 9) and 11.0 ps in carry_123_drift_both_ways, while tt and ff gave 1.7-6.1 ps.
- Cause: the first carry lands one drawn step (121 LSB) away, 2 LSB off, and the integral alone removes
  that slowly. At ss in range 3 the fine gain is 1.17 MHz/LSB and the proportional step 0.35 MHz, so the
  fixed 1/8 LSB integral step came to 0.42 of the proportional step (0.17-0.30 elsewhere).
- Fix: first a run of 3 equal signs within 32 cycles of a carry moved the integral one more LSB, once,
  with the run limit doubled for 96 cycles (4.6-7.2 ps over the same seeds). Then the tracking Ki was
  scaled by the fine gain measured for ACQUIRE (ki_first / 144, in 1/64 LSB), and F takes one LSB of
  proportional action for 32 cycles after a carry: all 55 cases pass, worst 7.8 ps (build/try/logic2-8).
  Doubling Ki after a carry made the carry cases worse (up to 21.9 ps).
- Symptom, later: with the tracking Ki of 3/64 LSB and the aid of 48 cycles (F 1 LSB with the sign, one
  1 LSB trim after 3 equal signs, Ki 12/64 LSB; commit 09775d0) the first carry at a true step of 118.0
  or 124.2 LSB (stored 121, 2 LSB beyond the measured extremes) gave 10.5, 13.7 and 11.5 ps at tt, ss
  and ff in the loop model, 10.0 ps on the logic bench at tt (build/try/lead-logic-1) and 10.5 ps on a
  copy with the ss tables (build/try/landing-4, carry_118_down_first failing). The model bench's carry
  run at 124.2 LSB gave 10.85 ps at tt (build/try/model-2). A search over KI_CARRY 8-20, KP_CARRY 1-2,
  TRIM_RUN 3-5, TRIM_MAX 1-2, TRIM_WIN 48-64 and a 1-3 LSB trim gave at best 11.3 ps at ss.
- Cause: the sign used on the update right after a carry was decided before the new code reached the
  DCO, so it carries no news of the landing, and the aid's offset went with it. Where that sign went
  against the landing error the offset added to it for a cycle (ss, 124.2 LSB, carry up at 2 MHz/us:
  5.2 LSB for one cycle, 13.1 ps). The trim then waited for a run of 3 signs.
- Fix: the sign right after a carry gets neither offset nor trim. The next sign, the first that has seen
  the landing, trims the integral by 1 LSB and starts an offset of KP_LAND = 2 LSB with the sign, held
  until the sign first reverses, then KP_CARRY = 1 LSB to the end of the 48-cycle window, with KI_CARRY
  8/64 LSB (commit 0336389). Loop model worst 8.2 ps (ss); logic bench first carries at 118.0 and 124.2
  LSB 5.0-5.7 ps at tt (build/try/landing-6), 4.9-5.9 ps and 3.7-5.7 ps on copies with the ss and ff
  tables (landing-2, landing-3). A landing like a successive approximation (F moved 2, 1, 1/2 and 1/4
  LSB with the sign on the four signs after a carry) gave 20-27 ps in the loop model, and 12-13 ps when
  started one sign later: the sign reads the phase, not the frequency, and keeps its sign for several
  cycles after the frequency is right, so every step of the sequence went the same way.

### ERR_CAL missed for a DCO 4 % short of 4.5 GHz
- Symptom: a line topping out at 4.3 GHz with M = 18 did not give ERR_CAL; the loop tracked at C = 0
  until the TRACK limit.
- Cause: the test was on the secant's extrapolation, which underestimated the gap (1.17 codes for a true
  1.36), and near the rail the signs alternate with slips, so the rail detector never fired.
- Fix: when the estimate is held at a rail the count there decides: ERR_CAL when 2 K3 misses Kt by more
  than the count uncertainty (2 counts at W = 64).

### Preset starts recalibrated
- Symptom: a preset start 20 ps off went back to RANGE once loss of lock acted in TRACK.
- Cause: the slip monitor's first window can open before the divider runs, and pulling in a start-up
  phase error takes sign runs of about 30.
- Fix: slips and rails count only after the monitor's first window, and sign runs only in LOCKED.

### Counting began on the old fast code after loss of lock
- Symptom: after a forced start at 10.7 GHz (ff, R = 3, C = 0) the divider counted at 6.0 GHz for one
  cycle.
- Cause: loss of lock went straight to RANGE, which set R = 0 and cnt = 1 on one edge while the code
  registers took C = 31 an edge later.
- Fix: loss of lock, a new M and the TRACK limit go through START, which loads the slowest code first.

### A new M taken on the clock edge
- Symptom: M = 19 written while locked was stored, and the loop recalibrated for it.
- Cause: M changed on REFCK's rising edge, and the sequencer compared the raw input.
- Fix: M is registered once before every use.

### Every M calibrated as M = 16
- Symptom: model cold starts at M = 12..18 all landed near 4.0 GHz (estimate +33.6 % at M = 12).
- Cause: enable rose 3 ns after reset release, on the REFCK edge at which the logic first registers M,
  so the sequencer took the register's reset value.
- Fix: enable at 40 ns, as bring-up programs M before enable. The hazard stands in the logic for any
  master that enables at once.

### The preset bench cases started half a period off
- Symptom: preset starts never locked in TRACK although the frequency was exact.
- Cause: the bench's one-time DCO phase step was cleared before it was used, and its reference-phase
  arithmetic raced the monitor.
- Fix: the DCO process takes the step when it starts a half period; the phase is computed in the task.

### Icarus refused the sequencer
- Symptom: "This assignment requires an explicit cast".
- Cause: Icarus does not take a conditional expression of two enum values into an enum variable.
- Fix: if and else.

### vlnggen writes ".so" for SystemVerilog sources
- Symptom: `ngspice vlnggen ... *.sv` produced a hidden file `.so` and a folder `_obj_dir`.
- Cause: vlnggen names its output after the first argument ending in `.v`.
- Fix: mk/logic.mk builds in build/logic/vl and renames `.so` to build/logic/azorq_cosim.so.

### The sign's half-cycle path was the whole integral update
- Symptom: a trial ORFS flow gave -436 ps on up_s to f[6]; `make logic-sta` on the same RTL gave -774 ps
  (slow libraries, 5 % derate, no resizing).
- Cause: up_s, registered on REFCK's falling edge, fed the integral's adder, the carry compare, the
  sigma-delta and the offset's borrow, all inside the 2 ns half cycle.
- Fix: both outcomes are worked out from registered state (azorq_bbf_next for up = 0 and up = 1) and up_s
  only picks one at the register inputs; sign path +0.506 ns (commit 9e52459), +0.742 ns with the
  landing of commit 0336389.

### Synthesis put the sign back in front of the adders
- Symptom: after the two outcomes were written, the sign path still ran through a 20-cell carry chain to
  travel (+350 ps, with the pick written as a multiplexer).
- Cause: yosys merges two adders that feed one multiplexer into one adder with multiplexed operands
  (opt_share in opt -full, and the share pass), which undoes the split.
- Fix: the pick is an AND-OR of the two results, which those passes do not touch.

### The tracking gain's divider was a full-cycle path from ki_sel
- Symptom: -0.369 ns from the ki_sel input to the integral's registers at the slow corner.
- Cause: ki_track = ki_nominal x ki_first x 4 / 144 was combinational, so a divider by a constant sat in
  front of the integral's adder every cycle.
- Fix: the scaled tracking gain and the carry aid's gain are registered; they settle long before the
  loop runs.

### yosys-abc dropped the falling-edge registers' clock inverters
- Symptom: every register, the sign's included, was clocked straight by clk in the mapped netlist, and
  STA timed up_s as a rising-edge register with 2.4 ns of slack.
- Cause: yosys merges the liberty files for abc in the order given; with INVBUF ahead of SIMPLE the
  merged library had no inverter ("cannot detect the invertor gate") and abc wrote the clock inversion
  away without an error.
- Fix: the libraries are passed sorted, and tools/sta/logic_sta.tcl stops when the sign's register does
  not launch on the falling edge.

### yosys-abc crashes on the libraries' timing commands
- Symptom: "ABC failed with status B" (SIGSEGV in yosys-abc) with the flow's abc_speed script.
- Cause: every abc command that reads the libraries' timing tables (&nf, stime, buffer, upsize, amap)
  crashes on the ASAP7 libraries here; map does not.
- Fix: the timing script maps with "strash; dc2; strash; dch -f; map -D 4000; topo" and leaves sizing to
  OpenROAD's repair_design.

### The 8-gear acquisition schedule failed the sequence bound
- Symptom: lock flag at 460-462 cycles on 4 to 6 ss cases of the logic bench (bound 450).
- Cause: its last gear (ki_first / 128, Kp 0) leaves the pull-in to the DCO's own proportional step, and
  on the measured step (0.56 fine LSB at ss) sign runs of 9-11 spoil the lock detector's first window.
- Fix: ACQUIRE keeps the 6-gear schedule (last gear ki_first / 32, Kp 8 Ki); tracking and carry gains
  are the new ones.

### A preset carry case carried while pulling in
- Symptom: the up-first carry cases at 118 and 124.2 LSB showed no C move in lock and sat at C = 19.
- Cause: the bench scaled the DCO to put 4 GHz at the preset F with the table's fine slope, then set the
  case's own slope; at F = 115 that put the target about 30 LSB higher, past the carry window.
- Fix: preset_start takes the case's fine slope before it scales the DCO.

### The bench's proportional step was a fixed fraction of frequency
- Symptom: none by itself; the bench's Df_P at R3 C3 at ss was 0.55 MHz where the load cell gives about
  0.56 fine LSB of the local step (0.60 MHz).
- Cause: the bench multiplied f by (1 + Df_P / f4) at every code, while the load cell adds a fixed period
  step in a range, as the model's DCO carries it.
- Fix: the tables carry Df_P in fine LSB and the bench subtracts that share of the local fine period step.

## Model and loop benches

### Case-blind names joined two nodes
- Symptom: the first buffer cut gave 61 % duty and 1.5 mW at T = 31, its output stopping at 0.29 V. In
  the model deck with the transistor refrx and bbpd, REFCK rose to 3.27 V and the logic saw one
  reference edge in five.
- Cause: SPICE names are case-blind. The trim legs' inner nodes t0..t4 were the ports T0..T4, and the
  refrx output REFCK was the logic's digital net refck.
- Fix: inner nodes renamed l0..l4 (duty then 55.8, 50.7 and 49.4 % at T = 0, 16 and 31, rising edge
  within 0.2 ps, scratch deck at tt), and the transistor frontend's analog nodes named ck_a, upa, DIVRA.

### d_cosim lost every event of a shared input net
- Symptom: a counter clocked by din[0] stayed at 0, while the same clock on another bit worked.
- Cause: din[0]'s digital net also fed an XSPICE buffer; a net shared between a d_cosim input and another
  XSPICE input does not reach the logic (ngspice 45).
- Fix: every d_cosim input has a net of its own (model/azq_model.sp).

### d_cosim port order
- Symptom: with din[0] listed first, bits arrived in the wrong places.
- Cause: d_cosim maps a vector's listed nodes from the most significant bit down.
- Fix: the instance lists din[26] .. din[0] and dout[24] .. dout[0], fixed by a step test.

### Bridge events one time step late
- Symptom: the model DCO's bridged clock had 2.5 ps rms of edge jitter at a constant code, against 0.1 ps
  on its analog waveform. Later the first agreement figure at tt was 440 %: the model's cycle-by-cycle
  frequency, read from P1's bridge events, jumped by up to 1.5 MHz between cycles.
- Cause: adc_bridge posts its event at the first time point after the crossing. The DCO's phase is a
  linear ramp, so the step grew to its 10 ps maximum on the edges (the 1 kOhm, 3 fF output pole held
  2 fC, under chgtol); 1 ps over a 3.7 ns window is 1 MHz at 4 GHz.
- Fix: an output pole of 3 ohm and 1 pF puts time points on every edge (6 fs rms with tanh sharpness
  10), and the model's frequency is read from the model DCO's own output (FOUT), averaged a cycle.

### XSPICE delays below 1 ps refused
- Symptom: ngspice rejected a 0.33 ps buffer delay ("below limit 1e-12").
- Cause: XSPICE digital delays have a floor of 1 ps.
- Fix: every delay in the model is 1 ps or more.

### trtol with XSPICE devices
- Symptom: the first closed loop took 17 ms a time point for about 330 devices. Later, with
  `set xtrtol=7` in the model deck, every locked model run showed single-cycle phase spikes of 5-9 ps.
- Cause: an XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit, which cuts the
  transistors' steps; with xtrtol 7 the time steps no longer fall on the model DCO's edges, and the
  bridges post their events up to a step late.
- Fix: xtrtol 7 and 2 ps on the whole top (the same edges within 0.5 ps of 1 ps over 7 cycles, 2.7
  times faster; 6 ps let the ring settle into its metastable point), the XSPICE default in the model
  deck. The whole top later dropped xtrtol too (The loop decks stop at ff on REFCK's edge, below).

### The whole loop's operating point did not converge
- Symptom: the first closed-loop deck stopped in the operating point with NaN node voltages. A divider
  run at M = 18 failed with "Transient op failed". The ring with its four buffers stopped at ff with
  "Transient op failed, timestep too small" after the table run had passed.
- Cause: a ring oscillator, TSPC dynamic nodes and bridges with no value before their first event give
  the operating point no single solution.
- Fix: every such run starts from uic with P0 low and P4 high, the divider's supplies and controls ramp
  from 0 V over 50 ps under a reset held from the start, and the DCO's EN and the logic's reset give a
  defined start.

### The whole top stopped at its last time point
- Symptom: the whole top's first pass stopped with "Timestep too small" at exactly its end (7 ns), at a
  dac bridge, and again at 7 ns at the logic's dac bridge once REFIN ran past the end.
- Cause: a run whose end falls on a round time, or on a source's last breakpoint, stops at its last step
  with the bridges in the deck.
- Fix: every reference source runs 1 ns past its run, and the first pass ends at 7.0137 ns.

### One bench failure hid every other figure
- Symptom: one cold start (M = 13, tt) did not lock, and the bench stopped with no figure though 12
  other runs had finished.
- Cause: the first failed lock measurement raised at once.
- Fix: every run is measured; lock_us is printed only when every run locked, else the bench names the
  runs without lock and exits non-zero.

### The model bench's fit stopped at ff on DIVR's last edge
- Symptom: in the whole CI run of commit 8e422da the model bench at ff ended with an IndexError in the
  DCO fit, so estimate_error, lock_time and loop_coarse_crossing had no figure at ff.
- Cause: the fit timed the 10-90 % rise of DIVR's last edge, whose 90 % crossing fell after the record.
- Fix: the edge before the last is timed, and the timer raises a clear error when a record ends inside
  an edge or has none. `signoff sim signoff/azorq.toml model --corner ff --out build/try/model-ff-1`
  then gave est_err_pct 0.492, lock_us 1.469 and carry_pe_pp_ps 5.42.

### The model card's step at the carry
- Symptom: the model bench at ff on the DCO of commit ae2f399 gave carry_pe_pp_ps = 6043 ps, the loop
  leaving lock at the carry from C = 24 to 23 (build/try/model-5). On the final DCO it gave 11.26 ps
  at ff against 10 (build/try/final-model-ff).
- Cause: first the card set the code measured on its own at 4 GHz (R 1, C 24) apart from the coarse
  sweep, 1.7 LSB faster than the sweep's curve, so the steps on either side read 116.7 and 120.2 LSB
  against 118.4 and the landing was 4.3 LSB off the stored 121. Then the carry went from C = 6 to 5 in
  range 0, between the sweep's knots at C = 0 and 8, where the interpolated step was 118.3 LSB, 2.7 LSB
  off.
- Fix: the whole range is scaled to the code measured on its own (4.99 ps at ff, build/try/carry-ff2,
  9.93 ps at tt). Then the operating code's deck also reads C + 1 down to C - 2 at F = 0 and UP = 1 as
  knots of the table: 9.79 ps at ff, 6.49 at tt and 6.56 at ss (build/try/carry-ff, -tt, -ss). In the
  whole CI run of commit ce3100e the loop bench's fit also read those codes, and the settling run at ss
  raised its flag at 0.800 us and then counted one slip in its 14.2 judged limit-cycle periods, so
  loop.locked was 0 at ss (build/signoff/azorq/spec/loop/ss of that run); the extra knots move the
  table near the operating code by a few tenths of an LSB, and the barely damped loop (DR-36) turns that
  into a different path. Since then only the model bench's carry case reads them.

### The first closed loop on transistors did not settle in 48 cycles
- Symptom: from a 15 ps start the phase error grew to 24 ps, crossed zero after 36 cycles and swung to
  -17 ps at cycle 48 (stand-in output buffers, tt).
- Cause: the proportional step was 0.39 MHz (+-0.2 ps a cycle), weak beside the integral's 1/8 LSB a
  cycle, and the DCO ran 1.2 ps a cycle slow at the start, its plates still settling after the preset
  replaced the reset code.
- Fix: the proportional step raised to 0.85 fine LSB (about 0.66 MHz at 4 GHz); pass 1 runs the DCO on
  the preset for 12.5 ns, reads its frequency after 5 ns and takes one more secant step on F if it moved
  by more than half a step; the start is 10 ps. A discrete-time model with these gains settled within
  44 cycles to +-5 ps for a start within +-0.6 ps a cycle.

### The settling run ran out without a lock flag
- Symptom: with abstol at 1 nA the settling run at tt went to its end (749 ns) with no lock flag; the
  phase swung about 55 ps peak to peak over about 90 cycles, and UP changed where DIVR - REFCK, as read
  from the events, was -31 ps.
- Cause: the run was placed with DIVR's bridge ramp as the only offset between the events and the latch,
  so the DCO started about 35 ps late at the latch, and the integral overshot for tens of cycles.
- Fix: the settling run is placed and read at the latch's own pins (CK and D through adc bridges).

### The settling run stopped near lock
- Symptom: the model deck with the transistor refrx and bbpd stopped with "Timestep too small" about
  10 ps after a REFCK edge: at 245 ns (trap, 1 ps, trouble with the DIVR bridge), 403 ns and 1.04 us
  (trap, 2 ps), 71-75 ns (gear, 2 ps), 9-17 ns (gear, 4 ps), and 253 ns (gear, 1 ps).
- Cause: not found. With an ideal REFCK edge into the same bbpd, gear at 2 ps ran through 150 ns.
  A smooth UP input, two inverters behind the DIVR bridge, inverter loads for the dummies, 1 fF on REFIN
  and on each bridge and logic input node, rshunt, gmin and itl4 changed only where it stopped. With the
  logic's output delay at 50 ps in place of 10 ps it stopped at 257.279 ns, exactly that delay and the
  bridge's 1 ps after a REFCK edge, where the logic's outputs change.
- Fix: none of these. With abstol at 1 nA (Stops at the code pins' breakpoints) the settling run at tt
  ran to its end (The settling run ran out without a lock flag).

### The proportional step was read while a fine bit's plates settled
- Symptom: model_agreement was 53.3 % at tt and 57.9 % at ss. After UP rose, the whole top's frequency
  moved 0.29 MHz (tt) where the model's moved 0.48 MHz, the held-code deck's step.
- Cause: partly the reading. The held-code deck raised UP as F went from 96 to 64, so fine bit 5's plates
  were still recharging in the 1.5 to 4.5 periods read. The proportional cell's own plates do not
  explain it: with F held at 55 (tt, R 2, C 17), UP toggled through the bbpd and held for 28 ns each way,
  the step was 0.423 MHz and flat within 0.01 MHz (build/try/pll4-x). A fine bit that turns off settles
  slowly (F from 96 to 32 starts 0.39 % of bit 6's load fast and settles with 0.83 ns at tt; 1.59 % and
  0.30 ns at ss). The rest is not found: on the whole top at the same code, with UP low the frequency
  equals the held-code deck's within 0.02 MHz, with UP high it is 0.1 MHz lower, so the step there is
  0.36 MHz. The logic's outputs through a standard cell's resistance moved no figure of run 2 at tt.
- Fix: the fit toggles UP at a held F and reads each level over 16 periods, and the model DCO carries
  the settling of opened fine plates (kfo, tfo), fitted at the corner. The rest of the gap (the design
  review's DR-41) was then found by adding the top's loads to the held-code deck one at a time (Azorq
  DCO, Proportional step on the loop top): no load moved the step by more than 0.3 %, and the fit had
  read Df_P at 3.913 GHz where the top ran at 3.995 GHz, with Df_P going as f squared. The model card
  keeps the step as a period, so it already follows the frequency.

### The carry run's drift was faster than the new tracking slew
- Symptom: with Ki 3/64 LSB the loop model lost hundreds of ps in the carry case at 12 MHz/us of DCO
  drift, the rate of the model bench's carry run.
- Cause: Ki K_F is 0.033 MHz a cycle at tt (8.2 MHz/us), below the drift's 0.048 MHz a cycle. The rate
  had been set as half the tracking slew at Ki 1/8 LSB.
- Fix: the model's carry cases run at 0.5-4 MHz/us of drift, and the model bench's carry run drifts
  more slowly.

### A slip counted at the end of the settling run's window
- Symptom: the settling run at ss (build/try/exp-e24e42a/build/try/final-loop-ss) reported 1 slip after
  the lock flag, so locked = 0, while its phase error after the flag spanned 2 ps.
- Cause: the slip count compared DIVR and CK edges in [lock flag, last CK edge). A DIVR edge that leads
  its CK edge by a picosecond falls inside that window while the CK edge itself does not, so the count
  read one extra divided edge. The slip at ss in the whole CI run of commit ce3100e (The model card's step
  at the carry) may be this artifact as well.
- Fix: slips are counted over whole cycles, each from half a period before its reference edge
  (loop.cycle_slips), in the settling run, the whole top's ten cycles and the whole loop.

### The loop decks stop at ff on REFCK's edge
- Symptom: at ff the loop bench's decks stop with "Timestep too small", mostly "cause unrecorded", on
  REFCK's rising edge, where the bbpd samples, a few ps into or after a REFIN ramp. Later the settling run at
  ff failed its operating point instead, so lock_corners, phase_error and model_agreement had no
  figure at ff.
- Cause: of the event stops, not found. The detector at its sampling edge under the deck's step is the
  nearest cause shown: the frontend bench's detector deck alone, run with the loop's options,
  reproduces the stop, and no option removed it; the whole top's stops went with xtrtol (trial 10). Of
  the failed operating point, the bbpd's latch undecided at DC (trial 12).
- Trials, in order (by hand on copies of the bench decks unless a run is named):
  1. First loop, older bbpd: a probe stopped at 2 ps; the closed-loop pass at 1.5 ps at a DCO dummy's
     internal node ("singular matrix"); with 1 Tohm on every node, at the first reference edge. A 1 ps
     step ran past that point in a 32 ns trial.
  2. The whole top's first pass at 2 ps with abstol 1 nA stopped at 0.218 ns, just after the first REFIN
     edge (1.873 ns under trap). At the DCO's 1.7 ps it ran to its end. A 4 ps step stopped the tt first
     pass at 2.56 ns, and 2 ps the settling run at 79 ns.
  3. The held codes with UP and UPB from the refrx and bbpd stopped at 6.269 ns, just after a REFIN ramp
     (0.919 ns with vntol 0.1 mV and abstol 10 nA); every stop fell within 5 ps after a 30 ps ramp. With
     60 ps REFIN edges they ran to their end. The settling run had stopped at 11.25 ns, 9 ps after the
     end of the first aligned REFIN edge; every deck now drives REFIN with 60 ps edges, and a run that
     stops before two cycles reports the simulator's own error.
  4. With 60 ps REFIN edges the settling run stopped at 275.25 ns (trap, 1 ps) and the whole top's ten
     cycles at 9.914 ns (gear, 1.7 ps), where the first loop on this top stopped too (build/try/pll3-9).
     The frontend bench alone (gear, 1 ps) ran through at ff.
  5. On copies of the build/try/pll3-9 decks: the settling run stopped at 275.25 ns with gear, with a
     0.8 ps step, and at its first point with cshunt 1e-18 or reltol 5e-4; it ran to 320 ns with rshunt
     1e12 or with abstol 1e-8 and vntol 1e-5 (the same frequency to eight digits), and at full length
     with rshunt 1e12 stopped at 383.25 ns on a REFIN ramp. The whole top stopped at 9.91 ns with rshunt
     1e12, at 1.5 ps with and without it, at 5.91 ns with abstol 1e-8 and vntol 1e-5, and at 9.91373 ns
     with 1 fF on REFIN. That instant is 55 ps into a 60 ps falling REFIN ramp, on REFCK's rising edge,
     with DIVR within about 10 ps of it.
  6. Each logic output through 1470 ohm (a BUFx2 output stage at ff) and 1 fF: the whole top ran through
     to 13 ns, so the whole top takes the logic's outputs through the stage's resistance at the corner
     (2127 ohm at tt, 3077 at ss) and 1 fF. The same on the settling run's model DCO code pins moved its
     stop from 275.25 to 79.25 ns, and on the DIVR bridges made the ff operating point fail, so neither
     was kept.
  7. On the whole top's ten-cycle deck from the whole CI run of commit 97d5b3c: 9.914 ns as before,
     5.909 ns without the receiver's feedback devices, 5.913 ns with the logic's clock held low. With the
     bbpd of commit 01751c4 it ran past 9.9 ns and stopped at 17.92 ns, 8.7 ps after REFCK crossed half
     supply, and ran through 19 ns with the logic's clock held low.
  8. The frontend bench's detector deck at ff with the loop's options (gear, 1.7 ps, abstol 1e-9, chgtol
     1e-15) stopped at 97.04 ns with the old bbpd and 5.035 ns with the new one, ran all 76 cycles with
     the bbpd replaced by 2 fF on REFCK, and stopped at 89.03 ns ("trouble with node ck") with the
     receiver replaced by a 12 ps edge through 300 ohm, at default tolerances too. There the tail node fell
     0.37 V in one 1.7 ps step while REFCK's edge had lifted sa, sb, xa and xb about 15 mV above VDD
     through the precharge devices. At 1 ps it ran all 76 edges with gear and with trap.
  9. On the bbpd with its memory removed (20-fin tail) the held codes stopped at 0.925 ns at 1.7 ps and
     ran through at 1 ps, which they now use at every corner; the settling run then stopped at 67.25 ns
     and the whole top's ten cycles at 5.9139 ns (build/try/pll4-7). After the settling run's stop each
     later chunk logged a failed operating point.
  10. The whole top's pass 2 at ff, unchanged but for `set xtrtol=7` removed, ran its 46 ns to the end
      (24 minutes). With xtrtol the stop only moved: 5.9, 13.9, 25.9 and 34.0 ns under 10 ps bridge
      delays, bridge hysteresis, 100 fF on REFIN and minbreak. The settling run stopped at 59.3 ns as
      landed, 67.3 with 1 fF on REFIN, 95.3 under gear, 175.3 with both, 215.3 with the logic's output
      delay at 137 ps, and 11.3 with hysteresis on every bridge (the design review's DR-35).
  11. On the netlists of commits a3745ac and 0619502 the settling run's first pass at ff stops before its
      first time point ("Transient op failed, timestep too small", source stepping failed), where on
      commit 8e422da it ran to 67.25 ns (build/try/loop-4, build/try/final-loop-ff). By hand on a copy
      (build/try/opx) it fails alike without REFIN's 1 fF and with the static logic inputs as sources
      and bridges. The deck runs with gminsteps = 0. In the whole CI run of commit 29b8d21 the settling
      run at ff stopped the same way (build/signoff/azorq/spec/loop/ff/settle/pass1/azq_model.log of
      that run).
  12. On a copy of the CI's deck (build/try/loop-op1) the operating point converged with the bbpd replaced
      by resistors on UP and UPB, and with `.ic v(xbbpd.q)=0.735 v(xbbpd.qb)=0`; REFIN starting low, so
      that the StrongARM decides at DC with DIVR and DIVRB undefined, still failed. With REFIN high the
      receiver holds CK low, the StrongARM precharges and the NOR latch holds, so the operating point has
      three solutions, and source stepping (the deck runs with gminsteps = 0) failed between them at ff.
- Fix: the whole top runs without xtrtol and its ten cycles at ff run to their end. Every deck with the
  transistor frontend gives the bbpd's latch its starting state (set, UP high, as the behavioural
  detector starts) by `.ic` on q and qb at every corner, which holds only during the operating point, so
  the operating point is not solved with the latch undecided. The settling run at ff then ran from both
  starts to the lock flag and 40 cycles after it (commit e24e42a, build/try/exp-e24e42a).

### The whole top's proportional step read 38 % under the model's at ss (open)
- Symptom: model_agreement 37.96 % at ss in the whole CI run of commit 171e639: the jump and the slope
  agree within 2.5 and 3.7 %, but the first proportional step reads 0.479 MHz on the whole top against
  0.661 MHz on the model. At tt the same parts agree within 3.4 %. With the whole top at xtrtol 2 (whole CI run of commit 7da7e7a) the
  agreement reads 40.56 % at ss, the step 0.470 MHz against 0.661, and 3.24 % at tt.
- Cause, as far as the run shows: at ss the step falls in the cycle where F moves from 95 to 96 with UP,
  the fine bank's largest binary transition, and the agreement takes F's part out of the whole top's
  frequency with the fitted fine gain (0.885 MHz/LSB). A fine step at 95/96 that is about 0.2 LSB off
  that gain lands in the proportional step. At tt F moves from 114 to 115. Not yet confirmed by a run
  that reads the fine step at 95/96 alone.
- Fix: none yet (pending row model_agreement). Reading the deck's own fine step at the run's codes, or
  starting the ten cycles away from a major transition, would separate the two.

### The lock flag rose one window late at tt (open)
- Symptom: the settling run flagged lock at cycle 160 from both starts at tt (against 120), in the whole
  CI run of commit 171e639; ss and ff flag at 120.
- Cause, as far as the run shows: from the logic's code on the fitted model (R2 C12 F106) the phase
  error rose from +15.6 to +17.6 ps, swung to -6.3 ps at cycle 63 and settled within -1.3 to +0.1 ps
  from cycle 79, so the lock window that ends at cycle 120 did not qualify. On the benches' loads before
  commit 2cc4bc2 the code was R2 C13 F40 and the flag rose at 120 (build/try/ml-1).
- Fix: none yet (pending rows settle_flag and settle_flag_early).

### The DCO's steps read high 0.5 ns after their change at ff (open)
- Symptom: dco_settling 4.28 % at ff against 2 (whole CI run of commit 171e639): the proportional step
  reads 0.4852 MHz early and 0.4653 MHz late, the fine step 4.3785 and 4.3515 MHz. With 2/2-fin stages
  on the buffers' nodes it was 1.59 %.
- Cause: both steps read about 0.02-0.03 MHz (5-7 ppm of 4 GHz) high early, so the ring itself, not the
  bank, still moves 0.5 ns after a change; whether that is the heavier nodes' slower settling or the
  read's resolution is not separated.
- Fix: none yet (pending row dco_settling).

## Noise budget

### Kick transient too slow with the whole front end
- Symptom: the first kick transient (ring, four buffers, divider, refrx and BBPD, 26 code buffers, 40
  kicks six cycles apart at a 0.5-1 ps step) ran 21 s of CPU a ns, about 20 minutes for its 64 ns
  against the 6 minutes the model bench can give the budget.
- Cause: about 600 BSIM-CMG devices a time point, most of them static code buffers or blocks that the
  kick response does not need.
- Fix: the kick transient holds only the ring and its readers, the static code pins share one buffer a
  level, 12 phases are kicked with both signs three cycles apart, and the divider, refrx and BBPD run in
  a separate 5.5 ns transient for their edges.

### Every bias point paid a full operating point
- Symptom: `.noise` at 32 held bias points took over four minutes, about 7 s each.
- Cause: every operating point started with a singular matrix (floating bank plates and internal
  nodes) and went through dynamic gmin stepping; `gminsteps=0` made one point take 259 s.
- Fix: rshunt = 1 Tohm on the bias decks, six bias points over half a cycle with the other half taken
  from the ring's symmetry, and the device-to-node map from one weighted run.

### Detector noise referred through a latch at rest
- Symptom: the BBPD came out at 39 ps a decision, 12 uV/sqrt(Hz) referred to DIVR.
- Cause: the input-referred density was taken with the StrongARM at its balanced operating point, where
  the regenerative pair has almost no low-frequency gain from input to output.
- Fix: the input pair's drains are held at their mean during a decision; their noise current is referred
  to the input by the pair's own transconductance (two operating points 1 mV apart) and averaged over the
  measured decision time.

### Reference source noise integrated past its own time constant
- Symptom: the 50 ohm source gave 0.98 ps a reference edge.
- Cause: the held-node rule integrates a stage's noise current over the edge's window (12 ps here), but
  the input node is held by 50 ohm and about 2 fF, which forget in R C = 0.1 ps.
- Fix: the source node's window is R C, which gives its kT/C-like 0.09 ps.

### The noise budget knew no resistor inside a subcircuit
- Symptom: the model bench at tt on the final DCO (commit 0619502, build/try/model-6) stopped in the
  noise budget with "no model found for device r.xdco.xb0.xc1.rb".
- Cause: the budget named every device in a subcircuit as ngspice names a transistor there (n.path),
  where a resistor is r.path.
- Fix: each device is named by its own letter, and the noise tests' hierarchy holds a resistor.

### Edges crossing inside a kick's pulse entered the fit
- Symptom: a known-answer test of the kicked ring (eight nodes, an ISF of three terms) read the ISF's
  terms up to 5 % off when a kick fell on P0's rising edge.
- Cause: the fit counted an edge that crosses while the kick's pulse rises as unshifted, though it takes
  part of the kick's charge.
- Fix: each segment ends one pulse half-width before the next kick. The phase-noise figures from runs
  before this change were made without it.

## Whole run

### The whole run timed out on a slower machine (open)
- Symptom: the whole CI run on a clean clone of commit 0dda21b ended SIGNOFF FAIL after 135 wall
  minutes: the loop bench at tt and ff ran past its 90-minute time-out and the quad and duty benches
  at ff past their 30 minutes. The figures that it gave and that were compared (range, coarse step,
  Df_P, estimate, lock time, carry, jitter, buffer, quadrature and duty at tt and ss, the settling
  runs at every corner) equal those of the whole CI run of commit 171e639, and the three planted faults
  were caught.
- Cause: the machine (8 cores at 2.0 GHz) ran every bench at 1.7 to 2.0 times the CPU minutes of the
  run of commit 171e639 (dco at tt 21.57 against 13.02, loop at ss 83.20 against 43.32) on the same
  netlists and benches, so the benches that were already the longest crossed their time-outs. Run
  alone afterwards (`signoff sim -j 1 signoff/azorq.toml BENCH --corner X`, on commit 0dda21b), each
  finished inside its time-out with the figures of the run of commit 171e639: duty at ff 28.24 CPU
  minutes (16.51 there), err_pct 0.269 %; quad at ff 24.17 (16.77), qerr 0.844 ps, and at ff wire = 2
  19.69 (10.52); loop at tt 80.35 (53.92), pe_pp 1.4 ps, power 3.90 mW, agreement 3.41 %, lock flag at
  cycle 160. Beside seven other workers each took longer still.
- Fix, in part (pending row ci_minutes): the two circuit faults name rows at tt alone (lock_time_typical,
  divider_counts_typical), the early settling run is a bench of its own (settle), the frontend and duty
  decks are shorter, and the duty and quad benches run under 45-minute and the loop bench under
  120-minute time-outs, which stop a hung run and judge no figure. The whole CI run on a clean clone of
  commit 661323d on the same machine ran every bench to its end (SIGNOFF OPEN, the three faults caught in
  11 minutes) but took 145 minutes, past CI's 120, with the loop bench at ff alone at 105 wall minutes. Where its time goes was measured on the loop bench at tt (the command's log
  and ngspice's `rusage all` on copies of its decks):
  - the whole top carries 1093 devices (DCO 371, buffers 264, divider 238, logic input buffers 104,
    duty detector 73, bbpd 33, receiver 10), and ngspice drops trtol to 1 for a deck with XSPICE
    devices, so its steps average 0.76 ps under the 1.7 ps bound with 3.0 Newton iterations a point
    and 15.7 ms an iteration; about 80 % of the time is BSIM-CMG evaluation (perf), and
    `.option bypass` changes nothing for the kit's OSDI devices;
  - the whole top's first pass (7 ns) took 7, 6 and 11 minutes and its ten cycles (46 ns) about 45, 40
    and over 60 at tt, ss and ff beside seven other workers;
  - the settling run, 63 devices at its 1 ps bound, costs 1.76 s a simulated ns, about 25 minutes for
    the late start at tt and 20 for the early start.
  The faults check runs after the spec check, so its model run at tt (about 15 minutes under the fault)
  adds to the end. A whole run inside 120 minutes on this machine needs the whole top's ten cycles at
  about half their cost, by the deck's structure rather than by its options, since xtrtol 7 on the
  whole top stopped at ff (The loop decks stop at ff on REFCK's edge).
- Fix, in part (commit 7da7e7a): the whole top sets xtrtol 2. `rusage all` on its first pass at tt (7 ns,
  on copies of the deck side by side) read 27129 Newton iterations and 6175 accepted points against 35457
  and 7825 at trtol 1 (1618 rejected against 2922), 206 s against 253. The loop bench at ff, the changed
  and the unchanged bench side by side on an 8-core machine (`signoff sim signoff/azorq.toml loop
  --corner ff`): 51.41 CPU minutes against 64.12, the first pass 4.4 minutes against 5.9 and the ten
  cycles 34.2 against 45.6; at tt and ss 40.55 and 33.01. Every pass ran to its end. The whole top's
  frequency at the logic's code reads 0.019 % lower at ff (deck_offset_pct +0.068 against +0.088 %); the
  deck's jump read -7.400 against -7.436 MHz and its proportional step 0.619 against 0.610 MHz, so
  agree_err_pct moved from 7.58 to 7.13 % at ff; at tt it read
  3.24 %, at ss 40.56 % (3.41 and 37.96 in the whole CI run of commit 171e639), with the same F and UP
  sequences on deck and model at every corner.
  The whole CI run on a clean clone of commit 7da7e7a on an 8-core machine of the faster kind (divider
  bench at tt 4.32 CPU minutes, 8.41 on the 2.0 GHz machine) took 67.44 wall minutes and 365.72 CPU
  minutes, the spec check 3682 s and the faults 10.45 CPU minutes (3 of 3 caught), SIGNOFF OPEN with
  every failing item pending, the loop bench 38.23, 32.10 and 46.51 CPU minutes and the figures above.
  It was not rerun on the 2.0 GHz machine; scaled by that machine's 1.7 to 2.0 it would take about 115
  to 135 wall minutes, so the note stays open.
