# DCO (analog/dco.sp)

Four-stage pseudo-differential ring with cross-coupled keepers, eight phases at 45 degrees, tuned by
range (drive), coarse, fine and proportional banks. Port order and meaning as in Azorq architecture,
Blocks and ports. Figures below are from the schematic (transistors, BSIM-CMG ASAP7 lvt), bench `dco`
(`python3 benches/dco.py` under `signoff sim signoff/azorq.toml dco --corner X`), unless marked.

## Measured first: the bare ring (task: size the banks from the ring's own speed)

Bare 4-stage ring, main inverters nfin = 3, keepers nfin = 1, l = 20 nm, every node loaded by the
standard input stage (2/2 fins) and 0.15 fF of wire; extra ideal load per node as given. Scratch deck,
1 ps step, period from P0 rising edges 4..10:

| corner | extra load 0 fF | extra load 4 fF (x cscale) | supply sensitivity, 0 fF | supply sensitivity, 4 fF |
|---|---|---|---|---|
| tt | 24.1 GHz | 4.68 GHz | 29.1 MHz/mV | 7.4 MHz/mV |
| ss | 17.7 GHz | 2.81 GHz | 25.2 MHz/mV | 4.9 MHz/mV |
| ff | 31.2 GHz | 7.85 GHz | 28.3 MHz/mV | 10.5 MHz/mV |

Spread over corners, ff over ss: 1.76x bare, 2.8x with the 4 fF load (the ideal load scales by cscale).
Supply sensitivity of the bare ring scaled to 4 GHz: about 6.3 MHz/mV at tt, already twice the 3 MHz/mV
budget before any starving.

From the tt pair the ring's own node capacitance is about 1 fF at nfin = 3 (period 41.5 ps + 43 ps/fF):
the banks and a fixed load carry most of the node capacitance, and the drive sets the power, not the
frequency (power is nearly the same at every coarse code of a range).

## Ring as built

- Main inverters nfin = 48, keepers nfin = 16 (one third: keeps P and N apart, costs about 30 % in speed),
  l = 20 nm; every PMOS source on the starved supply VR. A fixed 19 fF per node sets the band.
- Range R: thermometer-decoded PMOS header legs from VH to VR: base 14 fins (R = 0), +8 (R >= 1),
  +19 (R >= 2), +120 (R = 3); master enable switch 300 fins; VR decoupled by 0.5 pF. Binary legs were
  tried first and gave only 1.36x over the four ranges (Azorq design failures, DCO, item 3).
- Coarse C: per node, capacitor 2^k x 1.35 fF in series with a switch of 2^k x 4 fins to VSS (junction
  the same fraction of every bit, R_on C about 2 ps for every bit); coarse step 1.306 fF (1.35 fF in
  series with the off junction of 4 fins, 11.3 aF a fin measured by AC analysis at tt).
- Fine F: per node, Cs from the node to a 2 fF plate that an 8-fin switch shorts to VSS (R_on (Cq + Cs)
  about 1.5 ps); step Cs^2/(Cs + Cqt) with Cqt = 2 fF + 8 x 11.3 aF, drawn binary from 10.82 aF (LSB,
  Cs = 0.1559 fF) to 692 aF (Cs = 1.598 fF).
- Proportional: the same cell with a 2-fin switch (gate load on the BBPD latch kept small), step
  5.41 aF (half a fine LSB), switched by UPB (UP = 1: load off, higher frequency). UP carries a dummy
  gate of the same 16 fins so that the latch sees equal loads.
- Drawn fine-to-coarse ratio: 128 fine LSB = 1.06 coarse steps, i.e. 120.75 fine LSB per coarse step
  (the logic's RATIO = 121). Measured at the code nearest 4 GHz: 1.084 (tt); the switches' finite
  on-resistance still shortens the coarse step by a few % more than the fine step, at every range alike.
- EN = 0: master switch off, VR pulled to VSS, P0 held low by a 2-fin NMOS: all nodes low. On EN
  rising, P0 is released as VR rises, so the ring starts in its differential mode.
- Dummies: the standard input stage (2/2 fins) on P3, P5, P7.
- Phase order: P(k) lags P0 by k x 45 degrees (measured: P1 lags P0 by 45.0 degrees at every range).
  P0 = stage-1 P input, P4 its complement; P0/P2/P4/P6 are 0/90/180/270.
- Devices: 162 transistors (26 in the top: decoding, header, enable, dummies; 4 x 8 in the stages;
  8 x 13 in the bank cells) and 34 ideal capacitors per bank-cell set plus decoupling.

## Bench figures (schematic)

Bench: probe of each range's ends, then a table of every range at C = 0..31 for F = 0 and F = 127
(UP = 0), then detail at the code nearest 4 GHz (UP toggled 3 times, DCO supply -5/+5 mV twice).
Largest step 4 ps (against 1 ps: frequencies within 0.1-0.7 %, differences within 0.2 %). Second cut
(8-fin fine switches, 4-fin coarse units); command `signoff sim signoff/azorq.toml dco --corner X`.

| figure | tt | ss | ff | tt wire=2 | ss wire=2 | ff wire=2 |
|---|---|---|---|---|---|---|
| fmin_ghz (R0, C31, F127, UP0) | 1.510 | 0.905 | 2.629 | 1.490 | 0.893 | 2.595 |
| fmax_ghz (R3, C0, F0, UP1) | 8.427 | 5.184 | 13.45 | 8.194 | 5.027 | 13.13 |
| overlap_min_pct | 2.45 (R2) | 2.48 (R2) | 1.17 (R2) | 2.54 (R3) | 2.18 (R2) | -0.03 (R2, C = 1) |
| range_overlap_min_pct | 54.2 | 62.1 | 45.0 | 51.8 | 59.2 | 43.1 |
| code nearest 4 GHz (R, C, F) | 2, 12, 64 (4.010 GHz) | 3, 7, 64 (3.983 GHz) | 0, 11, 64 (3.987 GHz) | 2, 11, 64 | 3, 6, 64 | 0, 10, 64 |
| kf_mhz_per_lsb there | 0.863 | 1.019 | 0.842 | 0.871 | 1.026 | 0.836 |
| kf worst within 10 % of 4 GHz | 1.39 | 1.22 | 0.96 | 1.32 | 1.16 | 0.97 |
| dfp_mhz there | 0.391 | 0.456 | 0.437 | 0.397 | 0.458 | 0.369 |
| ksup_mhz_per_mv there | 8.97 | 8.36 | 8.62 | 9.02 | 8.39 | 8.68 |
| power_mw there (DCO supply) | 0.610 | 0.680 | 0.443 | 0.611 | 0.680 | 0.444 |
| measured fine/coarse ratio there | 1.084 | 1.087 | 1.128 | 1.087 | 1.078 | 1.080 |

Least band overlap per range (%), R0/R1/R2/R3: tt 3.7/3.8/2.4/3.1; ss 3.6/2.5/2.5/3.9; ff 2.1/2.3/1.2/2.0.
Median overlap over all codes is about 5 % at tt and ss (fine span about 1.08 coarse steps, flat over
ranges, median about 5 % at ff too); the least values sit at carries (C = 7 -> 8 at ss and ff, range 2)
and at the first codes of a range (ranges 1-3, C = 0 and 1, possibly the ring supply VR still settling
after the range change), 2.5-5 % below the median. Per range at tt (GHz, span F = 127 at C = 31 .. F = 0 at C = 0; largest deviation of the
period from the estimator's line through C = 16 and C = 31): R0 1.51-3.44, 0.07 %; R1 1.97-4.44, 0.13 %;
R2 2.66-5.94, 0.30 %; R3 3.85-8.43, 1.1 %.

First cut, for comparison (2-fin fine switches, 2-fin coarse units): overlap_min_pct -16.4/-16.8/-17.4
at tt/ss/ff (range 3), measured ratio 1.018/0.916/1.059, kf 0.80/0.84/0.86 MHz/LSB.

Bench wall time (signoff runs the corner and its wire = 2 row side by side, one core each): tt 494 s,
ss 644 s, ff 413 s.

## Unmet and why

- band_overlap is met at every corner (tt 2.45 %, ss 2.48 %, ff 1.17 %), but under the +3 % aimed at,
  and ff with wire = 2 (not a limits row) reads -0.03 % at range 2, C = 1 (second code after a range
  change). The median over all codes is about 5 %; the drawn ratio 1.06 leaves 6 % at best, about 1 %
  goes to the scatter of the measurement (4 ps step) and 2.5-5 % to single codes at carries and range
  starts. Next: lengthen RANGE_SETTLE (1.5 ns) and check whether the range-start
  dip is the bench's; check the carry dip at a 1 ps step.
- The measured fine span (1.08-1.13 coarse steps at the 4 GHz code) is above the drawn 1.06: the coarse switches' finite
  on-resistance shortens the coarse step a little more than the fine step. The logic's carry is
  frequency-continuous by the drawn ratio, so a carry lands about 3 % of a coarse step (about 3-4 fine
  LSB) off; the integral path absorbs it.
- Supply sensitivity 8.4-9.0 MHz/mV against 3: a PMOS header in triode (gate at VSS) starves the ring but
  does not regulate it; the ring's current still follows VDD. Next: a header biased from a
  supply-independent current (beta multiplier) or a replica-biased source follower; not attempted in
  this cut or the second.
- Power 0.6-0.7 mW at 4 GHz, far below the 6 mW budget; the phase-noise row (-95 dBc/Hz at 1 MHz) probably
  needs a ring of about 3-5 mW (ring figure of merit near -160 dBc/Hz): scale every width and capacitor
  by about 5 (device count unchanged).
- Range: fmax at tt (8.4 GHz) and ff is far above the 5.5 GHz divider limit; the logic's clamp at the
  5.0 GHz floor code (DR-6) is what keeps the loop off those codes.

## Plot

doc/img/dco_tuning_tt.png: band of every coarse code (F = 0 top edge, F = 127 bottom edge) per range
at tt, transistors; made by `python3 tools/azq/plot_dco.py RUN/dco_tables.json doc/img/dco_tuning_tt.png`
from the tt run of the bench, second cut (RUN = build/signoff/azorq.sim.dco/spec/dco/tt).

## Not run

Phase noise, start-up time after EN rising, the EN-low state in a transient, quadrature under mismatch
(other benches or not yet run); no supply-independent header bias was tried.
