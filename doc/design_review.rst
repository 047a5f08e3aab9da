Azorq review table
==================

Every finding of the Azorq design review (DR-1 to DR-12 on plan revision 1, DR-13 to DR-24 on the first
loop, DR-25 to DR-29 on plan revision 3, DR-30 to DR-45 on the corners work and plan revision 4) and
of the second review of the plan (R2-1 to R2-5) is listed here with the test or run that covers it and its state in the current sources. A finding is closed only
where its test exists and its figure is met in a recorded run, and "in work" marks a block that is being
rebuilt to the fix, whose state is set by the next whole sign-off run. Severity is high where a binding
row fails or the loop does not lock, medium where a check or a figure loses its meaning or CI its time,
and low where only margin or a stretch row is at stake.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 24 22 15

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - DR-1
     - K_F of 2.7-4.3 MHz/LSB with latency 2 gives a (2d+1) = 5 step limit cycle, 14 ps peak-to-peak at
       tt and about 20 ps at ss
     - high
     - four drive ranges R[1:0], 7-bit fine bank (K_F <= 1.5 MHz/LSB), proportional bank driven from the
       BBPD latch with no logic in the path, budgets with (2d+1)
     - ``dco`` bench kf_mhz_per_lsb and dfp_mhz at every corner; ``loop`` bench pe_pp_ps at every
       corner; model jitter split with the limit cycle named
     - closed: K_F 0.73 / 0.89 / 0.54 MHz/LSB and Df_P 0.61 / 0.69 / 0.47 MHz at tt / ss / ff (dco bench,
       schematic); the jitter split names the limit cycle (0.55 ps of 0.64 ps, model bench at tt); loop
       pe_pp_ps 1.4 / 1.2 / 1.0 ps after the lock flag (loop bench); all from the whole CI run on a clean
       clone of commit 171e639
   * - DR-2
     - at ss every target lies at C = 0-8, so the two-point line extrapolates and the estimate misses by
       5-6 % at M = 17-18
     - high
     - a range count first, a third count at the estimate corrected by secant, the model on the measured
       coarse table of each range
     - ``model`` bench est_err_pct at every corner, M = 12..18, several count-window phases
     - closed: est_err_pct 0.454 / 0.634 / 0.532 % at tt / ss / ff (model bench, whole CI run on a clean
       clone of commit 171e639)
   * - DR-3
     - ERR_CAL for codes the DCO can reach (estimate at C = -0.5 at ss, M = 18)
     - high
     - clamp within one code of a rail; ERR_CAL only when no range reaches M beyond the count uncertainty
     - logic bench cases lock_just_reaches_4g5_m18, err_cal_too_slow_m18, err_cal_too_fast_m12
     - closed: the three cases pass (logic bench, whole run of the first loop)
   * - DR-4
     - a 1.6-10 % frequency error shows short sign runs and a steady integral, so lock is flagged off
       frequency
     - high
     - a slip monitor counts DIV against 32 reference cycles in lock; a slip is loss of lock
     - logic bench cases step_up_3pct, step_down_3pct
     - closed: loss of lock and relock in both cases (logic bench, whole run of the first loop)
   * - DR-5
     - re-centring F on a fine rail jumps 29 LSB and can toggle C between two codes; a new M on the
       stored line makes the same jump
     - high
     - C and F as one code moved by the integral path alone; a new M rescales the line by one count at
       C = 16 (carry window and step as revised by DR-26)
     - logic bench cases preset_f1, preset_f126, m_change_16_17_16
     - closed: all three pass (logic bench, whole run of the first loop); the carry is reworked under
       DR-26
   * - DR-6
     - at ff a code below about C = 10 passes the divider's 5.5 GHz, the dropped pulses read as "late"
       and the loop runs away to C = 0
     - high
     - reset and errors leave the slowest setting; C clamped at the floor code for 5.0 GHz; loss of lock
       at a rail recounts
     - logic bench case dr6_ff_m18_dropping_divider; ``divider`` bench counting at 5.5 GHz (wrong_counts)
     - closed: the logic case of a divider dropping pulses above 5.5 GHz ends at the slowest setting (logic
       bench); the transistor divider counts right at 5.5 GHz at tt, ss and ff (divider bench, whole CI run
       of commit d67b614)
   * - DR-7
     - the +8 LSB agreement step in tracking outruns the proportional path, slips a cycle and needs over
       1 us of transistor transient
     - medium
     - replaced by the response comparison of DR-27 on ten transistor reference cycles
     - ``loop`` bench agree_err_pct at every corner
     - in work (with DR-27)
   * - DR-8
     - quadrature interval is a difference of two phases; worst of 8 seeds about 2.6 ps at ss; fine bits
       on single nodes add 0.7 ps of code-dependent skew
     - high
     - buffer delay sigma <= 0.3 ps at ss; every bank bit loads all 8 ring nodes alike
     - ``quad`` bench qerr_ps, 8 seeds, at every corner and two fine codes
     - closed: qerr_ps 0.999 / 1.137 / 0.844 ps at tt / ss / ff, 8 seeds, buffer delay sigma 0.30 ps at
       ss (buffer of commit 2bf591d); F = 32 and F = 96 move the figure by at most 0.1 ps, the bench's
       resolution at ff (quad bench, schematic, whole CI run on a clean clone of commit 171e639; Azorq
       quad)
   * - DR-9
     - trimming the last stage moved the rising (sampling) edges by 1.25-2.5 ps per 1 % of duty
     - high
     - the trim sets the last stage's pull-down only; quadrature is also measured after trim
     - ``outputs`` bench obuf_rise_shift_ps; ``quad`` bench at the duty bench's trim codes
     - closed: the trim is a ramp into switched capacitance on the falling path only; the rising edge
       moves 0.004 / 0.002 / 0.011 ps over the 32 codes at tt / ss / ff (outputs bench, schematic, same
       run as DR-8), and quadrature after each seed's own trim codes is 0.995 / 1.137 / 0.796
       ps (quad bench qerr_trim_ps, same runs as DR-8)
   * - DR-10
     - a full duty SAR is 1.3 M time points a seed and the agreement and settling runs take hours on
       transistors
     - medium
     - duty composed from the detector's chopped offset and buffer duty at trim codes; short loop runs;
       the two-run substitute where a corner passes 30 minutes
     - CI prints each bench's minutes at each corner and the budget line
     - in work: the duty bench composes the SAR from the detector's chopped thresholds and the buffers'
       duty at every trim code (Azorq duty); the one full SAR run in co-simulation (``make duty-sar``, 27.9
       CPU minutes at tt, build/try/dsar-full-3) ended at the code that the composition gives (16); the
       quad and duty benches take 8.7-15.9 and 9.6-15.4 CPU minutes a corner against 6, the loop bench
       26-31 against 24 (pending rows quad_bench_minutes, duty_bench_minutes, loop_bench_minutes)
   * - DR-11
     - 5 mV of 1 MHz ripple moves an unstarved ring about 30 MHz, beyond the tracking slew
     - low
     - supply sensitivity budgeted (5 MHz/mV in revision 3); tracking Ki set by the jitter row, ripple
       printed (DR-29)
     - ``dco`` bench ksup_mhz_per_mv; ``model`` bench ripple_pp_ps (stretch)
     - open: supply sensitivity 7.63 / 7.98 / 6.34 MHz/mV at tt / ss / ff (dco bench, schematic, whole CI run
       of commit 8e422da) against the 5 MHz/mV budget; resistive headers of 300 and 600 fins made it worse
       relative to frequency (DCO design note); ripple_pp_ps 10818 ps at tt (model, stretch row, expected by
       DR-29)
   * - DR-12
     - retimer phase in its aperture at some M; slow cells while counting hot; bridge inverters invert
       codes; dcd fed from ring nodes; power split to 12.3 mW
     - low
     - retiming phase chosen per aperture; bridges enter through two inverters of ours; dcd on the
       spine; power split in the plan
     - ``divider`` bench retime_margin_ps and counting at 1.0 GHz at ss; ``outputs`` bench dcd from
       spine-like clocks; ``loop`` bench power by block
     - open: the retimer keeps 78.9 / 66.4 / 87.1 ps of margin at every M at tt / ss / ff (divider bench,
       build/try/blocks2-16 to -18); the 1.0 GHz counting case cannot be driven by the revision-3 ring at tt
       and ff, whose slowest codes are 1.585 and 2.713 GHz (pending row divider_cases); the detector runs
       from the buffers' replayed spine phases; power by block not measured in the loop
   * - DR-13
     - the starved header swings the ring 0 to 0.35-0.62 V while every reader trips at VDD/2: buffered
       duty 34-41 % and trim short at ff; reader trip sigma adds 1-2 ps of interval error
     - high
     - rail-to-rail ring with ranges by switched drive slices, no supply starving; untrimmed buffered
       duty 50 +- 3 % at every corner
     - ``dco`` bench node swing and untrimmed buffered duty at 4 GHz; ``quad`` and ``duty`` benches at
       every corner
     - closed: the ring runs rail to rail; the untrimmed duty of the buffers at mid code is 50.35-50.40,
       48.05-48.09 and 51.60-51.63 % at tt / ss / ff (outputs bench rows obuf_duty_low and obuf_duty_high);
       quadrature 0.999 / 1.137 / 0.844 ps and duty after trim 0.476 / 0.738 / 0.269 % under mismatch
       (quad and duty benches, 8 seeds; same runs as DR-8)
   * - DR-14
     - the fine span measures 118-134 LSB a coarse step while a carry moves F by the drawn 121: 3-12 LSB
       off, a sign run past 32 and loss of lock at every carry
     - high
     - fine span 121 +- 2 LSB at every range, code and corner; the loop holds 10 ps across a carry for
       any step of 117-125 LSB
     - ``dco`` bench least and largest coarse step in fine LSB; logic bench carries at 117 and 125; a
       model run across a carry at every corner
     - closed: the coarse step reads 120.6-122.1 / 120.5-122.0 / 120.5-122.2 fine LSB at tt / ss / ff (dco
       bench, schematic, whole CI run of commit 8e422da), read after the opened plates settle; the logic
       bench holds carries at 119, 121 and 123 LSB within 10 ps
   * - DR-15
     - the integral reaches F in whole LSB, so a fractional target is held by a slow toggle of about
       +-5 ps over 38 cycles, judged over a 16-cycle window
     - high
     - first-order sigma-delta of the integral's fraction onto F; phase error judged over at least two
       limit-cycle periods
     - ``loop`` bench settling run pe_pp_ps at every corner
     - in work: the sigma-delta is in the logic; the settling run holds pe_pp_ps 1.2 ps at tt and 3 ps at ss
       after the lock flag (loop bench, whole CI run of commit 8e422da), on the detector without memory; no
       figure at ff (pending row phase_error)
   * - DR-16
     - bank plates carry no wire load; with 0.15 fF each the coarse step 15 -> 16 exceeds the fine span
       (band overlap -17 %)
     - high
     - coarse bits from identical unit cells, each plate with its own wire; fine cells sized with their
       plate wire
     - ``dco`` bench overlap_min_pct with every plate wire in the netlist
     - closed: band overlap 4.01 / 4.09 / 3.97 % at tt / ss / ff with every plate wire in the netlist (dco
       bench, schematic, whole CI run of commit 8e422da)
   * - DR-17
     - the detector reads mean voltage, which equals crossing duty only for symmetric edges, and its
       bench used ideal edges
     - medium
     - its error against the crossing duty of the real buffer edges is measured and budgeted
     - ``duty`` bench: obuf into the 20 fF spine into dcd, detector balance against crossing duty
     - closed: the duty bench reads each seed's detector at DC in both chop states and the buffers' mean
       voltage against their crossing duty through the detector's own mux: reading error -0.19 to -0.62 % of duty,
       chopped offset -0.156 %, err_pct 0.476 / 0.738 / 0.269 % at tt / ss / ff with no trim error (duty
       bench, schematic, whole CI run on a clean clone of commit 171e639; Azorq duty)
   * - DR-18
     - lock in 1.92 us against 2 us; the sequence as built can take about 620 cycles (2.5 us)
     - high
     - worst case 450 cycles (1.8 us) by construction; first acquisition step from the measured K_F
     - ``model`` bench lock_us over starting phase and count residual at every corner; logic bench worst
       sequence length
     - closed: worst sequence 441 cycles against the bound of 450 by construction (logic bench, whole CI run
       of commit 8e422da); model lock_us 1.649 / 1.761 us at tt / ss (model bench, same run) and 1.469 us at
       ff (build/try/model-ff-1)
   * - DR-19
     - at tt, M = 17-18 pick R3 and count at 5.3 GHz, above the 5.0 GHz floor
     - high
     - range chosen from counts at C = 31; no count above the midscale code, at most 5.5 GHz
     - ``model`` bench highest frequency counted at each corner; ``divider`` bench counting at 5.5 GHz
     - closed: range chosen from counts at C = 31 (logic bench on the measured tables); the divider counts
       right at 5.5 GHz on the transistor ring at tt, ss and ff (divider bench, whole CI run of commit
       d67b614)
   * - DR-20
     - disable and enable within about 80 cycles leave a counter armed, so RANGE reads a stale count
       (ERR_CAL at ff, M = 12); ERR_M while locked drops the loop to its slowest setting
     - medium
     - counters abort in OFF; ERR_M leaves a locked loop locked
     - logic bench cases disable mid-count and ERR_M while locked
     - closed: cases disable_mid_count and err_m_while_locked pass (logic bench, build/try/logic2-8)
   * - DR-21
     - the model was not fitted at the corner: BBPD clock-to-UP typed as 70 ps (29-63 ps measured),
       divider delays typed, K_F averaged, proportional step from one range, no plate settling
     - high
     - every model parameter measured in the same run
     - ``model`` bench prints each fitted parameter; ``loop`` bench agree_err_pct
     - closed for the model bench: every parameter is measured in the same run and printed as fit_NAME at tt,
       ss and ff (model bench, whole CI run of commit d67b614); the proportional step of ranges other than
       the 4 GHz code's is scaled by the coarse step, not measured
   * - DR-22
     - the transistor loop took 40-42 minutes a corner, its lock flag never rose, its preset was not
       the sequencer's code, and ff stopped with "Timestep too small"
     - high
     - model and loop benches from one script; the two-run substitute at every corner with the
       agreement on its ten transistor cycles; the whole transistor loop as a make target
     - ``loop`` bench locked at every corner; ``make loop-full CORNER=X`` recorded at every corner
     - open: the settling run reaches the lock flag at tt (0.640 us) and at ss (0.960 us) once the detector's
       memory was removed, and the loop bench stops at ff on REFCK's sampling edge, reproduced on the
       detector alone at a 1.7 ps step (whole CI run of commit 8e422da); make loop-full ran 75 cycles at ss
       without a lock flag and stopped at 5.88 ns at ff (pending rows lock_corners, phase_error,
       loop_full_runs)
   * - DR-23
     - CI took 50 minutes on 8 cores and 213 core-minutes, so a 2-core machine passes 120 minutes
     - medium
     - 30 minutes on 8 cores and 200 core-minutes, faults included; one ngspice worker a core
     - CI prints each bench's minutes at each corner, the faults check's minutes, the wall and
       core-minute totals and whether the budget was kept
     - open: the whole CI run on a clean clone of commit 8e422da took 72.0 wall minutes on 8 cores and 447.5
       core-minutes, faults included, with one or two other runs beside it (pending row ci_minutes)
   * - DR-24
     - the estimator computes floor x 121 in 11 bits, so a floor of 19 wraps to 251 and the clamps act
       at C = 2
     - high
     - 12-bit operands
     - logic bench case with a floor of 17 or more
     - closed: 12-bit operands; the floor of 17 (ff, M = 18) locks (logic bench, build/try/logic2-8)
   * - DR-25
     - ACQUIRE on signs alone does not converge from a +1.5 % residual (the phase wraps at 2 ns and the
       loop returns to RANGE), and nothing bounds its time
     - high
     - frequency by counts (secant repeated once at most, to under 0.8 %); ACQUIRE a PI phase loop on a
       fixed halving schedule
     - ``model`` bench lock_us over starting phase and count residual; logic bench residuals of +-1.5 %
     - closed: frequency by counts (secant repeated once at most), ACQUIRE a 104-cycle PI loop; lock_us 1.649
       / 1.761 us at tt / ss (model bench, whole CI run of commit 8e422da) and 1.469 us at ff
       (build/try/model-ff-1), worst over M, starting phase and count residual
   * - DR-26
     - a carry by the drawn 121 in the window [2, 125] with a true step of 123 carries back and forth;
       a 2 LSB step error gives 10.3 ps and a 39-cycle sign run
     - high
     - the widest window the span allows (about [1, 126]), a stored step updated after each carry,
       tracking Ki 1/8-1/4, the DCO's 121 +- 2 LSB
     - logic bench carries at 119 and 123 LSB with drift both ways; a model run across a carry at every
       corner within 10 ps
     - closed: window [1, 126], stored step relearned after each carry, landing trim and 1 LSB of
       proportional action in F after a carry, tracking Ki scaled by the measured fine gain; carries at 119
       and 123 hold within 10 ps (logic bench), carry_pe_pp_ps 8.94 / 7.17 ps at tt / ss (model bench, whole
       CI run of commit 8e422da) and 5.42 ps at ff (build/try/model-ff-1), on a coarse step of 120.5-122.2
       LSB
   * - DR-27
     - comparing ten cycles of phase error measures the open-loop ramp, so a loop with its proportional
       bank cut passes at 12 % while a correct loop 1.2 LSB off fails
     - high
     - compare the frequency jump at the step and the cycle-by-cycle DCO frequency after it, referenced
       to the first cycle after the step
     - ``loop`` bench agree_err_pct at every corner
     - open: the model's proportional step is measured at a held fine code through the real refrx and bbpd,
       and the model DCO carries the settling of opened fine plates, both fitted at the corner; agree_err_pct
       37.6 % at tt and 65.3 % at ss, no figure at ff (loop bench, whole CI run of commit 8e422da): the jump
       at the step agrees within 0.2 and 2.8 %, but the whole top's proportional step is below the fit's,
       cause not found (pending row model_agreement)
   * - DR-28
     - both band ends at every code and again at wire = 2, with the coarse table measured by three
       benches, come to 318-453 core-minutes
     - medium
     - each bench measures only what its rows need; the plan of runs timed on the revision-3 deck; the
       model row that a circuit fault moves sits on a short bench
     - CI prints each bench's minutes and the totals
     - open: model 34.1 / 30.4 / 24.1 minutes at tt / ss / ff against 10, loop 58.3 / 63.5 against 12, dco
       40.2 / 57.5 / 31.7 against 8 (whole CI run of commit 8e422da, a loaded machine; pending rows of the
       bench minutes); the DCO fault moves lock_time_typical, the model's lock time at tt alone
   * - DR-29
     - ERR_M both left the slowest setting and changed nothing; ripple tracking needs about 157 MHz/us
       while Ki 1/4 gives about 54
     - low
     - ERR_M rejects the write and changes nothing else; Ki set by the jitter row, ripple printed
     - logic bench ERR_M while locked; ``model`` bench ripple_pp_ps
     - closed in the logic: case err_m_while_locked passes (logic bench); ripple_pp_ps printed by the model
       bench (stretch row, 10818 / 16108 ps at tt / ss, whole CI run of commit 8e422da, and 10146 ps at ff,
       build/try/model-ff-1)
   * - DR-30
     - no transistor carries junction area or perimeter, so each drain has only its gate overlap (about 8-12
       fF missing on every ring node); (R, C, F) = (2, 16, 0) at tt moved from 4.131 to 3.843 GHz once
       junctions were added
     - high
     - one rule, linear in fin count, gives ASEJ, ADEJ, PSEJ and PDEJ of every device (Azorq device
       geometry); the DCO's banks re-centred with the junctions in
     - tests/test_devices.py on every netlist and every deck line that a bench writes; ``dco`` bench
       coarse_step_min_lsb and coarse_step_max_lsb at every corner
     - closed: every transistor carries the four junction values of the fin-count rule
       (tests/test_devices.py); coarse step 120.5-121.3, 120.7-122.2 and 120.0-120.8 LSB at tt, ss and ff on
       every band that reaches 2.8-4.8 GHz (dco bench, build/try/dco-6tt, -6ss, -6ff; rows dco_coarse_step_min
       and dco_coarse_step_max)
   * - DR-31
     - the receiver's feedback devices are 21 nm and the buffer's trim switches 100 nm, which ASAP7 cannot
       draw; at 20 nm the receiver's hysteresis was 101.1 mV at ss, -40 C
     - high
     - every gate 20 nm; weak devices as series stacks; the receiver's hysteresis centred near 75 mV by fin
       ratios and stacks
     - tests/test_devices.py (gate length); ``frontend`` rows refrx_hysteresis at every corner and
       refrx_hysteresis_cold at ss, -40 C
     - in work: every gate is 20 nm (tests/test_devices.py); the receiver's hysteresis is 73.8, 56.9 and 83.4
       mV at tt, ss and ff, 97.2 mV at ss, -40 C and 52.3 mV at ff, 125 C, 0.665 V (frontend bench,
       build/try/front-final-tt, -ss, -ff, -ss-cold, outputs-31); the receiver has not been run under the 8
       mismatch seeds
   * - DR-32
     - open coarse and fine plates float and recharge through their own off switch over about 1 ns, so each
       fine-code change leaves a transient and a coarse step read early comes out 3 LSB short
     - medium
     - every open plate held at a defined level by a weak bias stack to VDD, or its settling carried by the
       model
     - ``dco`` bench: the fine step and Df_P read right after a change and 8 ns later
     - in work: open plates are held at VDD by one PMOS a bit and a resistor a plate (about 0.2 ns); with
       every ring node loaded as the chip loads it (commit 2cc4bc2) the steps read 0.5 and 8 ns after a
       change agree within 0.92 and 1.04 % at tt and ss but 4.28 % at ff, where both the fine step and Df_P
       read 5-7 ppm of 4 GHz high early (dco bench, whole CI run of commit 171e639; pending row
       dco_settling); the whole top's Df_P against the fit belongs to the agreement (DR-41)
   * - DR-33
     - DIVRB leads DIVR by 1.6-3.5 ps (transmission gate against inverter), and the frontend bench drove
       the detector with ideal simultaneous inputs, so 1-3 ps of offset went unseen
     - high
     - the divider's complementary outputs skew-matched at its output stage; the frontend bench drives
       the detector with that output stage
     - ``frontend`` rows ``bbpd_offset*`` on the divider's outputs; ``divider`` bench prints the DIVR/DIVRB
       skew
     - closed: DIVR/DIVRB skew 0.11, 0.21 and 0.07 ps at tt, ss and ff (0.64 ps at ss, -40 C) at the divider's
       own output stage, which the frontend bench now drives the detector with; bbpd offsets +0.125 to +0.875
       ps in every scan (frontend and divider benches, ``build/try/front-final-*``)
   * - DR-34
     - decks far heavier than the circuits need (215 of the DCO's 556 devices repeated units, the DCO
       characterised five times a corner, fits at 1 ps), and minutes summed from file times, not CPU: CI
       took 72 wall minutes and 447.5 core-minutes
     - high
     - merged units (one instance carrying the weight, no m=), benches that read only what their rows
       need, the 1 ps step only with the detector, CPU minutes from getrusage printed by every bench
     - CI's minutes report (tools/bench_minutes.py) per bench and corner; the merged DCO against the
       repeated one at one code within 0.1 %
     - in work: the merged DCO runs (2, 16, 64) at tt at 3.782388 GHz against the repeated one's
       3.782385 GHz, at 5.15 against 8.60 s a simulated ns (build/try/cmp); every bench prints its CPU
       minutes and CI's minutes report sums them; half-period reads were dropped, since the ring's halves
       stay unequal for about 2 ns after a code change; the whole CI run of commit 29b8d21 took 150.4 CPU
       minutes and 29.8 wall minutes on 8 cores, faults included, with the frontend bench (3.12-3.64),
       the loop bench at tt and ss (26.06, 24.47) and the dco and model benches at tt (9.03, 8.02) over
       their lines (signoff/pending)
   * - DR-35
     - steps above 2 ps stop the DCO decks on Newton failures; the loop bench's ff stops are event stops
       at REFCK's edge with ``set xtrtol=7`` in the whole top; REFIN had no wire
     - high
     - DCO decks keep 2 ps and get cheaper by devices and simulated time; the whole top drops xtrtol;
       REFIN carries 1 fF; the settling run's event stop removed by a change of the deck's structure
     - ``loop`` bench at ff: the settling run and the whole top to their end
     - closed: the DCO decks keep 2 ps; the whole top runs without xtrtol; REFIN carries 1 fF; every deck
       with the transistor frontend starts the bbpd's latch set (UP high) by an initial condition held
       only for the operating point, which had three solutions with the latch undecided; at ff the
       settling run from both starts and the whole top's ten cycles run to their end (loop bench on
       commit e24e42a, build/try/exp-e24e42a; Azorq design failures, The loop decks stop at ff on
       REFCK's edge); the whole CI run of commit 99a480c gave every loop figure at ff
   * - DR-36
     - the tracking loop is barely damped (Ki K_F 0.092 MHz a cycle against Df_P 0.425 at tt), so a 15 ps
       start rings for 160-240 cycles before the lock flag; the gains rest on no committed loop model
     - high
     - Ki K_F at most Df_P / 16 with the integral's delay counted, Df_P near 0.6 MHz, chosen with a
       committed discrete-time loop model that is tested against the tt settling trace
     - the loop model's test; settling run lock flag within 120 cycles of a 15 ps start at every corner
     - closed: the loop model (tools/azq/bbloop.py, Azorq loop gains) reproduces the settling runs of the
       whole CI run of commit 29b8d21 at tt and ss (half-swing 30.1 against 26.6 cycles, decrement 0.79
       against 0.75 at tt); tracking Ki 3/64 LSB at ki_sel 0 (commit 09775d0) and the proportional cell
       at 0.84 fine LSB, Df_P 0.596 / 0.674 / 0.461 MHz on the dco bench (commit 21ba17e); the settling
       run raises the lock flag at cycle 120 from a 15 ps start of either sign at tt, ss and ff (rows
       settle_flag, settle_flag_early; loop bench on commits e24e42a and 88b6268, and the whole CI run of
       commit 99a480c). At the loop fit's
       Df_P (0.567 / 0.667 / 0.622 MHz at the logic's code) Ki K_F is at most Df_P / 16 at every
       corner; the dco bench's ff code (0.461 MHz) would not meet it
   * - DR-37
     - the model card's carry pair mixes two decks (about 2.7 LSB of step error), and the carry cases
       held only for steps of 119-123 LSB
     - high
     - the carry pair from one deck; carry cases at the least and largest measured step, 2 LSB beyond
       each; the first carry at a new operating point keeps lock
     - logic bench carry cases at the measured extremes; model.carry_pe_pp_ps at every corner
     - closed: the model's carry pair comes from the deck that measures the operating code; the logic
       bench crosses carries at 118.0 and 124.2 LSB both ways, first carry and after the step is measured
       (commit 5bfb701), first carries 5.0-5.7 ps at tt (build/try/landing-6); the model bench's carry
       runs at 118.0 and 124.2 LSB, down and back up, give carry_pe_pp_ps 8.17 / 8.03 / 7.46 ps at tt /
       ss / ff (whole CI run of commit 99a480c)
   * - DR-38
     - agree_err_pct divides by about one Df_P and reads cycles 3-10 less 1-2, so it tests Df_P alone
       with any start-up drift inside it
     - high
     - comparison on the parameters of the response (jump at the step, proportional step at each UP
       change, integral slope, the cycle at which each acts), each read the same way after the ring has
       settled
     - ``loop`` bench agree_err_pct and its parts; a missing or doubled path must fail it
     - closed: agree_err_pct is the worst relative error over the jump, each proportional step and the
       integral's slope, read after the ring has settled in the first pass, with the cycles of each
       required equal; tests feed a missing and a doubled proportional and integral path, which fail;
       3.05 / 2.73 / 1.18 % at tt / ss / ff (loop bench on commits e24e42a and 88b6268, and the whole CI
       run of commit 99a480c)
   * - DR-39
     - the dcd judged at 48 and 52 % in one CHOP state; the divider's counting case at 1.0 GHz cannot be
       driven at tt or ff; EN low cannot stop a running ring in its documented state; figures in documents
       that their runs do not support; noise.py's edge measurements without known-answer tests
     - medium
     - dcd decided at 49.5 and 50.5 % in both CHOP states; counting at each corner's slowest code; EN low
       stops the ring within 2 ns; figures only from named committed runs; known-answer tests
     - ``outputs`` dcd_decisions; ``divider`` divider_cases; ``dco`` bench start/stop case; tests
     - in work: the dcd is decided at 49.5 and 50.5 % in both CHOP states with 0 wrong at tt, ss and ff
       (outputs bench, ``build/try/outputs-final-*``); the divider counts at each corner's slowest code and at 5.5
       GHz, which the ring cannot reach at ss (pending row divider_cases); EN low stops the ring in 0.54, 0.75
       and 0.42 ns at tt, ss and ff (dco bench, row dco_stop); known-answer tests of the noise budget's edge,
       detector and kicked-ring measurements (commit f86dbcd), whose kick fit now leaves out edges that
       cross inside a pulse (its effect on jitter_ps is read in the next whole run); the frontend test's
       claim on a swapped detector corrected; one failure note a cause (commit d7708ca); the documents'
       figures tied to named runs (commits 733d873, 06c6db2)
   * - DR-40
     - with Ki K_F at most Df_P / 16, a carry that lands 1.2-3.2 LSB off rings to 14-62 ps with sign runs
       of 58-104 cycles and drops lock
     - high
     - for 48 cycles after a carry F moves 1 LSB with the sign, one landing trim, Ki about (Df_P + 2 K_F)
       / 16, proven first in the loop model
     - loop model test on the carry cases; logic bench carries at the measured extremes 2 LSB beyond;
       model.carry_pe_pp_ps
     - closed: the aid as planned (commit 09775d0) left 10.5-13.7 ps in the loop model two LSB beyond the
       measured steps, since the sign right after a carry was decided before the new code reached the
       DCO; the aid now lands with the first sign that has seen the carry (1 LSB trim, F 2 LSB with the
       sign to the first reversal, then 1 LSB, Ki 8/64 LSB for 48 cycles; commit 0336389): loop model
       worst 8.2 ps at 118.0 and 124.2 LSB over corners and drifts, logic bench 5.0-5.7 ps at tt
   * - DR-41
     - at the tracking Ki the integral's slope over ten cycles is the sigma-delta's pattern, and the whole
       top's proportional step is 0.334 MHz at tt against the held-code deck's 0.425
     - high
     - both ten-cycle runs at the largest tracking Ki (1/4 LSB); the element behind the gap found by adding
       the whole top's loads to the held-code deck one at a time
     - ``loop`` bench agree_err_pct and its parts; the recorded search for the element
     - in work (was closed): both ten-cycle runs at ki_sel 3 (1/4 LSB), where F reads one sequence on both and the
       integral's slope agrees within 2.0 %; the search (Azorq DCO, Proportional step on the loop top)
       found no load that moves the step by more than 0.3 %: the fit read Df_P at 3.913 GHz where the top
       ran at 3.995 GHz, and the model card keeps the step as a period, so no element was added; reopened
       in work on the buffer of commit 2bf591d: agree_err_pct 3.41 % at tt but 37.96 % at ss, where the
       proportional step falls in the cycle in which F crosses 95 to 96 and reads 0.479 MHz on the top
       against 0.661 on the model (whole CI run of commit 171e639; pending row model_agreement)
   * - DR-42
     - a junction rule with a constant a device makes a merged unit differ from the units it stands for
       (C 15 to 16 would read about 124 LSB)
     - medium
     - the rule is linear in fin count
     - the merged DCO against the repeated one at one code within 0.1 %
     - closed: the rule is linear in fin count (Azorq device geometry); the merged and repeated DCO agree
       within 1 ppm (build/try/cmp)
   * - DR-43
     - the first draft of the CPU table overran (its lines summed to 207 before the wire = 2 reruns, the
       settling check, the whole top and the faults; about 280-320 core-minutes in all)
     - medium
     - every line worked as simulated ns times seconds a ns; aim 200, ceiling 240 core-minutes; faults
       aimed at short benches
     - CI's minutes report per bench and corner against 200 and 240
     - open: CI's minutes report prints each bench's CPU minutes at each point against its line, with
       the reason from signoff/pending for every bench over it, and the total against 200 and 240; the
       whole CI run on a clean clone of commit 171e639 came to 397.6 CPU minutes (faults 33.2) and 90.7
       wall minutes on 8 cores, over the ceiling, with the loop bench at 43-64 a corner, the quad bench at
       9-17 a point over six points and the duty bench at 11-17 a corner (pending row ci_minutes), and the
       flow still unbuilt; on an 8-core 2.0 GHz machine the whole CI run of commit 661323d took 134 minutes
       for the spec check alone, the loop bench 73-105 a corner, its whole top at trtol 1 under XSPICE
       (now xtrtol 2: the whole CI run of commit 7da7e7a on a faster 8-core machine took 67.4 wall and
       365.7 CPU minutes, the loop bench 32-47 a corner)
   * - DR-44
     - the integral's update from the sign taken on REFCK's falling edge is a half-cycle path: -436 ps of
       slack on up_s to f[6] in a trial flow
     - high
     - both outcomes computed in the whole cycle, the late sign selecting between them
     - ``flow`` bench logic_setup at the slow corner with 5 % derate
     - in work: both outcomes worked out from registered state and picked by an AND-OR at the register
       inputs (commit 9e52459); ``make logic-sta`` (yosys on the slow libraries, OpenSTA at a 5 % derate,
       no placement) gives +0.742 ns on the sign's half-cycle path (commit 0336389); logic_setup waits for
       the flow bench
   * - DR-45
     - the logic's flow costs about 45 core-minutes, 90 with the layout fault's rerun, which the 240
       ceiling cannot hold beside the analog benches
     - medium
     - the flow carried at its measured cost; the whole run about 300 core-minutes on a machine of 4 or
       more cores
     - CI's minutes report with the flow's CPU minutes and the total
     - open: the flow is not built
   * - R2-1
     - C moved when F left [8, 119] but lands 121 away, so a crossing can land outside the window and C
       toggles at every band edge
     - high
     - C moves only when the integral leaves its window and lands one stored step away (as revised by
       DR-26)
     - logic bench case drift_band_edge
     - closed: carries at 119, 121 and 123 LSB move C once each way with lock held (logic bench,
       build/try/logic2-8)
   * - R2-2
     - a slip window opened on REFCK's rising edge samples DIV in its synchroniser's aperture and can
       count 31 or 33 with no slip
     - medium
     - the in-lock window opens and closes on REFCK's falling edge, about 2 ns from DIV's edge
     - separation of the window from DIV's edge over M and corners
     - open: the falling-edge window is in the logic, the separation is not checked (pending row
       slip_window_separation)
   * - R2-3
     - Kp 8 and Ki 1/2 for 64 cycles cannot pull in 2 ns of phase and a 0.8 % residual (a limit cycle of
       about 1.3 ns)
     - high
     - replaced by the count-based acquisition of DR-25
     - as DR-25
     - closed (with DR-25): lock_us 1.573 / 1.765 / 1.469 us at tt / ss / ff (model bench, whole CI run on
       a clean clone of commit 171e639), worst over M, starting phase and count residual
   * - R2-4
     - Kp 8 for 32 cycles after each C move gives about 24 ps peak-to-peak while lock is shown
     - high
     - tracking gains stay across a C move
     - logic bench case drift_band_edge; a model run across a carry at every corner within 10 ps
     - closed: carry_pe_pp_ps 8.54 / 9.34 / 7.42 ps at tt / ss / ff across a coarse carry (model bench,
       whole CI run on a clean clone of commit 171e639); the margin at ss is 0.66 ps
   * - R2-5
     - no figure judges the transistor divider at any M other than 16, the extension for 12-15 or the
       retimer's aperture
     - medium
     - the divider bench divides every M at M x 250 MHz and counts in counting mode at every corner;
       project rows divider_counts and divider_cases; planted fault divider_extension_bit
     - ``divider`` bench wrong_counts and cases
     - open: the divider bench divides every M with 0 wrong at tt, ss and ff, and the divider_extension_bit
       fault catches at every corner (whole CI run of commit d67b614), but the 1.0 GHz counting case cannot
       be driven at tt and ff (pending row divider_cases)
