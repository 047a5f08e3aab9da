# Logic: design failures

## Tracking entered with hundreds of picoseconds of phase error (limit cycle, no lock)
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

## ERR_CAL missed for a DCO 4 % short of 4.5 GHz
- Symptom: the bench's line topping out at 4.3 GHz with M = 18 did not give ERR_CAL; the loop tracked at
  C = 0 until the TRACK limit and calibrated again (the second pass happened to flag it).
- Cause: the test was on the secant's extrapolation (beyond the rail by more than 1.25 codes); the secant
  to the far anchor underestimated the gap (1.17 codes for a true 1.36) and near the rail the BBPD signs
  alternate with cycle slips, so the rail detector in TRACK never fired.
- Fix: when the estimate is held at a rail the count taken there decides: ERR_CAL when 2 K3 misses Kt by
  more than the count uncertainty (2 counts at W = 64 units).

## The preset bench cases started half a period off
- Symptom: preset starts never locked in TRACK although the frequency was exact.
- Cause: the bench's one-time DCO phase step (to start 15 ps off, as the transistor loop does) was
  cleared by the DCO process before it was used, and its reference-phase arithmetic raced the monitor.
- Fix: the DCO process takes the step when it starts a half period; the phase is computed in the task.

## vlnggen writes ".so" for SystemVerilog sources
- Symptom: `ngspice vlnggen ... *.sv` produced a hidden file `.so` and a folder `_obj_dir`.
- Cause: vlnggen names its output after the first argument ending in `.v`.
- Fix: mk/logic.mk builds in build/logic/vl and renames `.so` to build/logic/azorq_cosim.so.
