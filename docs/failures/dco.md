# DCO design failures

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
