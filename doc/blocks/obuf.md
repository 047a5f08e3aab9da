# obuf: phase output buffer

`.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT` (analog/obuf.sp) carries one ring phase to the 20 fF spine.
The four buffers take P0, P2, P4 and P6 and drive CK0, CK90, CK180 and CK270. The trim code T = T4..T0
moves only the falling edge, by a fixed step a code, and leaves the rising (sampling) edge in place. A
higher T gives a lower duty.

## Design

The input stage is the standard 2/2-fin inverter, the load that every ring node sees, followed by a 4/4
inverter (a2). After a2 the last stage's PMOS and NMOS have separate gate paths, and each path holds
one ramp, a node charged through an ideal resistor into gate capacitance.

| path | ramp node | fast edge | slow edge | detector | driver | last stage |
|---|---|---|---|---|---|---|
| rising | q | rises through NQP when IN falls | falls through RQ (18.7 kohm) and NQN when IN rises | y, 24/24 fins | gp, 10/10 | N4P, 28 fins |
| falling | r | falls through NRN when IN rises | rises through NRP and RR (26.5 kohm) when IN falls | x, 3/3 fins | gn, 10/10 | N4N, 24 fins |

When IN rises, r falls at once and the last NMOS turns off, while q ramps down and the PMOS turns on
about one ramp later. When IN falls, q rises at once and the PMOS turns off, while r ramps up and the
NMOS turns on later. Both devices of the last stage are therefore off for about one ramp on each edge,
and the 21 fF of wire and spine holds OUT there. There is no crowbar current, and the rise never sees
the load on r, so the trim does not move it.

The trim is binary PMOS capacitance on r. Bit k is one PMOS of 2^k fins with its gate on r and its
source and drain on a plate ck, which an inverter of the same width drives to the inverse of Tk. With
the plate at VDD the device stays inverted over the whole rise of r up to x's threshold and adds its
gate capacitance. With the plate at VSS it stays off and adds only its overlap. Every code step is the
same device type switched the same way, so the falling delay is linear in the code, about RR times
the gate capacitance of one fin, 0.91 to 0.95 ps a code. At mid code (T = 16) the ramp of r matches
the ramp of q, and RQ sets that match.

Both ramps are set by ideal R and gate capacitance, so the untrimmed duty moves little with the corner.
The step also holds within 5 % over tt, ss and ff, although R spreads 20 % either way. The kit's slow
and fast cards carry thicker and thinner gate oxide (EOT 1.25 and 0.75 nm against 1.0 nm), and the
sign-off corners pair them with R at 1.2 and 0.8, so R times the gate capacitance moves little. The
passives crossings pair them the other way (see Crossings).

| device | fins | reason |
|---|---|---|
| N1P / N1N | 2 / 2 | standard input stage, as the divider's and the ring's dummies |
| N2P / N2N | 4 / 4 | drives the four ramp devices |
| NQP / NQN, NRP / NRN | 4 each | fast edges of q and r at every code; the ramp resistor sits beside the slow device |
| RQ | 18.7 kohm | centres the untrimmed duty at T = 16 |
| RR | 26.5 kohm | about 0.9 ps a code |
| NYP / NYN | 24 / 24 | q's whole load; its threshold offset, seen on the ramp's slope of about 6 mV/ps at ss, stays near 0.5 ps |
| NXP / NXN | 3 / 3 | a small load on r, so that most of r's capacitance is the trim |
| NGPP / NGPN, NGNP / NGNN | 10 / 10 | gate drivers of the last stage |
| N4P / N4N | 28 / 24 | finish each edge into 21 fF before the other device's ramp ends, at every code and corner |
| NC0..NC4 | 1, 2, 4, 8, 16 | trim capacitance, PMOS with the plate on source and drain |
| ND0..ND4 P / N | 1, 2, 4, 8, 16 each | plate inverters, scaled with their bit |

## Figures

Schematic, bench outputs: `signoff sim -j 1 signoff/azorq.toml outputs --corner C --out DIR`. The bench
runs the transistor DCO, with a standard input stage on P0, P1, P2, P4 and P6, from (R, C, F) =
(2, 16, 64) towards 4.0 GHz until a code runs within 3 % of it. Each next code comes from the line of
period against load through the tries in that range, or from the ring's own load of about 34 coarse
steps and a ratio of 1.37 between ranges. One settled period of P0, P2, P4 and P6 is kept and replayed
through 10 ohm into the four buffers, each into 1 fF of wire and 20 fF of spine. All four buffers first
sit at T = 16 (the untrimmed duty of each phase), then each steps through one quarter of the codes,
three ring cycles a code, and the four pieces are joined at their shared end codes so that every step
between adjacent codes is one buffer's own. Duty is read at half swing over whole cycles, and the
rising delay from the buffer's own ring node. The buffer decks run under gear with abstol 1e-9 and
chgtol 1e-15 at a largest step of 1 ps, because at 2 ps the interpolated crossings of the 7 ps edges at
ff scatter each code's duty by about 0.03 %.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| ring code and frequency | R2 C13 F77, 4.009 GHz | R3 C7 F66, 3.981 GHz | R1 C23 F38, 4.025 GHz | |
| obuf_duty_t16_min_pct / obuf_duty_t16_max_pct | 49.92 / 49.98 | 50.73 / 50.77 | 49.31 / 49.35 | 47-53 |
| obuf_duty_t0_pct / obuf_duty_t31_pct (CK0's scale) | 55.64 / 44.54 | 56.45 / 45.35 | 55.25 / 43.69 | |
| obuf_trim_up_pct (T = 0 over T = 16) | 5.67 | 5.68 | 5.90 | at least 5 |
| obuf_trim_down_pct (T = 16 over T = 31) | 5.43 | 5.42 | 5.66 | at least 5 |
| steps between adjacent codes (%) | 0.35-0.37 | 0.35-0.37 | 0.36-0.38 | |
| obuf_lsb_pct (worst step) | 0.366 | 0.365 | 0.382 | at most 0.4 |
| obuf_rise_shift_ps (over all codes) | 0.008 | 0.123 | 0.003 | at most 0.5 |
| obuf_delay_ps (ring node to OUT, rising, T = 16) | 90.6 | 111.3 | 75.5 | |
| obuf_power_mw (one buffer, 4 GHz, 21 fF) | 0.096 | 0.093 | 0.103 | at most 0.7 at tt |

The runs are build/try/obuf-5-tt, obuf-5-ss and obuf-5-ff, each the whole outputs bench on commit
c135ed4 (buffer of commit 91a15d2), which took 1.60, 2.21 and 1.96 processor minutes, one run at a time.
Every row of the bench is met at the three corners. At every code OUT stands within 1 mV of its rail,
or beyond it, 25 ps before each edge. While both devices are off, the gates' Miller charge carries it
11 (ss) to 29 mV (ff) beyond the rail, which the same replayed decks show.

One sigma of threshold offset on each device in turn (15 mV over the root of its fin count) moves the
rising edge by 1.05 ps in quadrature at ss, of which the standard input stage gives 0.85 ps and y 0.49
ps. The buffer it replaces gave 0.93 ps in the same check. The falling edge moves by 1.58 ps (x gives
1.31 ps), which the trim takes up. This check is a scratch deck on the replayed ss ring, not a bench.

## Crossings

The outputs bench was run at the four crossings on commit c135ed4 (Crossings, outputs). The untrimmed
duty stays within 48.2-51.5 % and the rising edge within 0.06 ps over the codes at all four, because
both ramps follow R and the gate oxide alike. At the temperature crossings every row is met, with steps
of 0.362 % and spans of at least 5.35 %. The step follows R times the gate capacitance, which the
passives crossings spread the other way from the corners: at ss with R at 0.8 the step is 0.26 % and
the span 4.08 % up and 3.91 % down, and at ff with R at 1.2 the step is 0.55 %.
