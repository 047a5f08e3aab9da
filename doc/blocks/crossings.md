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
frontend or outputs. Every figure below is from the schematic. The outputs and divider runs below were
made with those benches as they stood before they replayed the ring's measured waveforms and took
abstol 1e-9, and they have not been repeated since.

## frontend

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | row |
|---|---|---|---|---|---|
| refrx_hyst_mv | 99.6 | 51.1 | 54.4 | 87.9 | 50-100 |
| refrx_delay_ps | 28.9 | 22.8 | 28.7 | 21.1 | at most 50 |
| bbpd_offset_ps | +0.125 | +0.875 | +1.625 | -0.125 | within 1 |
| bbpd_wrong | 0 | 0 | 1 (+1 ps) | 0 | 0 |
| bbpd_tres_ps | 91.7 | 54.2 | 82.4 | 50.3 | at most 150 |
| bbpd_ck_up_ps | 53.1 | 37.2 | 51.9 | 34.0 | at most 100 |
| minutes | 1.9 | 1.9 | 1.8 | 1.7 | |

The first run at ss_cold stopped, because the receiver's operating point could not be found; the
frontend decks now start from 0 V on every node and leave the first 0.5 ns out. That run then showed
101.1 mV of hysteresis, so the receiver's feedback devices were lengthened to 21 nm (22 nm left 49.7 mV at
ff_hot_low), and the case is kept as the row refrx_hysteresis_cold. The table is from the mended
receiver. At ss_passives_low the detector misses its offset and its 1 ps decision, as it does at ss; both
are listed as open.

## outputs

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | row |
|---|---|---|---|---|---|
| ring code and frequency | R3 C14 F39, 4.023 GHz | R1 C14 F28, 4.005 GHz | R2 C9 F111, 4.014 GHz | R1 C11 F109, 4.014 GHz | |
| obuf_duty_t16_min_pct / max | 49.10 / 49.10 | 48.95 / 48.97 | 48.26 / 48.27 | 49.44 / 49.48 | 47-53 |
| obuf_trim_up_pct / obuf_trim_down_pct | 14.33 / 3.06 | 6.10 / 1.51 | 10.01 / 2.42 | 7.55 / 1.75 | at least 5 each |
| obuf_lsb_pct | 2.04 | 0.73 | 1.28 | 0.94 | at most 0.4 |
| obuf_rise_shift_ps | 4.89 | 0.38 | 1.68 | 0.35 | at most 0.5 |
| dcd_wrong | 0 | 0 | 0 | 0 | 0 |
| dcd_ripple_mv | 0.069 | 0.346 | 0.341 | 0.078 | at most 0.5 |
| minutes | 6.3 | 3.9 | 5.6 | 5.9 | |

The first runs at ss_cold and ss_passives_low stopped in the ring probe, whose window for the fastest
codes was too short for the slow ring; every probed code now gets the window of a 1.2 ns period. The
first run at ff_passives_high stopped in the detector's deck at a 5 ps step, which is now 2 ps. The
ff_hot_low run above was made before both changes, with the detector's deck at 5 ps. At ss_cold the
weakest trim codes leave the rising edge 4.9 ps early (46.4 ps at T = 0 against 51.3 ps at mid code),
because the slow fall leaves OUT far from the rail when the next rise begins; the untrimmed duty holds at
49.1 %. The buffer's trim rows are open at every crossing, as at the corners.

## divider

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | row |
|---|---|---|---|---|---|
| ring span (R0 C31 F127 to R3 C0 F0) | 1.080-6.261 GHz | 2.081-10.790 GHz | 1.337-7.284 GHz | 1.912-10.604 GHz | |
| wrong_counts | 0 | 0 | 0 | stopped | 0 |
| cases | 8 | 8 | 8 | stopped | at least 9 |
| retime_margin_ps | 70.9 | 81.5 | 71.2 | stopped | |
| delay_ps (M = 16) | 62.5 | 45.1 | 61.1 | stopped | |
| R2 margin counting at 5.5 GHz | 50.9 ps | 61.0 ps | 50.7 ps | stopped | |
| minutes | 16.1 | 15.7 | 14.7 | 6.7 | |

At ss_cold the ring reached every M x 250 MHz (in R2 and R3) and 5.52 GHz (R3, C3), at ff_hot_low in R0,
R1 and R2, and the divider counted right in every case at both; 1.0 GHz lies below the ring's slowest code, so the cases row fails as at
the corners. The two passives crossings of the divider were run afterwards with `make -j4
build/crossings/divider-ss_passives_low.log build/crossings/divider-ff_passives_high.log`. At
ss_passives_low the divider counted right in all 8 cases that the ring reaches (1.0 GHz again lies
below its slowest code). At ff_passives_high the ring-and-divider transient stopped with "Timestep
too small" after 6.7 minutes, as the divider bench then did at ff, so that crossing has no figure.
The stop lay in the divider's own flops at -40 C, which the replayed bench
now runs at a 1.5 ps step (Design failures, "The divider bench stopped at ff in the divider's own flops").

## dco

The dco bench (the DCO's own, run as it stands) was stopped after 19.6 minutes at ss_cold, in its coarse
table, with two points running at once; it had printed fmin_ghz = 1.080 and fmax_ghz = 6.273 (wire = 2:
1.075 and 5.908) from its probe, which cover 3.0-4.5 GHz. Its ff_hot_low run was stopped unfinished for time. Its two passives crossings were started with `make -j4
build/crossings/dco-ss_passives_low.log build/crossings/dco-ff_passives_high.log` and stopped unfinished
after about 35 minutes, in their coarse tables. Their probes had printed fmin_ghz = 1.337 and
fmax_ghz = 7.300 at ss_passives_low (wire = 2: 1.330 and 6.929) and 1.912 and 10.618 at
ff_passives_high (wire = 2: 1.902 and 10.049), so the range covers 3.0-4.5 GHz at both. The band
overlap, coarse step and duty at these crossings have no figure.

