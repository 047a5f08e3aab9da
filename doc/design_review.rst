Azorq: second review of the plan
================================

Five cases found by reading plan revision 2 against the specification, with nothing simulated at the
time. Each held for the plan as written; below, in short, why, and what this project does about it.
The project's review table (Azorq review table, second review) names the test or run of each.

1. Coarse/fine hand-over without a landing code
-----------------------------------------------
One coarse step is about 121 fine codes, but the plan moved C only when F left [8, 119], a window of 112
codes, so a crossing could land outside the window and move C back: C toggles at every band edge under
supply or temperature drift. The logic now moves C only when the integral code leaves [2, 125] and lands
121 codes away, frequency-continuous; the logic bench drifts across a band edge both ways.

2. Slip monitor sampling DIV in its synchroniser's aperture
----------------------------------------------------------
In lock DIV's edge sits next to REFCK's rising edge, so a window opened and closed on that edge can count
31 or 33 with no slip and drop lock falsely. The in-lock window is now opened and closed on REFCK's
falling edge, about 2 ns from the DIV edge. Still open: a check of that separation over M and corners.

3. Acquisition unable to remove the error it is handed
------------------------------------------------------
With Kp 8 and Ki 1/2 for 64 cycles the plan's acquisition cannot pull in a phase error of up to 2 ns and
a residual frequency error of 0.8 %; the logic bench showed exactly that (a limit cycle of about 1.3 ns).
The divider is released from a reference edge at ACQUIRE, and acquisition runs in gears whose gains
halve at sign reversals. Still open: lock_us swept over starting phase and count residual.

4. Acquisition gains after a coarse move in lock
------------------------------------------------
Kp 8 for 32 cycles after each C move gives about 24 ps peak-to-peak while lock is shown. Tracking gains
now stay after a C move. Still open: a closed transistor run that crosses a coarse step.

5. No figure on the transistor divider except at M = 16
-------------------------------------------------------
Neither the limits nor the plan judged the divider at M other than 16, the extension for 12..15, or the
retimer's aperture. The divider bench divides every M from 12 to 18 at M x 250 MHz and counts in
counting mode at every corner, and its wrong-count figure is a row of the project's configuration.
