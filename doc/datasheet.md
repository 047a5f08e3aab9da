# Azorq datasheet

Azorq is a quadrature all-digital PLL on ASAP7 (pre-layout, nmos_lvt and pmos_lvt). It multiplies a
250 MHz reference by M = 12..18 and delivers four phases at 3.0-4.5 GHz to the half-rate samplers of
four 6-9 Gb/s lanes. The DCO's code for M is found by two-point frequency estimation: the divided DCO is
counted against the reference at full load and at midscale, never at maximum frequency, a line of period
against coarse code is fitted in fixed point, and one secant count corrects the estimate. A bang-bang
proportional-integral loop then holds phase, with its proportional path as a switched load of the DCO
driven straight from the phase detector's latch.

## Operating conditions

| condition | value |
|---|---|
| supply | 0.70 V +-5 % |
| temperature | -40 to 125 C |
| reference | 250 MHz, through a 50 ohm source |
| output | four phases at M x 250 MHz, 3.0-4.5 GHz, each into 20 fF of spine |
| wire loads | 0.15 fF on every local net, 1 fF on every net between blocks |
| passives | ideal R and C, spread 20 % with the corner |
| mismatch | threshold offset of 15 mV sigma per fin over the square root of the fin count |
| devices | ASAP7 low-threshold FinFETs, every gate 20 nm, junction area and perimeter from the fin count (Azorq device geometry) |

The sign-off corners are tt (0.70 V, 25 C, passives x1.0), ss (0.665 V, 125 C, x1.2) and ff (0.735 V,
-40 C, x0.8).

## Ports

The analog top (`.subckt azorq` in analog/azorq.sp) holds the six blocks. Every input that the logic
drives enters it through two inverters.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 0.70 V |
| REFIN | in | 250 MHz reference, from a 50 ohm source |
| EN | in | DCO enable; low holds the ring in a defined state |
| R1..R0 | in | DCO range, four drive ranges |
| C4..C0 | in | coarse code, 0 fastest, 31 full load |
| F6..F0 | in | fine code, 128 codes spanning one coarse step plus 6 % |
| M4..M0 | in | division ratio, 12..18 |
| CNT | in | counting mode: every divider cell divides by 2, DIV4 = f/4 |
| RST | in | divider reset |
| SEL1..SEL0, CHOP, DCLK | in | duty-cycle detector: phase select, input swap and comparator clock (31.25 MHz) |
| TA4..TA0, TB4..TB0, TC4..TC0, TD4..TD0 | in | duty trim of CK0, CK90, CK180 and CK270 (falling edge only) |
| REFCK | out | received reference, the logic's clock |
| UP | out | phase detector sign, 1 when the DCO is late |
| DIV, DIV4 | out | f/M for the slip monitor, f/4 while counting |
| CK0, CK90, CK180, CK270 | out | the four phases |
| DCDOUT | out | duty-cycle detector decision |

The logic top (`azorq_logic`, rtl/) runs on REFCK.

| port | direction | description |
|---|---|---|
| clk | in | REFCK |
| rst_n | in | reset, asserted at once, released on REFCK |
| enable, start | in | loop enable and calibration start |
| m[4:0] | in | division ratio |
| up, div, div4 | in | from the analog top |
| ki_sel[1:0] | in | tracking integral gain |
| preset, preset_r[1:0], preset_c[4:0], preset_f[6:0] | in | start from a given code, for test |
| trim_en | in | run the duty trim (TRIM) after lock |
| dcd_out | in | the duty-cycle detector's decision (asynchronous) |
| dco_en, r[1:0], c[4:0], f[6:0] | out | DCO enable and code |
| cnt, div_rst | out | divider counting mode and reset |
| lock, err_m, err_cal, busy | out | status |
| state[3:0] | out | sequencer state, for test |
| dcd_clk, dcd_sel[1:0], dcd_chop | out | detector clock (REFCK / 8 while the SAR runs), phase select and input swap |
| trim[19:0] | out | duty-trim codes, 5 bits a phase: CK0 in [4:0] to CK270 in [19:15] |
| trim_err, trim_err_phase[3:0] | out | a trim code at a rail, and which phases |

The register block (CTRL, M, STATUS, CODE, GAINS) and the C bring-up code are not built yet, so the logic
is driven through its ports.

## Blocks

| block | job | budget at tt, 4.0 GHz |
|---|---|---|
| refrx | Schmitt inverter behind the 50 ohm source, 50-100 mV of hysteresis | 0.2 mW, 50 fs rms added jitter |
| bbpd | StrongARM clocked by REFCK, sampling DIVR against DIVRB, held by an SR latch | 0.2 mW, resolves within 150 ps at +-1 mV |
| dco | four-stage pseudo-differential ring with rail-to-rail nodes, switched drive slices for the range, binary coarse and fine banks of switched loads and a proportional load on UP, each bit loading all eight nodes alike | 1-4 mW, L(1 MHz) <= -95 dBc/Hz, <= 5 MHz/mV of supply |
| divider | four TSPC 2/3 cells with extension logic for 12..15, counting mode, retimer clocked by a ring phase | 1.0-5.5 GHz at every corner, 1.5 mW |
| obuf (x4) | rising edge: a 32/20-fin input stage, twelve fast inverters and a NAND driver for the last 40-fin PMOS; falling edge: a 1.065 kohm ramp into 5-bit binary switched capacitance (the trim) and a NOR driver for the last NMOS | 0.7 mW each, untrimmed duty 50 +- 3 %, trim +-5 % in steps of at most 0.4 %, rising delay sigma <= 0.3 ps at ss |
| dcd | mux of the four phases, second-order RC against an RC of 0.498 VDD, chopper, StrongARM with a 24-fin input pair | error after chopping <= 0.5 % duty (3 sigma) |
| logic | sequencer, two-point estimator, counters, integral path with sigma-delta, lock detector, duty SAR | reported from the flow, apart from the analog power |

Sizes and block figures are given in the design notes "DCO", "Divider", "refrx", "bbpd", "obuf", "dcd",
"Logic" and "Behavioural model" under doc/blocks.

## Codes

The range R sets the ring's drive in four overlapping ranges of about 2.1x each, so that the union covers
3.0-4.5 GHz at every corner. Within a range the period is close to linear in C, which the estimate
relies on. The fine bank spans 121 +- 2 fine LSB a coarse step, and the fine gain is at most 1.5 MHz/LSB
at 4 GHz (the dco bench read 120.0-122.2 LSB and 0.55-0.87 MHz/LSB over tt, ss and ff in the whole CI
run of commit 29b8d21, schematic). The logic treats C and F as one code, so that C moves only when the
integral leaves the fine window and lands one stored coarse step away. The proportional load of 0.84
fine LSB moves the frequency by 0.3-0.8 MHz (0.61, 0.69 and 0.47 MHz at tt, ss and ff at the code
nearest 4 GHz: dco bench, schematic, whole CI run on a clean clone of commit 171e639).
Reset and ERR_CAL leave the slowest setting (R = 0, C = 31, F = 127), so a divider that drops pulses can
never drive the loop faster.

## Operating sequence

Normal start from enable to lock takes at most 450 reference cycles (1.8 us).

1. Reset holds the logic in OFF with the DCO at its slowest setting.
2. Enable starts the DCO (START), which runs within 5 ns.
3. RANGE chooses the range from counts at C = 31, slowest range first.
4. COUNT C = 31 and COUNT C = 16 count the divided DCO against the reference in the chosen range. No
   count runs above the midscale code, which stays at or below 5.5 GHz at every corner.
5. FIT computes the code for M on the line through the two counts, with one sequential division, and
   the floor code for 5.0 GHz. A code beyond a rail is clamped within one code of it.
6. A count at the estimate corrects the code by secant (CORRECT), repeated once at most, until the
   residual is under 0.8 %. The divider then restarts from a REFCK edge.
7. ACQUIRE closes a proportional-integral phase loop in the logic, with gains halved together on a
   fixed schedule.
8. TRACK holds phase with the DCO's proportional load and the integral path at Ki of 3/64 LSB a cycle
   (ki_sel 0; 2/64, 8/64 and 16/64 at ki_sel 1 to 3), scaled by the fine gain measured for ACQUIRE. The
   integral's fraction reaches F through a first-order sigma-delta at the reference rate. For 48 cycles
   after a carry Ki is 8/64 LSB, and the first sign that has seen the new code trims the integral by
   1 LSB and offsets F by 2 LSB with the sign until the sign first reverses, then by 1 LSB.
9. LOCKED is flagged when no cycle slips over 32 reference cycles, no sign run exceeds 8 and the
   integral is steady.
10. With trim_en high, TRIM runs the duty SAR of each phase after LOCKED: five bits with CHOP low and
    then high, each decision at the third edge of the detector's clock (REFCK / 8), and the rounded
    mean of the two codes, (c0 + c1 + 1) >> 1, is kept. A code that reaches a rail raises the trim
    error and stays at the rail. The four phases take 960 reference cycles plus 2 (3.85 us); lock and
    tracking run on through TRIM, and the codes are kept through a loss of lock at the same M.

Loss of lock (a cycle slip, 32 equal signs in a row, or C and F at a rail) returns the loop to RANGE.
The range and the floor code for 5.0 GHz are fixed by the calibration. A later change of temperature or
supply within the specification's ranges that needs a code beyond C = 0 of that range or below the
floor is therefore a loss of lock, after which the loop calibrates again from the slowest code and the
clocks are off frequency for about 1.5 us until lock returns. Heating from -40 to 125 C after a
calibration at the fast corner (ff, 0.735 V) loses lock in this way at M = 16 to 18, heating at the
slow corner (ss, 0.665 V) at M = 18, and the supply falling from 0.735 to 0.665 V at tt (25 C) at
M = 18; cooling, a rising supply and M = 12 held lock in every case run. Since the loss comes from the
rail check, the rate of the drift should not change it; only the 2 ms drift was run. These figures are RTL: the logic in Icarus around
a DCO whose period follows the schematic DCO's tables at the two conditions of one process, moved
smoothly from the first to the second over 2 ms after calibration and lock at the first; that run is
not part of the logic bench or of CI, and M = 13 and 15 at ff and M = 13 to 15 and 17 at ss were not
run.
A new M while locked rescales the stored line by one count at C = 16 and then takes the secant count.
An M outside 12..18 raises ERR_M and changes nothing else, so a locked loop stays locked. ERR_CAL is
raised only when no range reaches M beyond the count uncertainty. Disable at any step returns to OFF
with every counter idle.

The logic bench checks steps 1 to 10, the SAR with known answers and with a detector offset beyond
the trim's reach; the model bench checks steps 1 to 9. `make duty-sar` runs step 10 on one phase with
the SAR in co-simulation on the transistor buffer, spine and detector at tt (Azorq duty SAR).

## Results

Each figure names the bench of `signoff run signoff/azorq.toml` that makes it and whether it is
schematic (transistors), model (behavioural loop fitted at the same corner) or RTL. The figures come from
the whole CI run on a clean clone of commit 171e639 (verdict SIGNOFF OPEN, every failing item in signoff/pending and the three planted faults caught), but for duty and model agreement, which come from the whole CI run on a clean clone of commit 7da7e7a (the duty deck without its idle comparator, the whole top at xtrtol 2; same verdict), where every other figure of the table below read the same; quadrature and duty are the
worst of 8 fixed mismatch seeds. No figure is from an extracted layout.

| row of the specification | figure | bar | tt | ss | ff | run | source |
|---|---|---|---|---|---|---|---|
| 1. range, low end | dco.fmin_ghz | <= 3.0 GHz | 1.490 | 0.885 | 2.517 | dco bench | schematic |
| 1. range, high end | dco.fmax_ghz | >= 4.5 GHz | 7.638 | 4.857 | 11.845 | dco bench | schematic |
| 1. adjacent coarse bands overlap | dco.overlap_min_pct | >= 1 % | 4.68 | 3.87 | 5.16 | dco bench | schematic |
| 2. frequency error after the estimate | model.est_err_pct | <= 3 % | 0.454 | 0.634 | 0.532 | model bench | model |
| 3. lock time | model.lock_us | <= 2 us | 1.573 | 1.765 | 1.469 | model bench | model |
| 4. integrated jitter, 10 kHz-125 MHz | model.jitter_ps | <= 4.5 ps | 0.64 | | | model bench, noise budget | model estimate |
| 5. quadrature interval error | quad.qerr_ps | <= 2.5 ps | 0.999 | 1.137 | 0.844 | quad bench, 8 seeds | schematic |
| 6. duty after trim | duty.err_pct | <= 1.5 % | 0.476 | 0.748 | 0.288 | duty bench, 8 seeds (run of commit 7da7e7a) | schematic |
| 7. peak-to-peak phase error in lock | loop.pe_pp_ps | <= 10 ps | 1.4 | 1.2 | 1.0 | loop bench, settling run | model DCO and divider, transistor refrx and bbpd |
| 8. power at 4.0 GHz | loop.power_mw | <= 16 mW | 3.90 | | | loop bench, ten cycles | schematic |
| lock, typical corner | loop.locked | 1 | 1 (flag at cycle 160) | | | loop bench, settling run | as row 7 |
| lock, every corner | loop.locked | 1 | 1 | 1 (flag at cycle 120) | 1 (flag at cycle 120) | loop bench, settling run | as row 7 |
| model against transistors | loop.agree_err_pct | <= 20 % | 3.24 | 40.56 (missed) | 7.13 | loop bench, ten cycles at Ki 1/4 LSB (run of commit 7da7e7a) | model against schematic |
| logic bench failures, cases | logic.failures, logic.cases | 0, >= 3 | 0, 67 | | | logic bench | RTL (Verilator) |
| unknown outputs after reset | reset.unknown_outputs | 0 | 0 | | | reset bench | RTL (Icarus) |
| logic setup and hold slack | flow.setup_slack_ns, flow.hold_slack_ns | >= 0 ns | not built | | | flow bench | routed logic |
| logic routing violations | flow.violations | 0 | not built | | | flow bench | routed logic |
| coarse carry down and back up, steps of 118.0 and 124.2 LSB (project row) | model.carry_pe_pp_ps | <= 10 ps | 8.54 | 9.34 | 7.42 | model bench | model |
| settling run's lock flag from 15 ps late and early (project rows) | loop.flag_cycles, settle.flag_cycles_early | <= 120 cycles | 160, 160 (missed) | 120, 120 | 120, 120 | loop bench (late) and settle bench (early), settling run | as row 7 |
| coarse step (project rows) | dco.coarse_step_min_lsb, _max_lsb | 119-123 LSB | 120.5-121.3 | 120.8-122.3 | 120.1-120.8 | dco bench | schematic |
| EN low to the held state (project row) | dco.stop_ns | <= 2 ns | 0.54 | 0.74 | 0.43 | dco bench | schematic |
| divider counts (project rows) | divider.wrong_counts, divider.cases | 0 of >= 9 | 0 of 9 | 0 of 8 (missed) | 0 of 9 | divider bench | schematic |
| buffer duty at mid code, trim span and step (project rows) | outputs.obuf_* | 47-53 %, >= 5 %, <= 0.4 % | 50.35-50.40, +5.64 / -5.47, 0.369 | 48.05-48.09, +5.96 / -5.79, 0.391 | 51.60-51.63, +5.22 / -5.10, 0.346 | outputs bench | schematic |
| buffer rising edge over all trim codes (project row) | outputs.obuf_rise_shift_ps | <= 0.5 ps | 0.004 | 0.002 | 0.011 | outputs bench | schematic |

The settling run raises the lock flag at cycle 120 at ss and ff and at cycle 160 at tt, one window
late (pending). The agreement compares the parts of the response to a +8 LSB step (the jump, each
proportional step, the integral's slope and the cycle of each) on the whole top and on the model, both
at Ki 1/4 LSB; at ss the proportional step is read across the fine bank's transition from 95 to 96 and
misses (pending). The whole transistor loop, from preset codes to settled lock, is too long for CI and
is run by `make loop-full CORNER=X`, and each block's shortest bench at the specification's crossings
by `make crossings`. Their recorded results, failures included, go in the design notes. Every row or
part that is not met or not built stands in signoff/pending with its reason.

## Wire doubling

No analog block is drawn, so the layout margin is stated against the wire load: every wire capacitor
doubled at once (wire = 2), schematic, whole CI run on a clean clone of commit 171e639. The margin is
the distance to the row's bar; the wire = 2 rows are stretch rows (Azorq wire doubling).

| corner | fmin, wire = 1 / 2 (GHz) | margin to 3.0 GHz | fmax, wire = 1 / 2 (GHz) | margin to 4.5 GHz | qerr, wire = 1 / 2 (ps) | margin to 2.5 ps |
|---|---|---|---|---|---|---|
| tt | 1.490 / 1.483 | 1.510 / 1.517 | 7.638 / 7.319 | 3.138 / 2.819 | 0.999 / 1.017 | 1.501 / 1.483 |
| ss | 0.885 / 0.880 | 2.115 / 2.120 | 4.857 / 4.628 | 0.357 / 0.128 | 1.137 / 1.154 | 1.363 / 1.346 |
| ff | 2.517 / 2.507 | 0.483 / 0.493 | 11.845 / 11.425 | 7.345 / 6.925 | 0.844 / 0.843 | 1.656 / 1.657 |

The doubled wires take 3.5-4.7 % off the fastest code, the margin that a drawn ring spends first; the
slowest code and quadrature move little. No margin goes negative.

## Crossings

Outside CI, `make crossings` runs each block's shortest bench at four crossings of the specification's
ranges (Azorq crossings). On the present buffer every crossing misses a buffer row: the untrimmed duty
is 45.5 % with a trim span under 5 % and 6 wrong detector decisions at ss with R and C at 0.8, and
55.0 % with a 0.52 % step at ff with R and C at 1.2, because the buffer's falling edge is an RC ramp
and its rising edge a transistor chain. These stand in the open items (crossings).

## Plots

| plot | made by | source |
|---|---|---|
| doc/img/dco_tuning_tt.png, tuning curves at tt | `python3 benches/dco.py --plot PNG` under the dco bench | schematic |
| doc/img/lock_model_tt.png, cold start at tt, M = 16 | `make model-plot` | model |
| doc/img/lock_loop_tt.png, lock transient at tt | `make loop-plot RUN=DIR` on a loop bench run at tt | settling run: model DCO and divider, transistor refrx and bbpd; ten cycles: schematic |
| doc/img/phase_noise_tt.png, phase noise by source at tt | `noise.plot` on the model bench's noise_budget.json | model estimate from simulated sensitivities and device noise |

The tuning curves come from the dco bench at tt (build/try/prop-1, commit 21ba17e), on the DCO before
its pads and with 2/2-fin stages on the buffers' nodes, about 1.2 % faster at the fastest code than the
present bench reads. The cold start and the lock transient come from the model and loop benches at tt
on a clean export of commit a998082 (build/try/exp-a998082/build/try/final-model-tt and final-loop-tt),
on the earlier DCO and buffer. The phase noise by source is drawn from the model bench at tt of the CI
run named above (build/signoff/azorq/spec/model/tt/noise/noise_budget.json), so its figures are the
ones in the results table.
