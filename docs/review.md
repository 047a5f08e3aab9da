# Azorq review table

Each finding of the Azorq design review (plan revision 1) and of the second review of the plan, the test
or run of this project that covers it, and its result. "Not covered yet" means no run shows it mended.
Figures name the run that made them; "model" is the behavioural loop or the logic bench's
transcription of it, "schematic" the transistors.

| id | finding (short) | test or run that covers it | result |
|---|---|---|---|
| DR-1 | fine gain too coarse for the range; limit cycle (2d+1) steps | `dco` bench prints kf_mhz_per_lsb and dfp_mhz at every corner; `loop` bench pe_pp_ps | K_F 0.85/1.02 MHz/LSB at the 4 GHz code (tt/ss, schematic), worst 1.39 within 10 % of 4 GHz; Df_P 0.69/0.77 MHz; pe_pp_ps: see the datasheet (loop bench, schematic); ff loop pending |
| DR-2 | two-point estimate extrapolates at ss; model sees no curvature | `model` bench est_err_pct (model, fitted to the transistor DCO's 4 x 32 coarse table at the corner), every M, three count-window phases at M = 12, 16, 18 | met: 0.80 / 0.71 / 0.40 % at tt / ss / ff (model) against 3 % |
| DR-3 | ERR_CAL window | logic bench: line just reaching 4.5 GHz locks at M = 18; lines that cannot give ERR_CAL | pass (logic bench, model transcription) |
| DR-4 | lock from signs alone | logic bench: 3 % frequency step in lock raises loss of lock and relocks | pass (logic bench) |
| DR-5 | coarse hand-off ping-pong | logic bench: targets at F = 1, 126; drift of 40 LSB across a band edge and back; M change 16-17-16 | pass (logic bench) |
| DR-6 | run-away at ff | logic bench: divider dropping pulses above 5.5 GHz ends at a sane code; reset and errors give the slowest code; `divider` bench counts right at 5.5 GHz in counting mode | pass (logic bench, model transcription); divider wrong_counts 0 at tt, ss, ff (schematic) |
| DR-7 | agreement step too large | `agree` bench (not built) | not covered yet (pending) |
| DR-8 | quadrature with mismatch; bank bits on single nodes | `quad` bench (not built); every bank bit loads all 8 nodes alike (dco.sp: one bank cell a node) | structure done; the bench is pending |
| DR-9 | duty trim moved rising edges | obuf trims the last stage's pull-down only; `outputs` bench obuf_rise_shift_ps | rising edge moves 0.6 / 0.3 ps over all codes at tt / ff, 7.7 ps at ss (schematic): unmet at ss; quad after trim pending |
| DR-10 | CI time | CI prints each bench's minutes at each corner (tools/bench_minutes.py) | the loop bench is the longest, about 55 min a corner under load; the whole run is aimed at well under 120 min |
| DR-11 | supply ripple | `dco` bench ksup_mhz_per_mv; model ripple_pp_ps (not built) | 8.97 / 8.35 MHz/mV at tt / ss (schematic) against a 3 MHz/mV budget: unmet; ripple row not built |
| DR-12 | retimer aperture, slow cells, bridge polarity, dcd on the spine, power split | `divider` bench every M, counting mode at 1.0 GHz (ss hot) and 5.5 GHz, retimer margin; bridges enter through two inverters (analog/azorq.sp); `outputs` bench drives dcd from spine-like clocks | divider: 0 wrong of 9 at every corner, retimer margin 64.6 ps least (ss); dcd 0 wrong of 4 at every corner (schematic); power split by block not measured in the loop |

## Second review of the plan (cases found by reading)

| case | finding (short) | test or run that covers it | result |
|---|---|---|---|
| 2-1 | coarse/fine hand-over has no legal landing code | logic bench: slow drift of 40 LSB across a band edge both ways; C moves when the integral code leaves [2, 125] | pass (logic bench) |
| 2-2 | slip monitor samples DIV in the synchroniser's aperture | the in-lock monitor's window is taken on REFCK's falling edge (rtl) | structure done; the separation over M and corners is not checked yet |
| 2-3 | acquisition cannot remove the phase and frequency error it is handed | logic bench: preset starts 15 ps and -20 ps off at F = 1, 64, 126; acquisition gears halve the gains at sign reversals | pass (logic bench); lock_us over starting phases pending |
| 2-4 | acquisition gains after each coarse move break 10 ps in lock | tracking gains kept after a C move (rtl); band-edge drift case | pass (logic bench); a closed transistor run across C is pending |
| 2-5 | no figure checks the transistor divider at every M | `divider` bench: every M from 12 to 18 at M x 250 MHz, counting mode, at every corner; project rows divider_counts and divider_cases; planted fault divider_extension_bit | met: 0 wrong of 9 at tt, ss, ff (schematic); the planted slip gives 6 wrong at tt |
