# Azorq

Azorq is a quadrature all-digital PLL for the receive clocks of four 6-9 Gb/s serial lanes on ASAP7
(pre-layout, predictive low-threshold FinFET models). From a 250 MHz reference it delivers four phases
(0, 90, 180 and 270 degrees) at 3.0-4.5 GHz, M = 12..18, to the half-rate data and edge samplers, on a
0.70 V +-5 % supply from -40 to 125 C. A ring DCO's range spreads more than twofold over corners, so its
code is not found by sampling it at maximum frequency, which would outrun the counters at the fast
corner. The loop counts the divided DCO against the reference at full load (C = 31) and at midscale
(C = 16), fits the line of period against coarse code in fixed point, writes the code for M and corrects
it by a secant count. It then locks with a bang-bang proportional-integral loop, whose proportional path
is a switched load of the DCO driven straight from the phase detector's latch.

```
 REFIN --50R--[refrx]--REFCK------------+-----------------------------------------> logic clock (250 MHz)
                                        v
        DIVR/DIVRB ----------> [bbpd: StrongARM + SR latch] --UP/UPB--+--> [logic: integral path, estimator,
            ^                                                         |     sequencer; SystemVerilog]
   [retimer, clocked by a ring phase]              proportional bank <+       |  R[1:0] C[4:0] F[6:0] EN
            ^                                                                 v  (two inverters of ours)
 [divider: 4 TSPC 2/3 + extension, /M; /16 counting] <--P1-- [dco: 4-stage pseudo-differential ring] M[4:0]
     | DIV (f/M), DIV4 (f/4 counting) --> logic           | P0  P2  P4  P6 (0/90/180/270)
                                                   [obuf x4, trimmed falling edge] --> CK0 CK90 CK180 CK270
                                                              |  (20 fF spine each)
                                   [dcd: mux of CK*, 2nd-order RC against RC of VDD/2, StrongARM] --> logic
```

## Results

Each figure comes from the named bench of `signoff run signoff/azorq.toml` (the whole run that
`make test` makes) and is marked as schematic (transistors in ngspice on the kit's BSIM-CMG models, with
estimated wire loads and every junction by the rule of Azorq device geometry), model (the behavioural
loop of model/, fitted to the transistor blocks at the same corner) or RTL. No layout is drawn, so no
figure is extracted. The figures come from one whole CI run (`.ci/run`) on a clean clone of commit
171e639, whose verdict was SIGNOFF OPEN, every failing item in signoff/pending and the three planted faults caught, but for the duty and model-agreement rows, which come from the whole CI run on a clean clone of commit 7da7e7a (the duty deck without its idle comparator, the whole top at xtrtol 2; same verdict), where every other figure of this table read the same. The quadrature and duty figures are the worst of 8 fixed seeds
of threshold mismatch (15 mV over the square root of the fin count). The jitter figure is an estimate
from simulated sensitivities and device noise (the noise budget), not random jitter of a noiseless run.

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

Row 7 is read from interpolated crossings at the detector's pins. The settling run starts 15 ps late and
again 15 ps early. At tt the lock flag rose at cycle 160 from both starts, one window later than the
project's bar of 120 (pending rows settle_flag and settle_flag_early); ss and ff flag at 120. The
agreement compares the whole top's ten cycles after a +8 LSB step with the model's, both at Ki 1/4 LSB,
part by part: the jump, each proportional step and the integral's slope, with the cycle of each
required equal. At ss the proportional step falls in the cycle where F crosses the fine bank's largest
binary transition (95 to 96), and it reads 0.470 MHz on the whole top against 0.661 MHz on the model
(pending row model_agreement). The DCO's steps read 4.3 % high 0.5 ns after their change at ff
(dco_settling, pending). The divider's counting case at 5.5 GHz cannot be driven at ss, where the
ring's fastest code runs at 4.853 GHz in the divider bench's own probe.

Every bench loads the ring's nodes as the chip does: the buffers' input stage (or the DCO's dummy of
it) on P0, P2, P4 and P6 and the divider's on P1. The stretch rows gate nothing and are printed with
their figures: jitter of at most 3.5 ps, at most 10 ps peak-to-peak with 5 mV of 1 MHz supply ripple
(model.ripple_pp_ps), and the range and quadrature rows with every wire load doubled (dco bench and
quad bench at wire = 2). In the same run the jitter estimate is 0.64 ps (limit cycle 0.55, sigma-delta 0.26, DCO thermal 0.19, reference 0.08, BBPD 0.04, DCO flicker 0.03, buffers 0.02 ps), the ripple case 11501, 16692 and 10258 ps at tt,
ss and ff (the loop does not track 5 mV at 1 MHz), and with doubled wires the slowest code is at most
2.507 GHz (ff), the fastest at least 4.628 GHz (ss) and the worst quadrature 1.154 ps (ss) (Azorq wire
doubling). The run took 90.7 wall minutes on 8 cores and
397.6 CPU minutes, faults included (33.2), against 30 and 200 (ceiling 240): the loop bench (43-64 a
corner, its whole top now carrying the four twelve-inverter buffers), the quad bench (9-17 a point, six
points) and the duty bench (11-17) are over their lines, as signoff/pending says. On an 8-core machine
at 2.0 GHz the same benches (whole CI run on a clean clone of commit 0dda21b) took 1.7 to 2.0 times
those CPU minutes, the loop bench at tt and ff and the quad and duty benches at ff ran past their
time-outs, and the run ended SIGNOFF FAIL after 135 wall minutes. On the same machine the whole CI run on a clean
clone of commit 661323d, with longer time-outs, the early settling run in a bench of its own and the faults at tt,
ran every bench to its end with the same figures, but its spec check alone took 134 minutes, past CI's 120; the
loop bench at ff took 105 (Azorq design failures, Whole run). With the whole top at xtrtol 2, the whole CI run on a clean clone of commit 7da7e7a on an 8-core machine of the faster kind took 67.4 wall minutes and 365.7 CPU minutes (spec check 61.4 minutes, faults 10.5 CPU minutes, loop bench 38.2, 32.1 and 46.5 a corner), SIGNOFF OPEN; it was not rerun on the 2.0 GHz machine, and the CPU minutes stay over 200 and 240 (pending row ci_minutes). Block figures with their runs are in the design notes under doc/blocks. The whole
transistor loop (`make loop-full`) was last run on an earlier DCO and buffer (Azorq loop, Whole loop).

## Commands

| command | what it does |
|---|---|
| `make` | builds the logic for co-simulation (Verilator through ngspice's d_cosim) and the model's oscillator (OpenVAF), then runs the loop bench at tt |
| `make test` | the test command: builds everything from source, runs the pytest tests of the measurement scripts, then `signoff run` whole on every configuration in signoff/ |
| `make loop-full CORNER=X` | the whole loop on transistors with the logic in co-simulation, from preset codes to settled lock at corner X (too long for CI) |
| `make logic-sta` | the logic synthesised by yosys on the kit's slow libraries and timed by OpenSTA at a 5 % derate, no placement: the sign's half-cycle path and the full-cycle paths (outside CI; the flow bench is not built) |
| `make duty-sar` | the duty SAR in co-simulation (d_cosim) on the transistor buffer, spine and detector at tt, one phase from its first decision to its kept code (about 28 CPU minutes, outside CI) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (slow and cold, fast and hot at low supply), outside CI |
| `signoff sim signoff/azorq.toml BENCH --corner X` | one bench at one corner, while designing |

`.ci/run` installs what the project uses (Debian packages and requirements.txt), fails at once if the
kit or a tool is missing, runs `make test`, prints signoff/pending, and prints the CPU minutes that every
bench printed of itself at every corner (getrusage of the bench and its children) against the bench's
line in the plan, with the reason from signoff/pending for any excess, and the whole run's CPU minutes
against the aim of 200 and the ceiling of 240, and its wall minutes against 30 on 8 cores.

## Requirements

- `signoff`, the machine's tested sign-off command (`signoff help`). Its last line is the verdict, and
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with OSDI and XSPICE (d_cosim), Verilator, Icarus Verilog, OpenVAF and Yosys with
  read_slang.
- The ASAP7 kit under $PDK_ROOT, and OpenROAD-flow-scripts under $FLOW_HOME for the logic's flow.
- Python 3.11 with the packages of requirements.txt (numpy, scipy, matplotlib, pytest).

## Folders

| folder | contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block (refrx, bbpd, dco, divider, obuf, dcd) and the loop top, azorq.sp |
| rtl/ | the logic in SystemVerilog, with its Verilator bench, Icarus reset test and co-simulation check in rtl/tb/ |
| model/ | the behavioural loop: Verilog-A DCO, XSPICE divider and phase detector, the logic through d_cosim |
| benches/ | the benches that signoff/azorq.toml names |
| tools/ | the measurement and plot scripts (product code, tested in tests/) and the CI's minutes report |
| signoff/ | azorq.limits.toml (the specification's rows, an unchanged copy of the locked file), azorq.toml (cells, benches, faults), pending |
| doc/ | the datasheet, the review table, design failures, design notes of each block (blocks/) and plots (img/) |
| tests/ | pytest tests, cases/ (inputs written for them), faults/ (planted faults as patches) |
| mk/ | make rules of the logic and the model, included by the Makefile |
