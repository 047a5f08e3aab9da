# Model: design failures

Each entry: symptom, cause, fix.

## d_cosim lost every event of a shared input net
- Symptom: the logic in d_cosim never counted: a counter clocked by din[0] stayed at 0, and din[0]
  looped straight to an output never moved, while the same clock on another input bit worked.
- Cause: the digital net of din[0] also fed an XSPICE buffer. A net shared between a d_cosim input
  and another XSPICE input does not reach the co-simulated logic (ngspice 45).
- Fix: every d_cosim input has a net of its own, fed by its own bridge or by a 1 ps buffer
  (model/azq_model.sp).

## d_cosim port order
- Symptom: with the nodes listed din[0] first, bits arrived in the wrong places.
- Cause: d_cosim (vlnggen) maps a vector's listed nodes from the most significant bit down.
- Fix: the instance lists din[26] .. din[0] and dout[24] .. dout[0]; a step test (each input position
  stepping at its own time, looped to the outputs) fixed the order.

## Bridge events one time step late
- Symptom: the model DCO's clock, bridged to the divider, had 2.5 ps rms of edge jitter at a constant
  code, against 0.1 ps on its analog waveform.
- Cause: adc_bridge posts its event at the first time point after the crossing; the DCO's phase is a
  linear ramp, so the truncation-error control let the step grow to its maximum (10 ps) on the edges.
  The first output pole (1 kohm, 3 fF) held 2 fC, under chgtol, so it did not limit the step either.
- Fix: the output pole is 3 ohm and 1 pF (3 ps, 0.7 pC), so the truncation-error control puts time
  points on every edge; with tanh sharpness 10 the bridged edge jitter is 6 fs rms.

## XSPICE delays below 1 ps refused
- Symptom: ngspice rejected a 0.33 ps buffer delay ("below limit 1e-12").
- Cause: XSPICE digital delays have a floor of 1 ps.
- Fix: every delay in the model is 1 ps or more.

## Slow ring-down after acquisition (first logic build)
- Symptom: the first cold start (M = 16, development table) never locked in 4 us: after acquisition
  the phase error swung +-450 ps with a 1.6 us period.
- Cause: the estimate left -0.44 % (17.6 MHz, 27 fine LSB); a single acquisition gear (Kp 8, Ki 1/2
  LSB, 64 cycles) could not absorb it, and tracking gains (Ki 1/8 LSB, Df_P 0.5 MHz) form an almost
  undamped bang-bang oscillation at that amplitude (the proportional step takes only about 1 ps/cycle
  off the slew velocity at each sign change).
- Fix (in the logic): acquisition shifts gears from a kick larger than the estimate's largest error
  down to tracking; the same cold start then locks in 1.9 us.

## DCO measurement refused its first hold
- Symptom: the bench stopped at once: "edges disagree on the period at R=0 C=0 F=0" (299/298/292 ps
  on three nodes).
- Cause: the transistor DCO starts at t = 0 and its first hold began 0.4 ns later; the ring was still
  starting. Extra leading holds did not help, since every hold is read and checked.
- Fix: the bench lays its holds from 2 ns on (T_START), the ring running at the first code before.

## Transistor DCO transient stopped at ff
- Symptom: at ff, "Timestep too small" at 5.48 ns in range 3's table (fastest ring), mid-hold.
- Cause: the DCO transients' largest step (4 ps) is too coarse for the ring's edges at ff with
  trapezoidal integration; 1 ps or a 2 ps maximum step runs through.
- Fix: the model bench sets the DCO functions' largest step to 2 ps.

## One bench failure hid every other figure
- Symptom: one cold start (M = 13, tt, an earlier DCO netlist) did not lock, and the bench stopped at
  it with no figure at all, though 12 other runs had finished.
- Cause: the first failed lock measurement raised at once.
- Fix: every run is measured; the estimate errors are printed; lock_us is printed only when every
  run locked, else the bench names the runs without lock and exits non-zero.
