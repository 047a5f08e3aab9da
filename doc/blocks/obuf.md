# obuf: phase output buffer

`.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT` (analog/obuf.sp) carries one ring phase to the 20 fF spine.
The four buffers take P0, P2, P4 and P6 and drive CK0, CK90, CK180 and CK270. The trim code T = T4..T0
moves only the falling edge, by a fixed step a code, and leaves the rising (sampling) edge in place. A
higher T gives a lower duty.

## Design

The input stage is the standard 2/2-fin inverter, the load that every ring node sees, followed by a 4/4
inverter (a2). After a2 the last stage's PMOS and NMOS have separate gate paths, and each path holds
one ramp, a node charged through an ideal resistor into gate capacitance.

| path | ramp node | reset | ramp | detector | driver | last stage |
|---|---|---|---|---|---|---|
| rising | q | high through NQP and NQP2 once a2 and a4 are low | falls through RQ (19.25 kohm) and NQN when a2 rises | y, 24/24 fins | gp, 14/14 | N4P, 40 fins |
| falling | r | low through NRN and NRN2 once a2 and a4 are high | rises through NRP and RR (25.5 kohm) when a2 falls | x, 3/3 fins | gn, 14/14 | N4N, 36 fins |

a4 follows a2 through two more inverters. When IN rises, q starts its ramp at once, while r is reset
two stages later and the last NMOS turns off. The PMOS turns on at the end of q's ramp, after the NMOS
is off at every code and corner. When IN falls, r starts its ramp at once, q is reset two stages later
and the PMOS turns off, and the NMOS turns on at the end of r's ramp. There is no crowbar current, and
the rise never sees the load on r, so the trim does not move it. Both devices of the last stage are
off for the rest of each ramp, and the spine holds OUT there. The hold delay keeps each device on long
enough to finish its edge first, even into the doubled spine of the wire-load rows at ss. Without it,
and with a 28/24-fin last stage, OUT still stood 20 to 50 mV off the rail when the NMOS turned off at
ss with the wire doubled, and the rising edge moved 5.3 ps over the codes there.

The trim is binary PMOS capacitance on r. Bit k is one PMOS of 2^k fins with its gate on r and its
source and drain on a plate ck, which an inverter of the same width drives to the inverse of Tk. With
the plate at VDD the device stays inverted over the whole rise of r up to x's threshold and adds its
gate capacitance. With the plate at VSS it stays off and adds only its overlap. Every code step is the
same device type switched the same way, so the falling delay is linear in the code, about RR times
the gate capacitance of one fin, 0.89 to 0.93 ps a code. At mid code (T = 16) the ramp of r matches
the ramp of q, and RQ sets that match.

Both ramps are set by ideal R and gate capacitance, so the untrimmed duty moves little with the corner.
The step also holds within 5 % over tt, ss and ff, although R spreads 20 % either way. The kit's slow
and fast cards carry thicker and thinner gate oxide (EOT 1.25 and 0.75 nm against 1.0 nm), and the
sign-off corners pair them with R at 1.2 and 0.8, so R times the gate capacitance moves little. The
passives crossings pair them the other way (see Crossings).

| device | fins | reason |
|---|---|---|
| N1P / N1N | 2 / 2 | standard input stage, as the divider's and the ring's dummies |
| N2P / N2N | 4 / 4 | drives the ramp devices and the hold delay |
| N3P / N3N, N5P / N5N | 2 / 2, 4 / 4 | hold delay, a2 to a4 |
| NQP, NQP2 / NRN, NRN2 | 8 each, in series | reset of q and r, on only when a2 and a4 agree |
| NQN / NRP | 4 | ramp start, in series with the ramp resistor |
| RQ | 19.25 kohm | centres the untrimmed duty at T = 16 |
| RR | 25.5 kohm | about 0.9 ps a code |
| NYP / NYN | 24 / 24 | q's whole load, wide so that its threshold offset on the ramp (about 6 mV/ps at ss) stays near 0.5 ps |
| NXP / NXN | 3 / 3 | a small load on r, so that most of r's capacitance is the trim |
| NGPP / NGPN, NGNP / NGNN | 14 / 14 | gate drivers of the last stage |
| N4P / N4N | 40 / 36 | finish each edge before the other device turns on, at every code and corner |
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
| obuf_duty_t16_min_pct / obuf_duty_t16_max_pct | 50.10 / 50.16 | 51.03 / 51.07 | 49.38 / 49.42 | 47-53 |
| obuf_duty_t0_pct / obuf_duty_t31_pct (CK0's scale) | 55.82 / 44.72 | 56.72 / 45.65 | 55.32 / 43.74 | |
| obuf_trim_up_pct (T = 0 over T = 16) | 5.66 | 5.65 | 5.90 | at least 5 |
| obuf_trim_down_pct (T = 16 over T = 31) | 5.44 | 5.43 | 5.68 | at least 5 |
| steps between adjacent codes (%) | 0.35-0.37 | 0.35-0.37 | 0.36-0.39 | |
| obuf_lsb_pct (worst step) | 0.367 | 0.366 | 0.384 | at most 0.4 |
| obuf_rise_shift_ps (over all codes) | 0.017 | 0.032 | 0.009 | at most 0.5 |
| obuf_delay_ps (ring node to OUT, rising, T = 16) | 96.3 | 117.0 | 81.1 | |
| obuf_power_mw (one buffer, 4 GHz, 21 fF) | 0.112 | 0.109 | 0.122 | at most 0.7 at tt |

The runs are build/try/obuf-7-tt, obuf-7-ss and obuf-7-ff, each the whole outputs bench on commit
11ac5eb (buffer of commit 9b423e3), which took 1.93, 2.18 and 2.20 processor minutes, one run at a time.
Every row of the bench is met at the three corners.

The same replayed rings were run by hand through scratch decks (build/try/obuf-1), which are not a
bench. With the spine's and wires' loads doubled (wire = 2) at ss, the rising edge moves 0.50 ps over
the codes and the worst step is 0.365 %. One sigma of threshold offset on each device in turn (15 mV
over the root of its fin count) moves the rising edge by 1.07 ps in quadrature at ss, of which the
standard input stage gives 0.85 ps and y 0.53 ps. The buffer this one replaced gave 0.93 ps in the
same check. The falling edge moves by 1.70 ps (x gives 1.45 ps), which the trim takes up.

## Crossings

The outputs bench was run at the four crossings on commit 11ac5eb (Crossings, outputs). The untrimmed
duty stays within 47.9-51.8 % and the rising edge within 0.04 ps over the codes at all four, because
both ramps follow R and the gate oxide alike. At the temperature crossings every row is met, with worst
steps of 0.359 and 0.366 % and spans of at least 5.35 %. The step follows R times the gate capacitance,
which the passives crossings spread the other way from the corners: at ss with R at 0.8 the step is
0.27 % and the span 4.10 % up and 3.93 % down, and at ff with R at 1.2 the step is 0.55 %.
