# quad: quadrature of the spine phases

The quad bench (benches/quad.py) measures the specification's row 5, the quadrature interval error at
4.0 GHz without trim and under mismatch, on the transistor DCO with its real readers. Its figure
quad.qerr_ps is the largest interval error over the four intervals and eight mismatch seeds, and the
same figure at wire = 2 is the stretch row quadrature_wire2.

## Bench

One deck (benches/quad_ring.sp) holds the blocks as the loop top connects them.

| instance | block | connection and load |
|---|---|---|
| xdco | dco | code pins from held sources through 2 kohm (a logic driver) and 1 fF, UP low; 1 fF on every ring node |
| xrd1 | the dco's reader dummy | on P1, standing for the divider's input stage as the dco's own dummies do on P3, P5 and P7 |
| xob0..xob3 | obuf | inputs P0, P2, P4, P6, trim at mid code (T = 16), outputs CK0, CK90, CK180, CK270, each into 1 fF of wire and 20 fF of spine |
| xdcd | dcd | mux on the four spines, CK0 selected, CHOP low, CLK low (comparator in precharge), OUT into 1 fF |

Every deck runs under trap with a largest step of 1 ps and KLU. At 2 ps the spine edges at ff moved by
up to 0.17 ps from one cycle to the next while the ring nodes held still.

The 4.0 GHz code is found once a run, without mismatch, at the run's own wire load. The ring starts
from R2 C16 F64 with P0 low, P4 high and the detector's low-pass at half the supply, and each next
code follows from the line of period against load through the tries (the ring's own load of about 34
coarse steps, ranges 1.37 apart in frequency). Each try goes on from the last state of the one before,
as a code change within one run would, and waits 1.5 ns after a change of range or 0.4 ns after a
change of code. The code is taken once it runs within 0.3 % of 4.0 GHz and its last two cycles agree,
the period within 0.05 % and each interval within 0.15 ps. The 1 ps step alone moves a held ring's
intervals at ff by up to about 0.1 ps from one cycle to the next, with no drift (Azorq design failures,
Quadrature and duty benches), so the check cannot be tighter at this step. Its frequency is printed as quad.freq_ghz.

A run that goes on from a saved state gives every node voltage of that state (read from the binary raw
file) as .ic and starts from an operating point pinned there. The devices' internal nodes cannot be set
by .ic, and under uic they started at 0 V and made the first cycle up to a fifth long.

## Mismatch

Seeds 1 to 8 each give every transistor of xdco, xrd1, xob0..xob3 and xdcd a delvtrand drawn with a
sigma of 15 mV over the square root of its fin count (tools/azq/mismatch.py). A draw depends only on
the seed and the device's path, so the duty bench, which uses the same instance names, gives every
device the same offset. quad.mismatch_sigma_mv is the sigma used and quad.mismatch_sigma_norm the
sample sigma of the drawn values over all devices and seeds, normalised to it. delvtrand is an instance
parameter of the kit's BSIM-CMG cards: a one-fin nmos_lvt at tt with delvtrand = 30 mV read a
threshold (@n[vth]) 30.0 mV lower, 257.3 mV against 287.3 mV, and drew 5.05 uA against 3.09 uA at
VGS = 0.3 V and VDS = 0.7 V (build/try/quad-dvt). A positive value therefore lowers an NMOS threshold
in these cards, which does not matter for a draw symmetric about zero.

Each seed starts from the unmismatched ring's settled state at the found code, runs 0.4 ns and then
three periods, and changes F to 32 and then to 96, each read after 0.35 ns and three more periods,
about 3.4 ns in all. Each window of three periods is stretched by 2 % for the seed's own period and by
4 % of a period over the whole fine range, so that it always holds two whole cycles.

## Measurement

The spines are read at half the supply on their rising edges. Each whole CK0 cycle gives four
intervals, CK0 to CK90, CK90 to CK180, CK180 to CK270 and CK270 to the next CK0, and each interval
error is the interval less a quarter of that cycle's own period (tools/azq/quad.py). A held code is
read on its last whole CK0 cycle, and the cycle before must agree with it as above. A seed with a
segment that does not agree runs again with every wait three periods longer, up to three times, and
fails the bench if it still does not.
The ring nodes P0, P2, P4 and P6 are read the same way, which splits the error between the ring and
the buffers.

| figure | meaning |
|---|---|
| qerr_ps | largest interval error at the found code, over the four intervals and the eight seeds (the row) |
| qerr_seed1_ps .. qerr_seed8_ps | each seed's largest interval error |
| qerr_nominal_ps | the same without mismatch |
| qerr_ring_ps | the largest interval error of the ring nodes P0, P2, P4, P6 under mismatch |
| qerr_f32_ps, qerr_f96_ps | the row's figure with F = 32 and F = 96 at the found C (DR-8) |
| qerr_trim_ps | the row's figure after each buffer's own duty trim (DR-9) |
| freq_ghz, code_r, code_c, code_f | the found code and its frequency without mismatch |
| mismatch_sigma_mv, mismatch_sigma_norm | the sigma used and the drawn sigma against it |
| cpu_minutes | the bench's processor minutes |

## Trim

Benches share no results, so the trim codes are found here. One settled period of P0, P2, P4 and P6 is
replayed through 10 ohm into the four buffers, each into its 21 fF and the detector
(benches/quad_trim.sp). Each buffer starts at T = 16 and then steps through its own codes, two periods
each, its code changing a quarter period after its own rising edge, so that the next fall is the first
at the new code. The second cycle gives the code's crossing duty and its rising delay from the ring
node. Without mismatch, T = 0, 4, .., 28 and 31 give the table of duty against code. Under each seed, its own
replayed period runs the three codes about the code that the table predicts from the buffer's duty at
T = 16 in the ring run, and then three codes about the code that the codes read so far predict, until
the code with the crossing duty nearest 50 % has both neighbours read. Each buffer's rising edge moves
by its change of rising delay from T = 16 at that code, and interval k gains the move of phase k + 1
and loses that of phase k.

The duty bench's trim codes differ from these by the detector's chopped offset, and the rising edge's
movement over every code is bounded by the outputs bench's row obuf_rise_shift.

## Figures

Schematic, bench quad: `signoff sim -j 1 signoff/azorq.toml quad --corner C --out DIR`, which runs the
corner at wire = 1 and wire = 2, on the buffer of commit 2bf591d and the detector of commit adfa921.
The figures come from the whole CI run on a clean clone of commit 171e639, with the settling check of
commit 43a1d3f; build/try/quad-ff-2 and quad-tt-4 gave the same figures before it. Each figure is the
worst over the eight seeds unless named per seed.

| figure | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 |
|---|---|---|---|---|---|---|
| code found (R C F) | 2 12 102 | 3 6 92 | 1 22 51 | 2 11 108 | 3 5 49 | 1 21 90 |
| freq_ghz | 4.0069 | 4.0001 | 4.0018 | 3.9982 | 3.9997 | 4.0034 |
| qerr_ps (row, at most 2.5) | 0.999 | 1.137 | 0.844 | 1.017 | 1.154 | 0.843 |
| qerr_ring_ps | 0.476 | 0.360 | 0.341 | 0.477 | 0.359 | 0.341 |
| qerr_nominal_ps | 0.063 | 0.099 | 0.145 | 0.107 | 0.132 | 0.066 |
| qerr_f32_ps | 0.987 | 1.149 | 0.940 | 1.002 | 1.155 | 0.850 |
| qerr_f96_ps | 1.018 | 1.126 | 0.895 | 1.013 | 1.156 | 0.888 |
| qerr_trim_ps | 0.995 | 1.137 | 0.796 | 1.026 | 1.163 | 0.891 |
| mismatch_sigma_norm | 0.997 | 0.997 | 0.997 | 0.997 | 0.997 | 0.997 |
| cpu_minutes | 10.37 | 10.48 | 16.77 | 9.62 | 9.09 | 10.52 |

Each seed's largest interval error (qerr_seed1_ps .. qerr_seed8_ps, ps):

| seed | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 |
|---|---|---|---|---|---|---|
| 1 | 0.711 | 0.614 | 0.547 | 0.720 | 0.824 | 0.598 |
| 2 | 0.638 | 0.970 | 0.562 | 0.680 | 1.014 | 0.424 |
| 3 | 0.528 | 0.610 | 0.573 | 0.538 | 0.664 | 0.557 |
| 4 | 0.457 | 0.466 | 0.438 | 0.437 | 0.491 | 0.465 |
| 5 | 0.676 | 0.838 | 0.572 | 0.677 | 0.828 | 0.587 |
| 6 | 0.326 | 0.361 | 0.446 | 0.310 | 0.405 | 0.469 |
| 7 | 0.999 | 1.137 | 0.844 | 1.017 | 1.154 | 0.843 |
| 8 | 0.307 | 0.375 | 0.337 | 0.354 | 0.456 | 0.428 |

The row is met at every corner, with 1.36 ps of margin at ss. Seed 7 is the worst at every corner and
wire load. On the ramp buffer of commit 9b423e3 the same bench gave 2.24, 2.83 and 2.02 ps at tt, ss
and ff: its rising path carried a delay sigma of about 1 ps at ss, against 0.30 ps on the buffer of
commit 2bf591d (Azorq obuf), whose rising path has no ramp and no trim device in it. The ring nodes
now carry a third of the error (qerr_ring_ps 0.34 to 0.48 ps).

Neither the other fine codes nor the trim move the figure by more than about 0.1 ps, which is the
bench's resolution at ff: there, without mismatch, the found code read 0.145 ps in this run and
0.126 ps in an earlier one of the same code, and F = 32 read seed 7 at 0.940 ps against 0.844 ps at the
found code. The banks load the eight nodes alike.

## Wire doubling

The margin is 2.5 ps less quad.qerr_ps: 1.50 / 1.48 ps at tt, 1.36 / 1.35 ps at ss and 1.66 / 1.66 ps
at ff, at wire = 1 / 2. Doubling every wire load slows each buffer into its 42 fF (rising delay without
mismatch 54.6 to 62.5 ps at tt, 75.1 to 88.9 ps at ss, 40.8 to 45.2 ps at ff) and costs at most 0.02 ps
of margin. The ring's share does not move, and the code found moves one coarse step down with the
heavier nodes. The range half of the wire doubling is in Azorq wire doubling.

## Processor time

A corner took 10.4 (tt), 10.5 (ss) and 16.8 (ff) processor minutes at wire = 1 and 9.6, 9.1 and 10.5 at
wire = 2, against 6 and 6 in the plan, which assumed a 2 ps step and no trim or fine-code runs. At ff
three seeds run again for the settling check, one of them twice, which takes about 5 of the 16.8 minutes.
The runs shared the machine with the other benches' runs throughout. The 1 ps step about doubles the
cost of a run, and KLU takes back about 40 % of it.
