# Azorq design failures

Each design failure met while building Azorq: symptom, cause, fix, by block. Runs named here are
schematic (transistor) runs unless they say model.

## DCO design failures

Each entry: symptom, cause, fix.

1. **Coarse code had no effect (same frequency at C = 0 and C = 31).** Symptom: first deck of the bank
   cell ran at one frequency for every code. Cause: the bank cell's internal plates were named c0..c4,
   and SPICE names are case-blind, so each plate was the control port C0..C4 itself: the capacitors hung
   on the code lines (held by their sources), always loading the node. Fix: internal plates renamed
   sc0..sc4, sf0..sf6, sfp.

2. **Fine bits as switch plus tiny capacitor do not scale.** Symptom (by estimate before drawing): a fine
   LSB of about 11 aF is far below the junction of the smallest switch (tens of aF), so every fine bit
   would weigh about the same. Cause: a switch's own plate capacitance adds to a switched capacitor.
   Fix: series-capacitor cells, Cs from the node to a 2 fF plate shorted by the switch; the step is
   Cs^2/(Cs + Cq), set bit by bit, and the switch junction is a few % of Cq for every bit alike.

3. **Binary header legs cannot give geometric ranges.** Symptom: with legs R0 and R1 binary-weighted, the
   four ranges spread only 1.36x (range 3 over range 0) at tt, and the step from range 2 to 3 was 1.02x.
   Cause: the ring's frequency saturates with header strength (period = T0 (1 + a/n_fins)), so legs that
   add up in fins do not multiply in frequency. Fix: thermometer legs decoded from R (R >= 1, R >= 2,
   R = 3), each sized for about x1.3 in frequency.

4. **Bench too slow at a 1 ps step.** Symptom: 8.6 s of CPU per ns of transient with the 160-device DCO,
   its code drivers and loads, so 384 held codes would take over 20 minutes a corner. Cause: BSIM-CMG
   evaluation per step. Fix: largest step 4 ps (checked against 1 ps: frequencies move 0.1-0.7 %,
   differences such as the fine span 0.2 %), windows of 1.2 estimated periods read from the rising and
   falling edges of four nodes (8 edge sequences, so one full period always fits), settling 0.5 period,
   and band edges (F = 0, F = 127) only in the table run.

5. **First codes of every range misread.** Symptom: at tt the bench stopped on "edges disagree" at
   R = 0, C = 0, and with wire = 2 a coarse step came out negative at R = 3, C = 0. Cause: the ring supply
   VR (0.5 pF behind a starved header) takes over a nanosecond to settle at a new range, and the first
   segment of each range was measured after half a period. Fix: 1.5 ns of extra settling at the first
   segment and at every range change (dco.RANGE_SETTLE).

6. **Carries looked like binary-weight errors.** Symptom: band overlaps of -13 % at C = 7/8 and 15/16 and
   bit weights 3 % off in the F = 0 table, but exact in the F = 127 table. Cause: the plates of coarse bits
   that just turned off float, and recharge over a few cycles (the switch conducts in reverse when the
   plate dips below VSS); half a period of settling read them before they settled. Fix: one period of
   settling (weights now within 1 %); the memory itself remains in the design (floating plates) and is a
   reason that was weighed for a node-side transmission gate (item 9: not needed).

7. **Probe window too short at ss.** Symptom: "no full period" at R = 0, C = 31 at ss. Cause: the probe
   assumed no code below 1 GHz; range 0 at ss, hot, full load runs at 0.91 GHz. Fix: probe guesses of 2 ns
   (slow codes) and 0.6 ns (fast codes).

8. **Coarse bands gapped at the fast ranges (band_overlap -16 % to -17 %).** Symptom: in the first cut the
   fine span over one coarse step was 1.03 in range 0 but 0.91 in range 3 (0.83 at range 3, C = 0, tt),
   so adjacent coarse bands left gaps of up to 17 % of a step at every corner. Cause: the 2-fin fine
   switch (R_on about 2.5 kOhm) does not short its 2 fF plate within the edges of the fast ranges, so the
   fine step shrinks as the ring speeds up; the 2-fin-a-unit coarse switches shrink the coarse step too,
   but less. Fix: 8-fin fine switches with Cs recomputed for their 90 aF junction, and coarse switches of
   4 fins a unit (step recomputed for the 45 aF junction, fine LSB 10.82 aF so that the drawn ratio stays
   1.06). Scratch runs (range 3 at C = 0 and 15, range 0 at C = 3 and 15; tt, ss, ff) gave a fine span
   of 1.08-1.10 coarse steps, flat over ranges and corners. Tried first: 8-fin fine switches alone
   (coarse at 2 fins a unit): the span rose to 1.10 at range 0 but 1.16 at range 3, C = 0, since the
   coarse step then shrank at the fast edges; what holds the overlap is a span flat over ranges, so the
   coarse switches were doubled too. Device count unchanged (162).
9. **Coarse plates' memory after a carry: judged, not mended.** Symptom (item 6): an off coarse plate
   recharges over a few cycles after its bit turns off. Measured effect with the new switches: raising
   the settling before each held code from 1 to 3 periods moved the overlap at the carry C = 3 -> 4
   (range 0, tt) from 4.9 % to 5.2 %, within the scatter of the other codes (about 0.5 %). Phase cost
   bound in the loop: at most about 13 % of a coarse step (100 MHz at 4 GHz) for about one period, i.e.
   about 0.8 ps once per carry, and the logic carries only when F leaves [8, 119]. A cure (a DC path that
   holds the off plate) either loads the node or settles no faster (the same R C), so none was added.

10. **EN low could not stop a running ring in its documented state.** Symptom: with EN low, a stage
   whose two nodes were latched the wrong way stayed so. Cause: the hold devices were one fin, against
   keepers of 13 fins that latch whatever state each pair holds when the slices turn off. Fix: holds of
   26 fins (twice the keeper). The dco bench now drops EN at four phases a quarter period apart and
   reads every node in its state within 0.42 to 0.75 ns.

11. **Half-period reads misread the table.** Symptom: with the code windows read from half periods
   (edges of P0 and P4 and the other equal-load pairs, 0.8 of a period), the coarse steps spread over
   114.8 to 125.5 LSB at tt, and Df_P read 0.5 ns and 8 ns after UP rose differed by 31 % at ss.
   Cause: a code change leaves the two halves of the ring unequal for about 2 ns, a disturbance that
   cancels over a whole period of one node but not over half of one (200 to 500 ppm at 0.5 to 1 ns).
   The reader on P1 also differed from the dummy on P5. Fix: whole periods of every node, as before,
   and the block's own reader dummy on P1 in the bench decks.

12. **Opened plates run the ring fast for a nanosecond.** Symptom: with the plates biased to VDD, a
   code that opens switches reads fast and settles with about 0.35 ns at ss (one or two units 40 to
   50 ppm 1 ns after, sixteen units 300 ppm), while closing settles within 0.5 ns. Cause: an opened
   plate rises from VSS to VDD through its bias line, and the charge it draws through its capacitor is
   a current into the ring node until it is done. Fix: the table reads C rising at F = 0 and then at
   F = 127, so that the fine bank opens once a range and every other coarse step opens a plate, and
   waits 1.0 ns plus 0.15 ns times the log of the units opened (1.1 ns for the fine bank).

## Divider design failures

Each entry: symptom, cause, fix.

1. **DIV high for only 27 % of the period at M = 15.** Symptom: a logic-level model of the chain, before
   any transistor run, gave DIV = A2 (the third cell's prescaler output) high for 4 input cycles of 12..15
   in the three-cell modes. Cause: A is high for one of the cell's 2 or 3 input cycles, and all the
   swallowed cycles of cells 0 and 1 fall in A2's low time. Fix: with three cells DIV is B2, which is high
   in the cycle that holds the swallows: 4 + 2*M1 + M0 of M, 33..47 %; with four cells A3 (44..50 %).

2. **Retimer hold side of 31 ps at tt.** Symptom: first transistor run at M = 16: R2 (clocked, like cell 0,
   on IN falling) saw its data move only 31 ps after its own clock edge. Cause: R1's output is launched by
   the same edge through two clock-to-Q delays (A0, then R1), so clocking R2 on that edge leaves only
   those delays as hold margin, shrinking further at ff. Fix: R2 clocked on IN rising (CK0B, one
   inverter from CK0): its edge falls about half a period after the data moves, 78..133 ps either side at
   tt and ss over M = 12..18.

3. **First retimer stage: hold side of 35 ps at ff, M = 12.** Symptom: R1, clocked by A0 rising, saw DIV
   move 35 ps after its clock edge at ff (B2 through the AOI). Cause: the edge that clocks R1 is the one
   that launches the ripple through cells 1..3. Fix: R1 clocked by A0 falling (A0B): A0 is high for
   exactly one input cycle, so the sampling edge is one input period after the launch; margin
   T - (ripple) on one side and more than T on the other.

4. **ngspice: "singular matrix" at the operating point.** Symptom: the bench failed before the transient
   once the retimer's clock inverter was added. Cause: bench loads written as a bare NMOS with drain,
   source and bulk all on ground leave the model's internal drain node undetermined during gmin stepping.
   Fix: each load is a real next stage (an inverter with a wired output).

5. **DC operating point failed at M = 18.** Symptom: "Transient op failed, timestep too small". Cause: the
   TSPC flops' dynamic nodes have no unique DC solution, and the supplies and codes started at full level.
   Fix: supplies and control sources ramp from 0 V over 50 ps and the transient starts with `uic`; the
   reset (held from the start) sets every state before the first count.

6. **"Timestep too small" at a 2-3 ps largest step.** Symptom: runs with a 3 ps step failed at a repeatable
   time (4 GHz) at the bench's first inverter; at 2 ps the 1 GHz counting run failed once. Changing the
   source to a sine, adding 50 ohm, reltol = 1e-4, itl4 = 100, xmu and rshunt did not help. Cause: not
   found (the kit's models at larger steps). Fix: 1 ps largest step, as the tool notes advise; a 2 ps run
   gave the same delays within 0.1 ps, so accuracy was not the reason. Cost: the bench takes about
   11 minutes a corner instead of about 6.

## Design failures: refrx, bbpd, obuf, dcd and their benches

Each entry: symptom, cause, fix. Runs are schematic (transistor) runs of the frontend and outputs benches.

### F-S1 bbpd samples 11 ps after CK's edge
- Symptom: with D/DB driven straight into the StrongARM, offsets of +1, +2 and +5 ps gave UP = 0 at tt
  (bbpd_wrong = 3); a scan put the zero-offset point at about +11 ps.
- Cause: the StrongARM's decision needs the tail node, then the input drains, then the outputs to move;
  the decision is made about 10 ps after CK crosses VDD/2, and D/DB keep moving meanwhile.
- Fix: one inverter on each of D and DB, crossed (di = not DB, dbi = not D), delays the inputs by about
  as much. Zero-offset point now +0.0 (tt), +1.8 (ss), -0.8 ps (ff).

### F-S2 the zero-offset point spread 6 ps over corners
- Symptom: with two-inverter input buffers the zero point sat at -0.8 (tt), +4.5 (ss), -1.5 ps (ff);
  bbpd_wrong would be 1-2 at ss.
- Cause: precharging the input drains xa/xb to VDD made the latch discharge them by a threshold before
  the outputs move; at ss (low VDD, hot) this phase slows more than an inverter does.
- Fix: drop the xa/xb precharge devices (xa/xb follow sa/sb to VDD - Vt through the cross-coupled NMOS),
  tail 8 fins, one crossed inverter with a strong pull-up (4/1) so di/dbi cross above VDD/2, input pair 7
  fins. Spread now 2.6 ps. Still thin at ss (+1.8 ps against the +2 ps test offset): see the datasheet.

### F-S3 trip deck stopped: "Timestep too small" at node in (ff)
- Symptom: the refrx ramp deck aborted at the lower trip point at ff with a 2 ps step limit.
- Cause: the 50 ohm source and 1 fF wire form a 0.05 ps pole; when the Schmitt trigger snaps, the Miller
  kick on IN makes the trapezoidal rule ring at a 2 ps step.
- Fix: step limit 0.5 ps in the trip deck (trap kept).

### F-S4 "singular matrix" during the operating point (ss)
- Symptom: the common library refused the log (gmin stepping prints singular-matrix warnings on the
  model's internal nodes before source stepping converges).
- Cause: the Schmitt trigger's feedback and the BSIM-CMG internal nodes defeat gmin stepping at 125 C.
- Fix: `.option gminsteps=0` in our decks: ngspice goes straight to source stepping, which converges.

### F-S5 first frontend run counted 19 CK edges for 18 cycles
- Symptom: the bench stopped at "19 CK and 18 D rising edges".
- Cause: the transient ran 0.5 ns past the 19th REFCK edge.
- Fix: stop 0.1 ns before the edge after the last cycle.

### F-S6 obuf trim: steps large at the weak end, uneven at the MSB
- Symptom: first sizing (fixed leg 4 fins, 120 nm switches): duty 60.8 % (T = 0) to 46.9 % (T = 31) at tt,
  71.5 % at T = 0 at ss where the output no longer swung; steps 1.6 % at T = 0..1, 0.2-0.3 % around
  T = 16 but 0.48 % at 15 -> 16.
- Cause: the falling delay goes as 1/(N0 + T u). With binary legs, the largest step over the smallest-step
  ratio equals S(31)/S(0); a 10 % span with every step <= 0.4 % needs S(31)/S(0) <= 1.24 and a falling
  delay of about 130 ps at T = 0, which cannot swing at 4 GHz. The 15 -> 16 step: an off leg's floating
  middle node (with its 0.15 fF wire) still takes charge from OUT at each fall.
- Fix so far: fixed leg 5 fins, 100 nm leg switches under short input devices, pull-up 14 fins: at tt
  57.8 / 49.5 / 47.5 % at T = 0 / 16 / 31, worst step 1.05 % (T = 0..1), 0.40 % at 15 -> 16; at ss the span
  is 19.6 % and the weak codes move the rising edge 7.7 ps. Putting the switch on the OUT side removes the MSB
  unevenness (steps 0.34-0.38 % at 14..17) but moves the rising edge by 8 ps over the codes (DR-9), so it
  was not taken. Open: see the obuf datasheet.

### F-S7 device names
- Symptom: ngspice could not find a model for devices named P...
- Cause: OSDI devices need the N prefix in plain ngspice (pmos too).
- Fix: every device is written N... (NP... for PMOS).

### F-S8 dcd deck: no operating point at ff
- Symptom: "Transient op failed, timestep too small" in the detector deck at ff.
- Cause: the deck had taken `gminsteps=0` from the frontend decks; without gmin stepping, source stepping
  alone did not converge for this circuit at ff.
- Fix: the outputs decks keep ngspice's default gmin stepping (clean at every corner).

### F-S9 frontend bench stopped on a wrong decision
- Symptom: at ss the bench stopped ("an output already sat at its final rail") instead of counting.
- Cause: a wrong decision at +-1 ps leaves UP/UPB unchanged, and the settling measure refused that cycle.
- Fix: settling and CK-to-UP are timed only for decisions of the right sign; wrong or unresolved ones are
  counted in bbpd_wrong, and a wrong one at +-2 ps leaves bbpd_tres_ps unmeasurable (the bench fails).

## Logic: design failures

### Tracking entered with hundreds of picoseconds of phase error (limit cycle, no lock)
- Symptom: in the logic bench, after ACQUIRE (Kp 8, Ki 1/2 LSB for 64 cycles) the loop sat in TRACK with
  the code swinging +-20 fine LSB and the phase +-1.3 ns over about 600 cycles; no lock; some cases only
  locked after the 2048-cycle TRACK limit started a new calibration.
- Cause: the divider is released on a reference edge and its first edge comes M input cycles plus its
  delays later, so acquisition starts a few hundred ps off; the estimate leaves up to 0.5 % of frequency
  (20 ps a cycle). A bang-bang PI loop slides to lock only while its proportional step exceeds the
  frequency error in ps a cycle; Kp 8 LSB is about 6 ps a cycle, so the integral wound up, and tracking
  (0.5 ps proportional bank, Ki 1/8) then carried the oscillation on, losing only 2 x Kp of speed a
  half-swing.
- Fix: acquisition gears (32, 1), (16, 1/2), (8, 1/4), (4, 1/8), (2, 1/8), each ended by 4 sign
  reversals or a cycle limit; the first kick (about 25 ps a cycle) exceeds the frequency error, so the
  loop slides from the first reversal and each gear halves what is left. Checked first on a
  discrete-time model of the loop over initial phases of +-1.9 ns and frequency errors of +-0.5 %
  (settled in 150 cycles at most), then in the bench.

### ERR_CAL missed for a DCO 4 % short of 4.5 GHz
- Symptom: the bench's line topping out at 4.3 GHz with M = 18 did not give ERR_CAL; the loop tracked at
  C = 0 until the TRACK limit and calibrated again (the second pass happened to flag it).
- Cause: the test was on the secant's extrapolation (beyond the rail by more than 1.25 codes); the secant
  to the far anchor underestimated the gap (1.17 codes for a true 1.36) and near the rail the BBPD signs
  alternate with cycle slips, so the rail detector in TRACK never fired.
- Fix: when the estimate is held at a rail the count taken there decides: ERR_CAL when 2 K3 misses Kt by
  more than the count uncertainty (2 counts at W = 64 units).

### The preset bench cases started half a period off
- Symptom: preset starts never locked in TRACK although the frequency was exact.
- Cause: the bench's one-time DCO phase step (to start 15 ps off, as the transistor loop does) was
  cleared by the DCO process before it was used, and its reference-phase arithmetic raced the monitor.
- Fix: the DCO process takes the step when it starts a half period; the phase is computed in the task.

### vlnggen writes ".so" for SystemVerilog sources
- Symptom: `ngspice vlnggen ... *.sv` produced a hidden file `.so` and a folder `_obj_dir`.
- Cause: vlnggen names its output after the first argument ending in `.v`.
- Fix: mk/logic.mk builds in build/logic/vl and renames `.so` to build/logic/azorq_cosim.so.

## Model: design failures

Each entry: symptom, cause, fix.

### d_cosim lost every event of a shared input net
- Symptom: the logic in d_cosim never counted: a counter clocked by din[0] stayed at 0, and din[0]
  looped straight to an output never moved, while the same clock on another input bit worked.
- Cause: the digital net of din[0] also fed an XSPICE buffer. A net shared between a d_cosim input
  and another XSPICE input does not reach the co-simulated logic (ngspice 45).
- Fix: every d_cosim input has a net of its own, fed by its own bridge or by a 1 ps buffer
  (model/azq_model.sp).

### d_cosim port order
- Symptom: with the nodes listed din[0] first, bits arrived in the wrong places.
- Cause: d_cosim (vlnggen) maps a vector's listed nodes from the most significant bit down.
- Fix: the instance lists din[26] .. din[0] and dout[24] .. dout[0]; a step test (each input position
  stepping at its own time, looped to the outputs) fixed the order.

### Bridge events one time step late
- Symptom: the model DCO's clock, bridged to the divider, had 2.5 ps rms of edge jitter at a constant
  code, against 0.1 ps on its analog waveform.
- Cause: adc_bridge posts its event at the first time point after the crossing; the DCO's phase is a
  linear ramp, so the truncation-error control let the step grow to its maximum (10 ps) on the edges.
  The first output pole (1 kohm, 3 fF) held 2 fC, under chgtol, so it did not limit the step either.
- Fix: the output pole is 3 ohm and 1 pF (3 ps, 0.7 pC), so the truncation-error control puts time
  points on every edge; with tanh sharpness 10 the bridged edge jitter is 6 fs rms.

### XSPICE delays below 1 ps refused
- Symptom: ngspice rejected a 0.33 ps buffer delay ("below limit 1e-12").
- Cause: XSPICE digital delays have a floor of 1 ps.
- Fix: every delay in the model is 1 ps or more.

### Slow ring-down after acquisition (first logic build)
- Symptom: the first cold start (M = 16, development table) never locked in 4 us: after acquisition
  the phase error swung +-450 ps with a 1.6 us period.
- Cause: the estimate left -0.44 % (17.6 MHz, 27 fine LSB); a single acquisition gear (Kp 8, Ki 1/2
  LSB, 64 cycles) could not absorb it, and tracking gains (Ki 1/8 LSB, Df_P 0.5 MHz) form an almost
  undamped bang-bang oscillation at that amplitude (the proportional step takes only about 1 ps/cycle
  off the slew velocity at each sign change).
- Fix (in the logic): acquisition shifts gears from a kick larger than the estimate's largest error
  down to tracking; the same cold start then locks in 1.9 us.

### DCO measurement refused its first hold
- Symptom: the bench stopped at once: "edges disagree on the period at R=0 C=0 F=0" (299/298/292 ps
  on three nodes).
- Cause: the transistor DCO starts at t = 0 and its first hold began 0.4 ns later; the ring was still
  starting. Extra leading holds did not help, since every hold is read and checked.
- Fix: the bench lays its holds from 2 ns on (T_START), the ring running at the first code before.

### Transistor DCO transient stopped at ff
- Symptom: at ff, "Timestep too small" at 5.48 ns in range 3's table (fastest ring), mid-hold.
- Cause: the DCO transients' largest step (4 ps) is too coarse for the ring's edges at ff with
  trapezoidal integration; 1 ps or a 2 ps maximum step runs through.
- Fix: the model bench sets the DCO functions' largest step to 2 ps.

### One bench failure hid every other figure
- Symptom: one cold start (M = 13, tt, an earlier DCO netlist) did not lock, and the bench stopped at
  it with no figure at all, though 12 other runs had finished.
- Cause: the first failed lock measurement raised at once.
- Fix: every run is measured; the estimate errors are printed; lock_us is printed only when every
  run locked, else the bench names the runs without lock and exits non-zero.

## Loop top and closed-loop bench: design failures

### The whole loop's operating point did not converge
- Symptom: the first closed-loop deck stopped in the DC operating point with NaN node voltages and
  "singular matrix" warnings on the logic-input buffers.
- Cause: a ring oscillator, TSPC dividers and bridges whose digital side has no value before the first
  event give the operating point no single solution to find.
- Fix: the loop starts from zero (uic) with every source applied; the DCO's EN holds a defined state and
  the logic's reset gives the slowest code until the preset arrives, so the start is defined.

### The closed loop ran three times slower than its devices needed
- Symptom: 17 ms a time point for about 330 devices; a 200 ns run would have taken over an hour.
- Cause: any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit ("Reducing trtol
  to 1 for xspice 'A' devices"), which cuts the transistors' steps.
- Fix: `set xtrtol=7` in the deck and a largest step of 2 ps: the same DCO edges within 0.5 ps of a 1 ps
  run over 7 cycles, 2.7 times faster. A 6 ps largest step let the ring settle into its metastable point.

### Output buffer trim legs pulled the output up
- Symptom: the first obuf cut gave 61 % duty and 1.5 mW at T = 31, and its output stopped at 0.29 V.
- Cause: the trim legs' inner nodes were named t0..t4 beside the ports T0..T4; SPICE names are
  case-blind, so each leg's source sat on its enable line (VDD when enabled).
- Fix: inner nodes renamed l0..l4 (a comment in obuf.sp says why). Duty now 55.8 / 50.7 / 49.4 % at
  T = 0 / 16 / 31, rising edge within 0.2 ps (scratch deck at tt, schematic).

### The first closed loop on transistors did not settle in 48 cycles
- Symptom: from a 15 ps starting error the phase error grew to 24 ps, crossed zero after 36 cycles and
  swung to -17 ps at cycle 48 (stand-in output buffers, tt, schematic).
- Cause: two things. The proportional step was 0.39 MHz (+-0.2 ps a cycle), weak beside the integral
  path's 1/8 LSB a cycle, so the loop was barely damped; and the DCO ran 1.2 ps a cycle slow at the start:
  its bank plates were still settling after the preset code replaced the reset code, so the preset
  probe's frequency was not the frequency 10 ns later.
- Fix: the proportional step raised to 0.85 fine LSB (about 0.66 MHz at 4 GHz, inside the plan's
  0.3-0.8 MHz); pass 1 of the bench now runs the DCO on the preset for 12.5 ns, reads its frequency after
  5 ns and takes one more secant step on F if it moved by more than half a step; the starting error is
  10 ps (the specification asks for 10-20 ps). A discrete-time model of the loop with these gains settles
  within 44 cycles to +-5 ps for a starting frequency error within +-0.6 ps a cycle.

### The divider bench stopped on a wrong division instead of counting it
- Symptom: with the planted extension-bit slip, the divider bench exited with "too few DIV edges", which
  signoff takes as a bench that cannot run rather than as a wrong division.
- Cause: the bench treated missing divided edges as unreadable data.
- Fix: a case with fewer divided edges than its run holds is a wrong division and counts in
  wrong_counts; the bench goes on with the other cases.

### The closed loop stops at the fast corner (open)
- Symptom: at ff the loop bench's runs stop with "Timestep too small": first in a probe at a 2 ps largest
  step, then (1.5 ps) in the closed-loop pass at a DCO dummy's internal node ("singular matrix"), and with
  1 Tohm to ground on every node, at the first reference edge ("cause unrecorded").
- Cause: not found. The fast corner's sharper edges need a smaller step; a 1 ps step ran past the failing
  point in a 32 ns trial (with an earlier bbpd). The DCO's dummy gate load (drain, source and bulk on VSS)
  is a likely numerical weak point.
- Fix: not yet. Candidates: a 1 ps step at ff with the specification's two-run substitute to keep CI's
  time, and a dummy gate load with a drain node of its own.

## Model and loop benches in one script: design failures

Each entry: symptom, cause, fix.

### The logic's clock stood at 3.3 V in the settling run
- Symptom: in the model deck with the transistor refrx and bbpd, REFCK rose to 3.27 V and the logic saw
  one reference edge out of five.
- Cause: the refrx output was named REFCK and the logic's digital clock refck; SPICE names are
  case-blind, so the analog output and the digital net were one node, driven by both.
- Fix: the transistor frontend's analog nodes carry names of their own (ck_a, upa, DIVRA).

### The settling run stopped at its first nanoseconds
- Symptom: "Timestep too small" at 10 ps ("cause unrecorded") right after dynamic gmin stepping, and
  with source stepping, at the first REFIN edge (0.2 ns) at a 3 or 2.5 ps largest step.
- Cause: the Schmitt receiver defeats gmin stepping, as in the frontend bench; and its snap through the
  50 ohm source rings the trapezoidal rule at steps above 2 ps.
- Fix: `gminsteps=0` in the model deck, and a 2 ps largest step in the settling run.

### The whole top stopped at its last time point
- Symptom: the first pass on the whole top stopped with "Timestep too small" at exactly its end time
  (7 ns), at a dac bridge.
- Cause: the REFIN source's last breakpoint fell on the end of the transient.
- Fix: every reference source runs 1 ns past the end of its run.

### The DCO's held codes stopped at a 4 ps step
- Symptom: at tt, "Timestep too small" at 0.55 ns in a code driver of the held-code deck.
- Cause: trapezoidal integration at a 4 ps largest step through the first code edges.
- Fix: 2 ps at every corner; the fast pass, the sweep and the local holds cost about 5 minutes a
  corner at that step.

### The phase detector's decision turns 1.9 ps late at ss (open)
- Symptom: the frontend bench's scan of DIVR against REFCK turns the decision at +0.4 ps at tt and
  +1.9 ps at ss, so at ss a DIVR edge 1 ps late still reads as early (bbpd_resolution, bbpd_offset).
- Cause: the latch's sampling instant follows REFCK later at ss than the input inverters delay DIVR;
  the two delays do not scale alike over process, supply and temperature.
- Fix: none yet. The offset is a static phase offset of the loop and moves neither lock nor the limit
  cycle; a data-path delay that tracks the latch's aperture is the candidate.

### The frontend bench stopped on its own scan
- Symptom: "scan offsets must rise in even steps" at tt.
- Cause: the scan was read from the offsets measured at the pins, which differ from their targets by up
  to 0.05 ps, while the check asked for steps even to 0.05 ps.
- Fix: the scan is read from its target offsets, which the bench checks at the pins to 0.1 ps.

### The refrx trip ramp stopped at ff
- Symptom: "Timestep too small" at 66 ns, node in, on the falling ramp at a 5 ps largest step.
- Cause: trapezoidal integration across the receiver's fast regenerative switching at that step.
- Fix: 2 ps on the ramp deck at every corner.

### The ring probe stopped at a 4 ps step
- Symptom: the held-code probe of the divider and outputs benches stopped with "Timestep too small" in
  the DCO's enable driver (about 6 ns, at a range change) at a 4 ps largest step, with trap and gear.
- Cause: the step, across the range change of the revision-2 DCO's starved header.
- Fix: 2 ps for the probe.

### The divider's three-cell ratios showed no second retimed edge
- Symptom: with the ring driving the divider, M = 12..15 gave two DIV edges but one DIVR edge in each
  case's window, counted as wrong divisions.
- Cause: the case window ran M + 3.5 input cycles after reset; with three cells DIVR follows DIV by
  more input cycles than at M = 16.
- Fix: the window runs M + 6 input cycles.

## Logic, plan revision 3: design failures

### Acquisition with Kp = 4 Ki did not settle in its schedule
- Symptom: a discrete-time model of ACQUIRE (one cycle of latency, proportional bank) with Kp = 4 Ki,
  Ki from 4 LSB and gains halved every 12-24 cycles left the phase swinging by hundreds of picoseconds
  to several nanoseconds at the end of the schedule, for starting phases of 0-800 ps and residuals of
  +-1.2 %.
- Cause: the divider restart leaves DIVR one to two DCO periods late, and a proportional step of 4 Ki
  pulls that in only while the integral winds far past the residual; halving then leaves the loop
  swinging.
- Fix: Kp = 8 Ki, with Ki0 set from the fine gain measured at the code (about 7 ps a cycle squared), so
  that Kp0 exceeds the largest residual the counts leave; within 11 ps over the last 32 cycles in the
  model, and every case of the logic bench locks at the end of ACQUIRE.

### Lock flag missed at the end of ACQUIRE
- Symptom: in the logic bench, a few cases (tt, M = 18 among them) took 146 cycles from ACQUIRE to the
  lock flag instead of 106, since the window ending with ACQUIRE saw a sign run of 9 or 10.
- Cause: the last of seven gears ran at Ki0/64 with Kp of 0 or 1 LSB for 12 cycles, too weak to keep the
  runs short while the residual settled.
- Fix: six gears, the last at Ki0/32 for 24 cycles; the runs in that window are now 7 at most.

### Carries 2 LSB off held lock only by luck
- Symptom: with a true coarse step of 119 or 123 LSB, the first carry gave 10-15 ps peak-to-peak over
  five seeds and sign runs of up to 32, which is loss of lock; one seed of the 119 LSB case recalibrated.
- Cause: the first carry lands one drawn step (121 LSB) away, 2 LSB off, and the integral at 1/8 LSB a
  cycle removes a 1.4 ps a cycle error only after a long excursion; the stored step is learned only
  after that carry.
- Fix: a run of 3 equal signs within 32 cycles of a carry moves the integral one more LSB, once, and the
  run limit for loss of lock is doubled for 96 cycles after a carry; 4.6-7.2 ps over the same seeds.

### Preset starts recalibrated
- Symptom: a preset start 20 ps off went back to RANGE once loss of lock acted in TRACK.
- Cause: the slip monitor's first window can open before the divider runs, and pulling in a start-up
  phase error takes sign runs of about 30.
- Fix: slips and rails count only after the monitor's first window, and sign runs only in LOCKED.

### Counting began on the old fast code after loss of lock
- Symptom: after a forced start at 10.7 GHz (ff, R = 3, C = 0), the bench saw the divider in counting
  mode at 6.0 GHz for one cycle.
- Cause: loss of lock went straight to RANGE, which set R = 0 and cnt = 1 on one edge while the code
  registers took C = 31 an edge later.
- Fix: loss of lock, a new M and the TRACK limit go through START, which loads the slowest code first
  and starts counting only after it.

### A new M taken on the clock edge
- Symptom: M = 19 written while locked was stored, and the loop recalibrated for it.
- Cause: the bench changed M on REFCK's rising edge, and the sequencer compared the raw input, so the
  range check and the stored M could see different values in one cycle.
- Fix: M is registered once before every use.

### Icarus refused the sequencer
- Symptom: the reset test did not build: "This assignment requires an explicit cast".
- Cause: Icarus does not take a conditional expression of two enum values into an enum variable.
- Fix: if and else.

## DCO revision 3 design failures

### Stacked slices too weak at first sizing
- Symptom: at ss range 3 reached only 3.69 GHz at C = 0 (24-fin base slice, 30 fF fixed load), and one
  range spanned 2.6x over C where about 2.1x was aimed at (scratch probe, schematic).
- Cause: a tri-state slice (enable devices at the rails) drives about half as hard as a plain inverter
  of the same input fins, and the ring's own node capacitance came out near 10 fF, so the coarse bank
  outweighed the rest of the node.
- Fix: every slice and the fixed load scaled up, the coarse unit step lowered against the fixed load.

### Fast corner above 3.0 GHz at full load
- Symptom: with ranges about x1.3 apart the slowest code at ff ran at 3.08 GHz, above the 3.0 GHz bar.
- Cause: the spread over corners is about 2.9x at full load (cscale alone gives 1.5x), and four ranges of
  x1.3 times about 2.0x within a range cover only 4.4x.
- Fix: ranges x1.35 apart and a smaller base slice, so the union spans about 5.5x at every corner.

### Time step collapse on the bench's EN driver
- Symptom: "Timestep too small" (timestep 5e-24, trouble with node xdrven.m) at tt and ff with a 4 ps
  largest step, with trap and with gear, with and without uic, and at 3 ps with gear; rshunt = 1e10
  only delayed it.
- Cause: not found. The node is the static inner node of the two-inverter driver on EN, which sits at
  VSS for the whole run.
- Fix: 2 ps largest step and gear at every corner, which runs through everywhere; the bench pays about
  twice the CPU time of a 4 ps step.

### KLU slower than the default solver
- Symptom: the range probe took 310 s with `.option klu` against 240 s with the default sparse solver at
  tt.
- Cause: the matrix is small next to the cost of evaluating about 600 BSIM-CMG devices a step.
- Fix: the default solver is kept.

### Table window missed a full period at ff
- Symptom: the bench stopped with "no full period in the window" at ff, R = 0, C = 1, F = 127, with the
  window cut to 1.05 guessed periods.
- Cause: the rising and falling edges of P0, P2, P4 and P6 fall at only four distinct times a period
  (a rise of P4 is a fall of P0), so a window needs 1.25 periods, not the 1.125 that eight distinct
  edge times would need.
- Fix: periods are read from all eight nodes, and the window stays at 1.2 guessed periods.

## Noise budget design failures

### Kick transient too slow with the whole front end
- Symptom: the first kick transient (ring, four buffers, divider, refrx and BBPD, 26 code buffers, 40
  kicks six cycles apart at a 0.5-1 ps step) ran 21 s of CPU a nanosecond, about 20 minutes for its
  64 ns against the 6 minutes that the model bench can give the budget.
- Cause: about 600 BSIM-CMG devices evaluated at every time point, most of them static code buffers or
  blocks that the kick response does not need.
- Fix: the kick transient holds only the ring and its readers (the four buffers and the divider's
  input stage), the static code pins share one buffer a level, 12 phases are kicked with both signs
  three cycles apart, and the divider, refrx and BBPD run in a separate 5.5 ns transient for their
  edges.

### Every bias point paid a full operating point
- Symptom: `.noise` at 32 held bias points took over four minutes, about 7 s each.
- Cause: every operating point started with a singular matrix (floating bank plates and the devices'
  internal nodes) and went through dynamic gmin stepping; `gminsteps=0` made one point take 259 s.
- Fix: rshunt = 1 Tohm on the bias decks, six bias points over half a cycle with the other half taken
  from the ring's symmetry (P(k) and P(k+4) exchanged), and the device-to-node map from one weighted
  run instead of a second run at every point.

### Detector noise referred through a latch at rest
- Symptom: the BBPD came out at 39 ps a decision, 12 uV/sqrt(Hz) referred to DIVR.
- Cause: the input-referred density of `.noise` was taken with the StrongARM at its balanced operating
  point, where the regenerative pair has almost no low-frequency gain from the input to its outputs.
- Fix: the input pair's drains are held at their mean during a decision; their noise current is
  referred to the input by the pair's own transconductance (two operating points 1 mV apart) and
  averaged over the measured decision time.

### Reference source noise integrated past its own time constant
- Symptom: the 50 ohm source gave 0.98 ps a reference edge.
- Cause: the held-node rule integrates a stage's noise current over the edge's window (12 ps here),
  but the input node is held by 50 ohm and about 2 fF, which forget in R C = 0.1 ps.
- Fix: the source node's window is R C, which gives its kT/C-like 0.09 ps.

### Edge transient stopped at a 3 ps step
- Symptom: with the largest step raised from 2 to 3 ps for both transients of the budget, the kick
  transient ran through in 119 s instead of 207 s, but the edge transient (ring, divider, refrx, BBPD)
  stopped with "Timestep too small".
- Cause: not found; the divider bench saw the same at 3 and 4 ps.
- Fix: 3 ps for the kick transient, 2 ps for the edge transient.

### Every M calibrated as M = 16
- Symptom: model cold starts at M = 12..18 all landed near 4.0 GHz (estimate +33.6 % at M = 12).
- Cause: enable rose 3 ns after the logic's reset release, on the same REFCK edge at which the logic
  first registers M, so the sequencer took the register's reset value (16).
- Fix: enable at 40 ns, several cycles after reset release, as bring-up programs M before enable.
  The same hazard stands in the logic for any master that enables at once.

### Phase error spikes of 5-9 ps in lock
- Symptom: single-cycle excursions of DIVR against REFCK in every locked model run.
- Cause: `set xtrtol=7` in the model deck loosened the truncation-error control, so time steps no
  longer fell on the model DCO's edges and the bridges posted their events up to a step late.
- Fix: the model deck keeps the XSPICE default (trtol 1); only the whole top sets xtrtol.

### The settling run stops near lock (open)
- Symptom: the model deck with the transistor refrx and bbpd stops with "Timestep too small" about
  10 ps after a REFCK edge: at 245 ns (trap, 1 ps, trouble with the DIVR bridge), 403 ns and 1.04 us
  (trap, 2 ps), 71-75 ns (gear, 2 ps), 9-17 ns (gear, 4 ps).
- Cause: not found. With an ideal REFCK edge into the same transistor bbpd, gear at 2 ps ran through
  150 ns, so the receiver's snap through 50 ohm takes part; a smooth UP input in the model DCO, two
  inverters of ours behind the DIVR bridge, inverter loads in place of gate-only dummies, 1 fF on
  REFIN, rshunt, gmin and itl4 changed only where it stops.
- Fix: not yet. The loop bench prints runs 2 and 3 and then fails on run 1.

### The DCO into the divider stops at ff
- Symptom: at ff the held codes at 4 GHz with the divider on P1 stop with "Timestep too small" at
  9.1 ns (gear, 2 ps, trouble with node xdrven.m); without the divider the same step runs through.
- Cause: not found.
- Fix: not yet; the model and loop benches give no ff figure.

### A spurious DIVR edge after a reset in mid-run
- Symptom: with the ring running and the divider reset between cases, M = 17, M = 18 and counting at
  5.5 GHz gave a DIVR edge within the first input cycle after release, so DIVR counted 19, 20 and 18.
- Cause: R1's clock was !A0, which stays high while cell 0 is held in reset. A 1 that R1 had sampled
  from DIV kept its clocked pull-down on against the 1-fin reset PMOS, and the fight left QBR1 at a
  middle level that R2 passed on. The first bench reset the divider only once, from all nodes at 0 V.
- Fix: R1's clock is NOR(A0, RST), so it is low in reset and the reset PMOS holds R1 without a fight.

### The ring probe missed a period at the slow crossings
- Symptom: at ss and -40 C the outputs bench stopped with "no full period in the window" at R0, C0, F0,
  and at ss with the passives at 0.8 with "edges disagree on the period" (2.5 %) at the same code.
- Cause: the probe gave the fastest codes a window of 0.5 ns and a settling time of 0.18 ns, guessed
  from the typical ring; at the slow crossings the fastest code of range 0 runs slower than 2 GHz.
- Fix: every probed code gets the window and settling of a 1.2 ns period.

### The detector's deck stopped at ff with the passives high
- Symptom: "Timestep too small" at 42 ns, node ck90, at a 5 ps largest step (ff, rscale = cscale = 1.2).
- Cause: trapezoidal integration of the 50 ohm test-clock nodes, whose time constant is far below the step.
- Fix: 2 ps, the step the detector's deck used before at every corner.

### The coarse sweep stops at ss
- Symptom: at ss the DCO's held codes stop with "Timestep too small" at 27.7 ns (gear, 2 ps, trouble
  with the UPB pin's source), in the model bench's coarse sweep.
- Cause: not found; the same plan runs through at tt.
- Fix: not yet.

### The whole top stopped at its last time point, again
- Symptom: with REFIN running past the end, the whole top's first pass still stopped at exactly 7 ns,
  now at the logic's dac bridge.
- Cause: a run whose end falls on a round time stops at its last step with the bridges in the deck.
- Fix: the first pass ends at 7.0137 ns, which runs through.

### Operating point failed with the buffers at ff
- Symptom: the detail run (the ring with the four output buffers into their spine) stopped at ff with
  "Transient op failed, timestep too small", after the table run had passed.
- Cause: without uic ngspice computes an operating point of the whole deck first, and with the buffers
  added it did not converge at ff.
- Fix: every run starts from uic again, with P0 low and P4 high, at every corner.

### The model's frequency read from bridged edges
- Symptom: the first agreement figure at tt was 440 %: the model's cycle-by-cycle frequency jumped by
  up to 1.5 MHz between cycles while its F and UP sequences matched the deck's cycle for cycle.
- Cause: the model's rate was read from P1's adc_bridge events, which fall up to a time step after
  the crossing; 1 ps over a 3.7 ns window is 1 MHz at 4 GHz.
- Fix: the model's frequency is read from the model DCO's own output (FOUT), averaged over each cycle.

### The DCO's held codes stopped on points of the 2 ps grid
- Symptom: with gear at a 2 ps largest step, the held codes with the divider on P1 stopped with
  "Timestep too small" at ff at exactly 9.096 ns (trouble with xdrven.m), and the coarse sweep at ss at
  27.68 ns (trouble with the UPB pin's source). Both nodes sit at a constant level.
- Cause: not found in the circuit. The ff deck stopped at the same 9.096 ns with abstol 1e-10, and with
  gmin 1e-10 and rshunt 1e10; 1 fF in place of 0.15 fF on the drive inverters' inner node stopped it at
  7.063 ns, and trap at 1.873 ns. The same deck with a 1.7 ps largest step ran to its end, but the
  whole ff bench at 1.7 ps then stopped in the coarse sweep at 13.66 ns (trouble with the UPB pin's
  source). Both coarse-sweep stops fall within 0.05 ps of a segment boundary, where every code pin's
  source has a breakpoint; the held-code run at ff does not.
- Fix: not yet. The benches keep the 1.7 ps step, which moves the stops without removing them.

### The settling run still stops near 250 ns
- Symptom: the settling run's deck (model DCO and divider, transistor refrx and bbpd) stopped with
  "Timestep too small" at 253 ns, trouble with the DIVR bridge's branch, under gear at 1 ps.
- Cause: not the stiffness of the bridge's and the logic inputs' unloaded nodes: 1 fF of wire on each of
  them (lck, lck2, lup0, lup2, the bank gates' outputs and the buffers' inner node) moved the stop from
  245 ns (trap) to 253 ns (gear) only. With the logic's output delay in d_cosim at 50 ps in place of
  10 ps it stopped at 257.279 ns, exactly that delay and the bridge's 1 ps after a REFCK edge, where the
  logic's outputs change, with trouble at the VDD source. The stop follows the logic's output event.
- Fix: not yet. The loop bench still prints runs 2 and 3 and fails on run 1.

### The tracking loop's limit cycle at ss in range 3
- Symptom: on the revision-3 DCO tables the logic bench failed 7 of 55 cases on peak-to-peak phase
  error, 13.7-19.2 ps at ss with M = 16 and 18 (R = 3, C = 5 and 9) and 11.0 ps in
  carry_123_drift_both_ways, while tt and ff gave 1.7-6.1 ps.
- Cause: the tracking Ki was a fixed 1/8 LSB. At ss in range 3 the fine gain is 1.17 MHz/LSB and the
  DCO's proportional step 0.35 MHz, so the integral's step came to 0.42 of the proportional step
  (0.17-0.30 elsewhere) and the bang-bang loop's limit cycle grew. After a carry with the unmeasured
  step the 2 LSB landing error was removed by the integral alone.
- Fix: the tracking Ki is scaled by the fine gain measured for ACQUIRE (ki_first / 144, in 1/64 LSB),
  and F takes one LSB of proportional action for 32 cycles after a carry. All 55 cases pass, worst
  7.8 ps (build/try/logic2-8). Doubling Ki after a carry instead made the carry cases worse (up to
  21.9 ps).

### The ff stops at code-pin breakpoints
- Symptom: the DCO's held codes at ff stopped with "Timestep too small" at 13.66 ns in the coarse sweep
  (trouble with the UPB pin's source), on a breakpoint where C0..C2 switch, and stopped there with any
  itl4, gmin, maxord or method tried.
- Cause: ngspice's branch-current test on the ideal sources that drive the code inverters' gates, at the
  very small steps just after a breakpoint, against the default abstol of 1 pA.
- Fix: every deck of the model and loop benches runs with abstol = 1 nA and chgtol = 1e-15 at every
  corner. The coarse sweep at ff then ran through (build/try/pll3-1), and the tt table came out equal
  to four or five digits with the run before.

### The settling run ran out without a lock flag
- Symptom: with abstol at 1 nA the settling run at tt went to its end (749 ns) but the lock flag never
  rose. The phase error swung by about 55 ps peak to peak with a period of about 90 reference cycles,
  and UP changed where DIVR - REFCK, as read from the events, was -31 ps.
- Cause: the run was placed 15 ps late with DIVR's bridge ramp as the only offset between the events
  and the latch. DIVR reaches the latch through the bridge and two inverters, and the logic's REFCK
  event comes two inverters after CK, so the DCO started about 35 ps late at the latch. The integral
  path then overshoots for tens of cycles on each side.
- Fix: the settling run is placed and read at the latch's own pins (CK and D through adc bridges).

### The whole top stopped at its first reference edge at ff
- Symptom: the whole top's first pass at ff stopped with "Timestep too small" at 0.218 ns ("cause
  unrecorded"), just after the first REFIN edge, at a 2 ps largest step, with abstol at 1 nA as well.
  Under trap it stopped at 1.873 ns instead.
- Cause: not found. The edge falls while the top is still leaving its uic state.
- Fix: the whole top runs at the DCO's 1.7 ps step at every corner, which ran the ff first pass to its
  end. A 4 ps step stopped the tt first pass at 2.56 ns, and a 2 ps step stopped the settling run at
  79 ns, so neither run is made coarser.

### The divider bench stopped at ff in the divider's own flops
- Symptom: at ff the divider bench's ring-and-divider transient stopped with "Timestep too small" at
  4.75 ns, trouble with node en, at a 2 ps step, and again with abstol 1e-9 and chgtol 1e-15.
- Cause: the divider itself at -40 C, not the ring or its code pins. The divider alone, clocked by a
  3 GHz pulse, stopped at 1.698 ns at ff with trouble reported at its M0 pin, alike with abstol 1e-9,
  rshunt 1e9, gmin 1e-15, itl4 200, reltol 1e-4, maxord 2 and a 1 ohm control driver, and with trap at
  2.219 ns. At 27 C the same deck ran through, and at -40 C it ran through at a largest step of 1.5 ps
  and of 1 ps. Steps of 2, 2.5, 3, 5 and 10 ps stopped.
- Fix: the divider's deck runs at 1.5 ps at every corner. The ring no longer runs in that deck, which
  pays for the smaller step: a short ring run at each case's code gives one settled period of P1, and
  its harmonics are replayed into the divider.

### A PWL replay cut the step at every sample
- Symptom: the first replay of P1, a PWL of about 25 points a ring period over 63 ns, was still
  running after 5.5 minutes at ff, longer than the divider alone on a pulse (3 minutes).
- Cause: ngspice sets a breakpoint at every PWL point and cuts the step after each one.
- Fix: each replayed period is a B source summing its harmonics (about 14 for P1 within 1 mV), which
  sets no breakpoints. The spine phases of the outputs bench, whose edges are sharper, are kept within
  5 mV, since their mean, which the detector reads, is exact.

### The held codes at ff stopped after a REFIN edge
- Symptom: with UP and UPB from the refrx and bbpd, the held codes at the code nearest 4 GHz stopped at
  ff with "Timestep too small" just after a REFIN edge (6.269 ns, trouble with the EN driver's inner
  node). With vntol = 0.1 mV and abstol = 10 nA it stopped after the first pulse instead (0.919 ns).
- Cause: not found. Every stop fell within 5 ps after the end of a 30 ps REFIN ramp.
- Fix: the pulses that clock the bbpd in that deck have 60 ps edges, and the ff deck ran to its end.

### Short coarse steps at the carries were the reading
- Symptom: the dco bench read the coarse step as 117.4 LSB at C = 15 to 16 in range 3 at tt (118.7 in
  range 0) and 119.6 to 120.0 at C = 7 to 8 and 23 to 24, against 120.5 to 122.2 everywhere else.
- Cause: the bench read every code from 1.1 to 2.4 periods after the code changed, while the plates of
  the units that turn off at a carry float and recharge over several periods. Holding C = 15 and 16 at
  both fine ends for twelve periods each (range 3, tt, gear at 2 ps) gave a step of 117.7 LSB read at
  1.5 to 2.5 periods after the change, 120.0 at 4 to 6 periods, and 121.0 at C = 7 to 8 (119.8 early).
  Units that turn on settle within 0.75 of a period.
- Fix: the table runs each range in Gray order of C, with F alternating so that C and F never move
  together, and waits 0.75 of a period plus 0.5 for every unit (or the fine bank) that turns off. A
  binary count opens 15 units at once, the Gray order 8 at most.

### Steps above 2 ps stop the DCO decks whatever the tolerances
- Symptom: held codes on the DCO stopped with "Timestep too small" at 4, 5 and 6 ps at tt, and at 3 ps
  at ff with trap and with gear, always naming the EN driver's inner node, which sits at a constant
  level.
- Cause: the named node is only the first free node of the deck, and the trouble moves to the R0
  driver when EN is tied to its source. The stops are the same with abstol 1e-9 (chgtol 1e-15),
  abstol 1 uA, vntol 0.1 mV, gmin 1e-15, rshunt 1e9, trtol 3, itl4 50 and 100, KLU, maxord 2,
  noopiter, pivtol and pivrel, and an EN low start without uic. reltol 1e-4 ran, at 2.4 ps a step on
  average. cshunt 1e-17 ran 4 ps at tt, no faster than 3 ps there, and stopped 3 ps at ff. At 2 ps
  every corner runs.
- Fix: none found. The DCO decks keep a 2 ps step, with trap, which reads within 0.13 % of trap at
  1 ps where gear at 2 ps reads 0.56 % low, and with abstol 1e-9 beside it.

### The settling run at ff stopped after a REFIN edge
- Symptom: the settling run at ff stopped with "Timestep too small" at 11.25 ns ("cause unrecorded"),
  9 ps after the end of the first aligned REFIN edge, and the bench then reported only that too few
  edges were left to measure.
- Cause: the same as the held codes' stop at ff: a 30 ps REFIN ramp into the refrx through 50 ohm.
- Fix: every deck drives REFIN with 60 ps edges, and a run that stops before two cycles reports the
  simulator's own error.

### Decks with the refrx still stop at ff with 60 ps REFIN edges
- Symptom: with 60 ps edges the held codes at ff ran through, but the settling run stopped at 275.25 ns
  (trap, 1 ps, "cause unrecorded"), 5 ps before the end of a REFIN ramp, and the whole top's ten
  cycles stopped at 9.914 ns inside the first aligned REFIN ramp (gear, 1.7 ps, "cause unrecorded"),
  where the first loop on this top stopped too (build/try/pll3-9).
- Cause: not found. Every stop at ff falls on a REFIN ramp into the refrx through 50 ohm, in decks
  with the refrx alone on a model DCO and with the whole top, under trap and gear. The frontend bench
  (refrx and bbpd alone, gear, 1 ps) runs through at ff.
- Fix: not yet. The loop bench gives no figure at ff.

### Trials on the ff stops on REFIN ramps
- Symptom: as above, the settling run at ff stops at 275.25 ns and the whole top's ten cycles at 9.91 ns.
- Cause: still not found. Copies of the two decks of build/try/pll3-9, run by hand to 320 ns and 12 ns:
  the settling run stops at the same 275.25 ns with gear, with a 0.8 ps step, and at its first point
  with cshunt 1e-18 or reltol 5e-4, and runs through to 320 ns (the length tried) with rshunt 1e12 or
  with abstol 1e-8 and vntol 1e-5, both giving the same DCO frequency to eight digits. The whole top
  stops at 9.91 ns with rshunt 1e12, at 1.5 ps with and without it, and at 5.91 ns with abstol 1e-8
  and vntol 1e-5.
  Run at its whole length with rshunt 1e12, the settling run then stopped at 383.25 ns, again on a
  REFIN ramp ("cause unrecorded").
  The loop decks put no wire on REFIN, where the frontend bench has 1 fF. With that 1 fF added the
  whole top still stopped at 9.91373 ns. That instant is 55 ps into a 60 ps falling REFIN ramp, about
  20 ps after REFIN passes the refrx's falling trip point, so it falls on REFCK's rising edge, the
  bbpd's sampling instant, with DIVR within about 10 ps of it. The frontend bench decides DIVR offsets
  of 1 ps at ff without a stop, so the bbpd deciding a small offset is not the cause by itself.
- Fix: none. rshunt only moves the settling run's stop, and the whole top stops with it too, so the
  sources keep their options and the loop bench gives no figure at ff.

### The phase detector kept its last decision
- Symptom: the decision turned 1.0 ps later after a run of DN decisions than after a run of UP
  decisions, at every corner (ss +1.625 and +0.625 ps, tt +0.375 and -0.625, ff +0.125 and -0.875).
  A bang-bang detector with that hysteresis has a 1 ps dead zone, which lengthens the loop's limit
  cycle. The frontend bench's single scan, approached from early DIVR edges, saw only one end of it.
  These figures come from the bench's decks run by hand with a second scan approached from late edges.
- Cause: the NAND SR latch's gate load on sa and sb depended on the state it held, which gave 0.75 ps
  of it (buffering sa and sb removed that much).
  xa and xb, left at VDD - Vt through NLA and NLB, kept part of the last decision, which gave the
  other 0.25 ps at ss.
- Fix: an inverter on each of sa and sb drives a NOR SR latch, and PMOS devices precharge xa and xb to
  VDD. The bench now scans from both sides and probes after alternating decisions, with rows on each
  turning point.

### Full precharge of xa and xb put the decision 1.9 ps late at ss
- Symptom: with the memory removed, the decision turned at +1.875 ps at ss against +0.625 at tt and
  +0.375 at ff (8-fin tail), as the earlier trial of this precharge had found.
- Cause: with an 8-fin tail the discharge of xa and xb before the outputs move slows at ss (125 C,
  0.665 V) more than the input inverters do.
- Fix: a 20-fin tail. By hand on the bench's decks, the turning points at ss and ff were +1.875 and
  +0.375 ps with 8 fins, +0.625 and -0.125 with 14, and +0.125 and -0.125 with 20. Input pairs of 10
  fins moved neither corner, 6-fin input pull-ups gave +1.125 and -0.125, and 3-fin gate loads on di
  and dbi moved ff further than ss (+0.375 and -1.625).

### The trip-point ramp stopped at ff with the 20-fin tail
- Symptom: the frontend bench's trip-point deck (40 ns ramps through 50 ohm, trap at a 2 ps step)
  stopped at ff with "Timestep too small" at 66.26 ns, "trouble with node in", as the falling ramp
  crossed the Schmitt stage's lower trip point (build/try/front3-ff). The same deck with the 8-fin
  tail had run through at every corner.
- Cause: not proven. The stop falls on the Schmitt stage's snap, which couples into REFIN through the
  stack's gate-drain capacitance, and REFIN's node has a time constant of about 0.05 ps (50 ohm and
  about 1 fF). The heavier REFCK load changes the snap's timing.
- Fix: the trip-point deck runs at a 1 ps step, as the detector's deck already did; at ff it then ran
  through (by hand on the same deck, 45 s).

### The proportional step was read while a fine bit's plates settled
- Symptom: model_agreement was 53.3 % at tt and 57.9 % at ss. After UP rose, the whole top's
  frequency moved 0.29 MHz (tt) where the model's moved 0.48 MHz, the step of the held-code deck.
- Cause: partly the reading. The held-code deck raised UP in the same segment in which F went from 96
  to 64, so the plates of fine bit 5 opened with it and were still recharging in the 1.5 to 4.5
  periods read, and D's and REFIN's edges kick the ring for a period or two inside so short a window.
  The first hypothesis, that the proportional cell's own plates recharge after its switches open,
  does not hold. With F held at 55 (tt, R 2, C 17), UP toggled through the bbpd and held for 28 ns
  each way, the step was 0.423 MHz and flat within 0.01 MHz over the 28 ns, alike with the bbpd clocked
  only at the changes and every 4 ns as in the loop (build/try/pll4-x). A fine bit that turns off does
  settle slowly: F from 96 to 32 starts 0.39 % of bit 6's load fast and settles with 0.83 ns at tt
  (1.59 % and 0.30 ns at ss). The rest is not found. On the whole top at the same code, UP and UPB
  swing rail to rail without glitches, the frequency with UP low equals the held-code deck's within
  0.02 MHz, but with UP high it is 0.1 MHz lower, so the step there is 0.36 MHz. The logic's outputs
  through a standard cell's resistance moved no figure of run 2 at tt.
- Fix: the fit toggles UP at a held F and reads each level over 16 periods, and the model DCO carries
  the settling of opened fine plates (kfo, tfo), fitted at the corner. model_agreement stays unmet.

### Logic outputs onto the whole top from ideal bridges at ff
- Symptom: the whole top at ff stopped at 9.91373 ns, on REFCK's sampling edge, 1 + 10 ps before which
  the logic's outputs change through 20 ps bridge ramps straight onto the code pins.
- Cause: the ideal bridge sources on the pins. A copy of the ff deck of build/try/pll3-9 with each
  bridge output through 1470 ohm (a BUFx2 output stage at ff) and 1 fF ran through to 13 ns.
- Fix: every logic output of the whole top comes through the switching resistance of a BUFx2 output
  stage measured at the corner (2127 ohm at tt, 3077 at ss) and 1 fF of wire. The settling run has
  no transistor on those pins: the same resistance and 1 fF on the model DCO's code pins moved its ff
  stop from 275.25 to 79.25 ns (REFIN's rising ramp, with DIVR falling at the latch's pin), and on the
  DIVR bridges made the ff operating point fail, so neither was kept.

### The settling run at ss never raised the lock flag
- Symptom: at ss the phase at the latch sat at one value for five or six cycles at a time, 0 to 2 ps,
  in a limit cycle of about 16 cycles whose sign runs passed the lock detector's 8.
- Cause: the detector's memory (Azorq design failures, The phase detector kept its last decision)
  together with the model divider's timing. By hand on the frontend bench's deck, an offset preceded
  by a decision of each sign gave the last decision back over 8.25 to 9.0 ps at ss (about 1.25 ps of
  band) and 2.75 to 3.5 ps at tt (about 1.0 ps). In the settling run DIVR's edge reaches the latch a
  whole number of 1 ps steps after CK, since the model divider's input bridge acts on the time point
  after P1's crossing, so a phase inside the band keeps one decision for as long as the integral
  takes to move it by a step. The behavioural detector has no band and locks.
- Fix: the detector's memory is removed in its own revision, on which the final runs were made. The
  lock detector's rule is unchanged.

### The dco probe's change of range read before the ring settled
- Symptom: the dco bench stopped at tt with "edges disagree on the period at R=3 C=0 F=0" when its probe
  stepped from range 0 to range 3 with half a guessed period of wait (build/try/dco3-1).
- Cause: a change of range settles far slower than a change of bank. Holding C = 20 for ten periods in
  each range at tt (build/try/dco3-x/settle/r2tt), the period was within 20 ppm 1.5 periods after
  range 3 to 2, 1.0 period after 2 to 1 and 0.75 after 1 to 0, and within 150 ppm only 2 periods of range
  3 after range 0 to 3, that is 0.4 to 0.6 ns in every case.
- Fix: the probe goes from range 3 down to range 0, every change of range keeps its fixed 1.5 ns wait,
  and the table holds every code of a range before the next range. A wait of 3 periods of the range
  entered read the first code of range 3 204 ppm slow at ff (build/try/dco3-5). Holding each code in all
  four ranges in turn would have paid about 1.8 ns of such waits a code.

### One deck per range read ranges 1 to 3 up to 190 ppm slow
- Symptom: with a fresh deck for each range, started from uic, ranges 1 to 3 read C = 0 to 15 20 to 190 ppm
  below the previous bench, most at C = 0, while range 0 and C = 16 to 31 agreed within 25 ppm; the
  least coarse step fell to 118.4 LSB, at C = 23 to 24 in range 3 (build/try/dco3-2, tt).
- Cause: the open plates start at 0 V from uic, away from the level where the running ring holds them,
  and take about half a sweep (tens of nanoseconds) to get there; they are reset only when their bit
  turns on, and bit 4 first turns on halfway through the Gray order. The previous bench ran every range
  in one deck, so only range 0 started that way. Starting the plates of P4, the node that starts at VDD,
  at their share of its swing read lower still (272 ppm at C = 0 of range 1, build/try/dco3-x/smoke).
  The step at C = 23 to 24 was the first reading after 16 units turn on (C = 8 to 24), taken 0.77 of a
  period later where the previous bench, with its longer guesses, waited about 0.85; 8 units read
  141 ppm fast after 0.5 of a period and 9 ppm after 0.75 in range 3.
- Fix: every range in one deck, every other range swept backwards so that each range starts on the code
  where the one before ended and the banks never move with the range, and 0.03 of a period more wait
  for every unit that turns on. Range 0 still starts from uic as before.

### The ff stops reproduced on the detector alone
- Symptom: the loop decks at ff stop with "Timestep too small" on REFCK's rising edge. Copies of the
  whole top's ten-cycle deck from the whole CI run of commit 97d5b3c, run by hand to 10.4 ns, stopped at
  9.914 ns as before, at 5.909 ns with the receiver's feedback devices removed, and at 5.913 ns with the
  logic's clock held low. With the bbpd of commit 01751c4 the same deck ran past 9.9 ns and stopped at
  17.92 ns, 8.7 ps after REFCK crossed half supply, and ran through 19 ns with the logic's clock held low.
- Cause: the detector at its sampling edge under a 1.7 ps largest step, not the receiver's Schmitt
  stage or the logic's bridges. The frontend bench's detector deck at ff, run with the loop's options
  (gear, 1.7 ps, abstol 1e-9, chgtol 1e-15), stopped at 97.04 ns with the old bbpd and at 5.035 ns with
  the new one. It ran through all 76 cycles with the bbpd replaced by 2 fF on REFCK, and it stopped at
  89.03 ns ("trouble with node ck") with the receiver replaced by a 12 ps edge through 300 ohm, with
  gear at default tolerances too. In that last run the tail node fell 0.37 V in one 1.7 ps step while
  REFCK's edge had lifted sa, sb, xa and xb about 15 mV above VDD through the precharge devices. At a
  1 ps largest step the same deck ran through all 76 edges with gear and with trap. The settling run
  stopped at 275 ns at 1 ps, so 1 ps is not known to be enough in every deck.
- Fix: none yet. The detector deck at ff with the loop's options is a 1 to 3 minute reproduction.

### The ff decks stop earlier on the revised bbpd
- Symptom: on the bbpd with its memory removed (20-fin tail), the held codes with the refrx and bbpd
  stopped at ff at 0.925 ns, at the end of the first REFIN ramp, at a 1.7 ps step. At a 1 ps step
  they ran through, but the settling run then stopped at 67.25 ns and the whole top's ten cycles at
  5.9139 ns, on the first aligned REFIN ramp, with the logic's outputs through a driver's resistance
  (build/try/pll4-7). After the settling run's stop, each later chunk of the run tried to resume and
  logged a failed operating point, so the log holds one error for every chunk left.
- Cause: not found. Every stop still falls on a REFIN ramp into the refrx at ff.
- Fix: the held codes with the bbpd run at 1 ps at every corner. The loop bench gives no figure at ff.

### The model bench's fit stopped at ff on DIVR's last edge
- Symptom: in the whole CI run of commit 8e422da the model bench at ff ended with an IndexError in the
  DCO fit, after the coarse table, so estimate_error, lock_time and loop_coarse_crossing had no figure
  at ff and the verdict was SIGNOFF FAIL.
- Cause: the fit timed the 10-90 % rise of DIVR's last edge, whose 90 % crossing fell after the end of
  the record at ff, and the edge timer indexed an empty list.
- Fix: the edge before the last is timed, and the timer raises a clear error when a record ends inside
  the edge or has no rising edge, with tests of both. The model bench at ff then met its rows
  (`signoff sim signoff/azorq.toml model --corner ff --out build/try/model-ff-1`: est_err_pct 0.492,
  lock_us 1.469, carry_pe_pp_ps 5.42).

### The receiver's hysteresis passed 100 mV at ss, -40 C on 20 nm feedback devices
- Symptom: with NPF and NNF at 20 nm (the one gate length the kit draws) in place of 21 nm, the trip
  deck gave 103.3 mV of hysteresis at ss, -40 C against the 100 mV bar (58.7 mV at ss).
- Cause: the hysteresis follows the outer devices' strength against the feedback devices, and it
  spreads with the threshold over temperature (about 1.76 times from ss to ss, -40 C). The 21 nm
  feedback had only weakened them slightly.
- Fix: the pull-down pair drawn 20:4 fins (5:1) and the pull-up pair 4:1, all at 20 nm. Trip deck
  by hand at a 4 ps step: 97.2 mV at ss, -40 C, 56.9 mV at ss, 52.3 mV at ff, 125 C, 0.665 V. A 5:1
  pair of 10 and 2 fins spread more (96.2 and 54.7 mV, 50.2 mV at the hot crossing).

### Stacked trim switches left the buffer's trim short at ff
- Symptom: with each trim leg's 100 nm switch replaced by a stack of five 20 nm switches, T = 0 added
  3.87 % of duty over T = 16 at ff (outputs bench, build/try/outputs-9), under the 5 % row; four
  switches gave 4.08 % and two 4.79 %.
- Cause: a stack of short devices is weaker than the 100 nm device it replaced at ff, so the legs at
  T = 16 pull down less against the fixed device.
- Fix: each leg is its input device over one switch of its width. Those legs are stronger at ss,
  which put the untrimmed duty at 44.9 % there, so the rising stage N4P went from 14 to 20 fins.

### The duty detector's latch held its last decision
- Symptom: with every detector's latch started at the wrong decision, some detectors kept it on inputs
  of a few mV that read the other way (outputs bench at tt, build/try/outputs-7: CK180 at 50.47 %,
  about +2.7 mV at the comparator, stayed at OUT = 0).
- Cause: sa and sb drove the NAND latch directly. The side whose NAND stack was on carried more gate
  load, so the StrongARM leaned towards the decision already held.
- Fix: sa and sb each drive an inverter into a NOR latch, so they see the same load whatever the
  latch holds.

### The duty detector read the trimmed spine high
- Symptom: at 49.5 % crossing duty the detector's low-pass input read 1.07 to 1.28 % of duty high at
  tt (outputs bench, build/try/outputs-7), so a phase at 49.5 % was called above 50 %.
- Cause: the detector reads the mean voltage, and the buffers' fall has a longer tail than their
  rise. Two inverters after the mux to square the phase up moved the error, not removed it: 2/2 fins
  read +1.1 % at tt, 7/5 then 2/2 fins read -1.0 % at ss and +0.5 % at ff (build/try/outputs-8, -9),
  since each inverter's delay follows the slope of its input.
- Fix: no inverters. The reference divider sits at 0.5025 VDD, where the spine's mean reads near
  50 % crossing duty at tt, ss and ff, with the buffers of 20 fins on N4P and two-device trim legs.

### The detector's first decisions followed the start of the run
- Symptom: with every detector deciding once, 4 ns after the start, two inputs of sixteen decided
  against their own settled input in both chop states (outputs bench at ss and tt, build/try/outputs-15
  to -17), a different pair at each corner.
- Cause: the mux node rose from 0 V at the start, and the first low-pass section, started at its mean,
  then carried its 4 GHz ripple offset by up to about 7 mV, as the phase stood at time 0. Both decay with
  the slow pole (8-11 ns), while the decision's own input at 4 ns is a fifth to a third of its settled
  value.
- Fix: the detector deck starts from an operating point with the ladders held, and the first section
  starts at the reference level plus its periodic ripple at time 0, computed from the replayed phase.

### The carry at the operating code lost lock at ff
- Symptom: the model bench at ff on the DCO of commit ae2f399 gave carry_pe_pp_ps = 6043 ps: the loop
  left lock at the carry from C = 24 to 23 and went back to counting (build/try/model-5).
- Cause: the card set the code measured on its own at 4 GHz (R 1, C 24, read with the divider on P1)
  apart from the coarse sweep, 1.7 LSB faster than the sweep's curve there, so the coarse steps on
  either side read 116.7 and 120.2 LSB against 118.4. The carry case starts at that code, so its
  landing was 4.3 LSB off the stored 121 instead of 2.6.
- Fix: the whole range is scaled to the code measured on its own. The same fit then gave 4.99 ps at ff
  (build/try/carry-ff2) and 9.93 ps at tt, where the carry is not at that code.

### The carry next to the operating code read an interpolated step at ff
- Symptom: on the final DCO the model bench at ff gave carry_pe_pp_ps = 11.26 ps against 10
  (build/try/final-model-ff).
- Cause: the carry went from C = 6 to 5 in range 0, between the sweep's knots at C = 0 and 8, where
  the interpolated step was 118.3 LSB, so the carry landed 2.7 LSB off the stored 121.
- Fix: the deck of the operating code also reads C + 1 down to C - 2 at F = 0 and UP = 1, as knots of
  that range's table. The model bench then gave 9.79 ps at ff, 6.49 at tt and 6.56 at ss
  (build/try/carry-ff, -tt, -ss).

### The loop fit with the carry's codes slipped a cycle at ss
- Symptom: in the whole CI run of commit ce3100e, where the loop bench's fit also read the codes next
  to the operating code, the settling run at ss raised the lock flag at 0.800 us and then counted one
  cycle slip in its 14.2 judged limit-cycle periods, so loop.locked was 0 at ss
  (build/signoff/azorq/spec/loop/ss of that run).
- Cause: the extra knots move the fitted table by a few tenths of an LSB near the operating code, and
  with it the preset and the settling run's path. The tracking loop is barely damped (a 15 ps start
  rings for about 200 cycles), so whether a slip follows the flag depends on such details.
- Fix: the codes next to the operating code are read only for the model bench's carry case; the loop
  bench's fit is as before. The damping itself is the design review's DR-36, still open.

### The master-slave output stage still let DIVRB lead
- Symptom: the divider's first master-slave output stage, its slave gates on ckb (nmos) and ck (pmos),
  put DIVRB's fall 1.6 ps (tt) and 2.5 ps (ss) ahead of DIVR's rise at the detector's pins (a deck of the
  output stage alone into the bbpd and 1 fF of wire, build/try/front-x).
- Cause: the nmos of each slave gate opened an inverter delay before its pmos, so the falling slave node
  led the rising one by 0.4 ps at tt and 0.9 ps at ss, and the 2-fin drivers into the detector's input
  inverters added about as much again.
- Fix: the slave gates' nmos take ckc, an inverter after ck, with 2-fin nmos against 3-fin pmos, and
  the drivers are 4/4 fins. The pins then cross within 0.25 ps at tt, ss and ff.

### The detector turned 1.4 ps late on the divider's own edges
- Symptom: with DIVR and DIVRB from the divider's output stage in the frontend bench, the decision
  turned at +1.375 ps at tt and beyond the scan's +1.3 ps at ss (one wrong decision at +1 ps,
  build/try/front-5), where the same detector had turned at -0.375 and +0.125 ps on 25 ps ramps
  through 50 ohm.
- Cause: the divider's edges are 6.6 ps (tt) to 11 ps (ss) from 20 to 80 %, sharper than the ramps the
  input inverters were sized on, and the inverters' trip point sets where a given edge rate turns the
  decision. A 3-fin or 2-fin pull-up moved the turn later (+1.6 and +2.1 ps at tt), 2-fin divider drivers
  (slower edges) to +0.6 ps at tt with 0.55 ps of skew (rising scans of the bench's decks, build/try/front-y).
- Fix: the input inverters' pull-down is a 1-fin device over a 2-fin device: +0.125 (tt), +0.125 (ss) and
  +0.375 ps (ff) in the same scans. Two 1-fin devices in series overshot to -1.125 ps at ss.

### The noise budget knew no resistor inside a subcircuit
- Symptom: the model bench at tt on the final DCO (commit 0619502, build/try/model-6) stopped in the
  noise budget with "no model found for device r.xdco.xb0.xc1.rb".
- Cause: the plate bias resistors are the first resistors inside a block, and the budget named every
  device in a subcircuit as ngspice names a transistor there (n.path), where a resistor is r.path.
- Fix: each device is named by its own letter, and the hierarchy in the noise tests holds a resistor.

### The settling run at ff fails its operating point
- Symptom: on the netlists of commits a3745ac and 0619502 the settling run's first pass at ff stops
  before its first time point ("Transient op failed, timestep too small", source stepping failed),
  where on commit 8e422da it ran to 67.25 ns (build/try/loop-4, build/try/final-loop-ff).
- Cause: not found. By hand on a copy of that deck (build/try/opx) the operating point fails alike
  without REFIN's 1 fF and with the model deck's static logic inputs as sources and bridges, as before
  the XSPICE constants, so neither change of the deck is the cause. The deck runs with gminsteps = 0.
- Fix: none yet; lock_corners and phase_error stay unmet at ff. The whole top's ten cycles at ff now
  run to their end without xtrtol.
