# Divider design failures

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
