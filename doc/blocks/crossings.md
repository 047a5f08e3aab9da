# Crossings

The sign-off corners pair slow devices with heat and low supply, and fast devices with cold and high
supply. The specification's ranges allow other pairings, so each block's shortest bench is run once at
four crossings outside CI: slow and cold, fast and hot at low supply, and the passives at the opposite
extreme to the transistors. The runs are made by `make -j2 crossings`, which writes one log a run in
build/crossings/ and prints each verdict. `signoff sim` accepts rscale and cscale in `--at` like any
parameter of the corner, so the passives crossings need no other tool.

| crossing | process | temperature | supply | rscale, cscale | options of `signoff sim` |
|---|---|---|---|---|---|
| ss_cold | ss | -40 C | 0.665 V | 1.2 | `--corner ss --at temp=-40` |
| ff_hot_low | ff | 125 C | 0.665 V | 0.8 | `--corner ff --at temp=125 --at vdd=0.665` |
| ss_passives_low | ss | 125 C | 0.665 V | 0.8 | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| ff_passives_high | ff | -40 C | 0.735 V | 1.2 | `--corner ff --at rscale=1.2 --at cscale=1.2` |

Each run is `signoff sim -j 1 signoff/azorq.toml BENCH` with those options, where BENCH is dco, divider,
frontend or outputs. Every figure below is from the schematic. The frontend, divider and outputs tables
come from one run of `make -j4` on their twelve logs at commit b163523 (the bbpd with its memory
removed, and the divider and outputs benches replaying the ring's measured waveform at the crossing).
The minutes are those of one core with up to eight other runs on the machine. The logs of that run
(build/crossings/) are no longer kept, so the tables below cannot be checked against them.

These tables predate the junction values on every device, the 20 nm receiver and buffer legs, the
divider's matched output stage and the re-centred DCO. On those netlists only two crossings have been
run, each bench alone: the frontend bench at ss_cold (every row met, hysteresis 97.2 mV;
build/try/front-final-ss-cold) and at ff_hot_low (every row met, hysteresis 52.3 mV; build/try/outputs-31),
and the outputs bench at the same two crossings before the DCO's final netlist (every row met that is
met at the corners, obuf_rise_shift 5.31 ps at ss_cold; build/try/outputs-26, -27).

## frontend

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | row |
|---|---|---|---|---|---|
| refrx_hyst_mv | 99.6 | 51.1 | 54.5 | 87.9 | 50-100 |
| refrx_delay_ps | 29.3 | 23.3 | 29.3 | 21.4 | at most 50 |
| bbpd_offset_ps (after DN decisions) | +0.125 | -0.125 | +0.375 | -0.375 | within 1 |
| bbpd_offset_late_ps (after UP decisions) | +0.125 | -0.125 | +0.375 | -0.625 | within 1 |
| bbpd_offset_alt_ps (alternating) | +0.25 | -0.25 | +0.25 | -0.75 | within 1 |
| bbpd_wrong | 0 | 0 | 0 | 0 | 0 |
| bbpd_tres_ps | 86.0 | 55.5 | 77.6 | 52.1 | at most 150 |
| bbpd_ck_up_ps | 60.0 | 41.7 | 57.6 | 38.6 | at most 100 |
| minutes | 4.9 | 4.6 | 9.5 | 9.5 | |

Every frontend row is met at the four crossings. At that commit the receiver's feedback devices were
21 nm, lengthened after an earlier ss_cold run showed 101.1 mV of hysteresis (22 nm left 49.7 mV at
ff_hot_low), and that case is kept as the row refrx_hysteresis_cold. They are now 20 nm devices in
20:4 and 4:1 fin ratios (refrx note), which gave 97.2 mV at ss_cold in the runs named above. The earlier detector missed its offset and its 1 ps
decision at ss_passives_low, as it did at ss; the revision without memory meets both.

## outputs

On the buffer of commit 2bf591d, the detector of commit adfa921 and the benches' loads of commit 2cc4bc2
(`make -j2 crossings CROSSING_BENCHES=outputs`, run folders beside the logs in build/crossings/):

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | row |
|---|---|---|---|---|---|
| ring frequency (GHz) | 4.119 | 3.889 | 4.007 | 3.975 | |
| obuf_duty_t16_min_pct / max | 50.09 / 50.13 | 49.76 / 49.82 | 45.54 / 45.59 | 54.97 / 55.01 | 47-53 |
| obuf_duty_t0_pct / obuf_duty_t31_pct | 56.95 / 43.74 | 54.37 / 45.35 | 49.59 / 41.75 | 62.75 / 47.36 | |
| obuf_trim_up_pct / obuf_trim_down_pct | 6.82 / 6.39 | 4.55 / 4.47 | 3.99 / 3.84 | 7.74 / 7.66 | at least 5 each |
| obuf_lsb_pct | 0.430 | 0.304 | 0.260 | 0.523 | at most 0.4 |
| obuf_rise_shift_ps | 0.002 | 0.012 | 0.002 | 0.014 | at most 0.5 |
| obuf_power_mw | 0.232 | 0.257 | 0.222 | 0.326 | |
| dcd_wrong | 0 | 0 | 6 | 0 | 0 |
| dcd_error_pct (worst input) | -0.22 | -0.11 | -0.56 | -0.11 | |
| dcd_ripple_mv | 0.069 | 0.372 | 0.337 | 0.088 | at most 0.5 |
| cpu_minutes | 1.93 | 2.02 | 1.78 | 2.02 | |

Every crossing misses a buffer row; the rising edge holds at all four. The buffer's falling edge is a
resistor ramp into MOS capacitance, so its delay follows R times the gate capacitance, while the rising
edge follows the transistors alone. At the corners the two move together (R at 1.2 with the slow cards,
0.8 with the fast ones). At ss_passives_low the fall comes early: the untrimmed duty is 45.5 %, the
weakest code reaches only 49.6 % (the trim would stop at its rail with the trim error raised, 0.4 % of
duty short of 50 %) and the span is under 5 %; there the detector also decides 6 inputs wrong, its own
low-pass following the passives. At ff_passives_high the fall comes late: 55.0 % untrimmed and a 0.52 %
step. The temperature crossings move the ramp against the chain too (span 4.5 % at ff_hot_low, step
0.43 % at ss_cold). A falling edge whose delay tracks the rising chain's devices, with the trim as a
fraction of it, would remove the passives from the duty (pending row crossings).

On commit 11ac5eb (the ramp buffers of commit 9b423e3 and the detector's reference at 0.498 VDD) the
same runs gave every row met at the two temperature crossings, and at the passives crossings a span of
4.10 / 3.93 % at ss_passives_low and a 0.555 % step at ff_passives_high.

## divider

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | row |
|---|---|---|---|---|---|
| wrong_counts | 0 | 0 | 0 | 0 | 0 |
| cases | 8 | 8 | 8 | 8 | at least 9 |
| retime_margin_ps | 71.1 | 81.7 | 71.4 | 84.4 | |
| delay_ps (M = 16) | 62.3 | 44.9 | 61.0 | 40.6 | |
| divr_duty_min_pct | 33.33 | 33.33 | 33.30 | 33.35 | |
| minutes | 6.1 | 6.3 | 4.2 | 4.5 | |

The divider counts right in every case that the ring reaches at all four crossings, including
ff_passives_high, where the earlier bench stopped in the divider's flops at -40 C. The bench of that
commit had a counting case at 1.0 GHz, below the ring's slowest code, so the cases row failed there as it
did at the corners then. The present bench counts at the ring's slowest code instead, and has not been
run at the crossings.

## dco

The dco bench's crossings were run on the DCO as it stood between commits 360f8a6 and 99f9116, before
the present netlist of commit 1861538, and none has been run since. The bench was stopped after 19.6 minutes at ss_cold, in its coarse
table, with two points running at once; it had printed fmin_ghz = 1.080 and fmax_ghz = 6.273 (wire = 2:
1.075 and 5.908) from its probe, which cover 3.0-4.5 GHz. Its ff_hot_low run was stopped unfinished for time. Its two passives crossings were started with `make -j4
build/crossings/dco-ss_passives_low.log build/crossings/dco-ff_passives_high.log` and stopped unfinished
after about 35 minutes, in their coarse tables. Their probes had printed fmin_ghz = 1.337 and
fmax_ghz = 7.300 at ss_passives_low (wire = 2: 1.330 and 6.929) and 1.912 and 10.618 at
ff_passives_high (wire = 2: 1.902 and 10.049), so the range covers 3.0-4.5 GHz at both. The band
overlap, coarse step and duty at these crossings have no figure.

