# Azorq

Azorq is a quadrature all-digital PLL for the receive clocks of four 6-9 Gb/s serial lanes on ASAP7
(pre-layout, predictive low-threshold FinFET models): 250 MHz in, four phases (0, 90, 180, 270 degrees)
at 3.0-4.5 GHz out, M = 12..18, for the half-rate data and edge samplers. Supply 0.70 V +-5 %,
-40..125 C.

Its technique is two-point frequency estimation. A ring DCO's range spreads more than twofold over
corners, so instead of sampling it at maximum frequency (which outruns the counters at the fast corner)
the loop counts the divided DCO against the reference at full load (C = 31) and at midscale (C = 16),
fits the line of period against coarse code in fixed point, writes the code for M, corrects it once by a
secant count, and then locks with a bang-bang proportional-integral loop whose proportional path is a
switched load of the DCO driven straight from the phase detector's latch.

```
 REFIN --50R--[refrx]--REFCK------------+-----------------------------------------> logic clock (250 MHz)
                                        v
        DIVR/DIVRB ----------> [bbpd: StrongARM + SR latch] --UP/UPB--+--> [logic: integral path, estimator,
            ^                                                         |     sequencer; SystemVerilog]
   [retimer, clocked by the ring phase]            proportional bank <+       |  R[1:0] C[4:0] F[6:0] EN
            ^                                                                 v  (two inverters of ours)
 [divider: 4 TSPC 2/3 + extension, /M; /16 counting] <--P1-- [dco: 4-stage pseudo-differential ring] M[4:0]
     | DIV (f/M), DIV4 (f/4 counting) --> logic           | P0  P2  P4  P6 (0/90/180/270)
                                                   [obuf x4, trimmed falling edge] --> CK0 CK90 CK180 CK270
                                                              |  (20 fF spine each)
                                   [dcd: mux of CK*, 2nd-order RC against RC of VDD/2, StrongARM] --> logic
```

## Results

Every figure names the run that made it and whether it comes from the schematic (transistors, ngspice
with the kit's BSIM-CMG models, estimated wire loads) or the model (the behavioural loop of model/, fitted
to the transistor DCO at the same corner). "CI" is `signoff run signoff/azorq.toml` as `make test` runs it;
`signoff sim signoff/azorq.toml BENCH --corner X` runs the same bench alone. The sign-off verdict of this
state is SIGNOFF OPEN: the rows and parts in signoff/pending are not met or not built yet.

| row (specification) | bar | tt | ss | ff | run, source |
|---|---|---|---|---|---|
| 1. range low, fmin_ghz | <= 3.0 GHz | 1.509 | 0.905 | 2.628 | dco bench, schematic |
| 1. range high, fmax_ghz | >= 4.5 GHz | 8.420 | 5.179 | 13.62 | dco bench, schematic |
| 1. coarse bands overlap, overlap_min_pct | >= 1 % | 2.58 | 2.92 | 2.92 | dco bench, schematic |
| 2. estimate error, est_err_pct (worst M) | <= 3 % | 0.80 | 0.71 | 0.40 | model bench, model |
| 3. lock time, lock_us (worst M) | <= 2 us | 1.921 | 1.841 | 1.765 | model bench, model |
| 4. jitter | <= 4.5 ps | not estimated | | | pending |
| 5. quadrature | <= 2.5 ps | not built | | | pending |
| 6. duty after trim | 50 +- 1.5 % | not built | | | pending |
| 7. phase error in lock, pe_pp_ps | <= 10 ps | 8.08 | 9.12 | run stops | loop bench, schematic |
| 8. power, power_mw | <= 16 mW (tt) | 0.65 | (0.93) | | loop bench, schematic |
| lock on transistors, typical (locked) | 1 | 1 | | | loop bench, schematic |
| lock on transistors, every corner (locked) | 1 | 1 | 1 | run stops | loop bench, schematic |
| model against transistors | <= 20 % | not built | | | pending |
| logic bench: failures, cases | 0, >= 3 | 0, 23 | | | logic bench, RTL |
| reset test: unknown outputs | 0 | 0 | | | reset bench, RTL (Icarus) |
| logic flow: slack, violations | >= 0, 0 | not built | | | pending |
| divider counts (project row) | 0 wrong of 9 | 0 | 0 | 0 | divider bench, schematic |


At ff the loop bench's closed-loop pass stops with "Timestep too small" at its first reference edge, so
rows 7 and lock-on-every-corner have no ff figure; the dco bench's ff column is from a 2 ps largest step.
The figures of the dco (tt, ss), model, divider, logic and reset benches are from a whole `signoff run` on a clean
clone, the dco's ff column from `signoff sim ... dco --corner ff`, and the loop figures from `signoff sim ... loop --corner tt` and `--corner ss` on the same sources as
committed, since the small blocks' last revision landed after that whole run. Design notes with every
bench figure: doc/blocks; the datasheet: doc/datasheet.md.

Not run or not built: see signoff/pending (printed by CI), which lists every row, cell and fault of the
specification that is not met or not built yet, each with its reason.

## Commands

- `make` builds the co-simulated logic (Verilator through ngspice's d_cosim) and the model's
  oscillator (OpenVAF), then runs the closed loop on transistors at the typical corner and prints its
  figures (`signoff sim signoff/azorq.toml loop --corner tt`; about an hour on one core).
- `make test` is the test command: it builds everything from source, runs the measurement scripts'
  tests (pytest) and then `signoff run` whole on every configuration in signoff/. `.ci/run` installs
  the Python packages, runs it, and prints signoff/pending and each bench's minutes at each corner.

The project needs `signoff`, the machine's tested sign-off command (`signoff help`): it runs the benches
at the typical, slow and fast corners, holds each figure to the specification's rows, checks the planted
faults and the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list. It also needs ngspice 45 (with OSDI and
XSPICE), Verilator, Icarus Verilog, OpenVAF, Yosys and the ASAP7 kit under $PDK_ROOT.

## Where things are

| folder | what |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block: refrx, bbpd, dco, divider, obuf, dcd; azorq.sp is the loop top |
| rtl/ | the logic in SystemVerilog: sequencer, estimator, counters, integral path, lock detector; rtl/tb/ its benches |
| model/ | the behavioural loop: Verilog-A DCO, XSPICE divider and phase detector, the logic in d_cosim |
| benches/ | the benches that signoff/azorq.toml names: dco, divider, loop, model, logic, reset; frontend (refrx, bbpd) and outputs (obuf, dcd), which no row runs yet |
| tools/azq/ | the measurement scripts (product code; tests in tests/) and the plot scripts |
| signoff/ | azorq.limits.toml (the specification's rows, an unchanged copy of the locked file), azorq.toml (cells, benches, faults), pending |
| doc/ | datasheet, blocks/ (design notes), review.md (review findings and their tests), failures.md, img/ |
| doc/ | the second review of the plan |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (planted bugs as patches) |

Plots: doc/img/dco_tuning_tt.png (tuning curves at tt, schematic), doc/img/lock_model_tt.png (cold start
at tt, model), doc/img/lock_loop_tt.png (closed loop on transistors at tt, schematic).
