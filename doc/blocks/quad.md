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
the period within 0.05 % and each interval within 0.05 ps. Its frequency is printed as quad.freq_ghz.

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
read on its last whole CK0 cycle, and the cycle before must agree with it as above, or the bench fails.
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
corner at wire = 1 and wire = 2. The runs are build/try/quad-24 (tt), build/try/quad-26 (ss), and for ff
build/try/quad-27 (`--at wire=1`) and build/try/quad-25 (`--at wire=2`), all on the buffer of commit
9b423e3 and the bench as committed. The tt runs and ff at wire = 2 had the detector of before commit
7df2686, which changed only its comparator and chopper, behind the mux and low-pass that load the
spines. Each figure is the worst over the eight seeds unless named per seed.

| figure | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 |
|---|---|---|---|---|---|---|
| code found (R C F) | 2 13 84 | 3 7 50 | 1 23 93 | 2 12 104 | 3 6 13 | 1 23 15 |
| freq_ghz | 4.0098 | 3.9998 | 4.0009 | 3.9942 | 3.9981 | 4.0043 |
| qerr_ps (row, at most 2.5) | 2.24 | 2.83 | 2.02 | 2.35 | 3.07 | 2.08 |
| rms of the 32 interval errors | 1.23 | 1.44 | 1.06 | 1.28 | 1.57 | 1.09 |
| qerr_ring_ps | 0.48 | 0.36 | 0.34 | 0.48 | 0.36 | 0.34 |
| qerr_nominal_ps | 0.04 | 0.09 | 0.05 | 0.05 | 0.11 | 0.05 |
| qerr_f32_ps | 2.23 | 2.83 | 2.03 | 2.34 | 3.08 | 2.09 |
| qerr_f96_ps | 2.24 | 2.85 | 2.05 | 2.35 | 3.10 | 2.10 |
| qerr_trim_ps | 2.24 | 2.82 | 2.01 | 2.35 | 3.03 | 2.09 |
| mismatch_sigma_norm | 1.007 | 1.007 | 1.007 | 1.007 | 1.007 | 1.007 |
| cpu_minutes | 7.09 | 8.71 | 8.44 | 7.56 | 8.07 | 8.04 |

Each seed's largest interval error (qerr_seed1_ps .. qerr_seed8_ps, ps):

| seed | tt | ss | ff | tt, wire = 2 | ss, wire = 2 | ff, wire = 2 |
|---|---|---|---|---|---|---|
| 1 | 2.04 | 2.12 | 1.72 | 2.05 | 2.08 | 1.76 |
| 2 | 1.19 | 1.80 | 0.97 | 1.33 | 2.11 | 1.05 |
| 3 | 1.79 | 2.21 | 1.61 | 1.76 | 2.32 | 1.58 |
| 4 | 1.85 | 2.13 | 1.53 | 2.01 | 2.54 | 1.63 |
| 5 | 2.04 | 2.35 | 1.79 | 2.10 | 2.50 | 1.82 |
| 6 | 0.96 | 1.04 | 0.89 | 0.96 | 1.03 | 0.90 |
| 7 | 1.94 | 2.11 | 1.64 | 2.08 | 2.33 | 1.72 |
| 8 | 2.24 | 2.83 | 2.02 | 2.35 | 3.07 | 2.08 |

The row is met at tt and ff and missed at ss. The ring nodes carry little of the error: over the 32
intervals of a corner the ring nodes' errors have an rms of 0.19 to 0.22 ps, the spines' 1.06 to
1.44 ps. The rest is the buffers' rising delay, from the ring node at half the supply to the spine,
whose spread under mismatch has a sigma of 0.80, 0.97 and 0.68 ps at tt, ss and ff, against 0.3 ps at
ss in the plan's budget (Azorq architecture, Budgets). On an earlier revision of the buffer, seed 1 at
ss with the mismatch on one group of the buffers' devices at a time (build/try/quad-7) moved one
interval by up to 1.5 ps through the 2/2-fin input stages alone, whose trip offsets are read on the
ring's own edge, and by up to 2.7 ps through the rising path's ramp stage alone.

Neither the other fine codes nor the trim move the figure by more than 0.05 ps. The banks load the
eight nodes alike, and the falling-edge trim moves the rising edge by at most 0.012 ps at the codes it
picks (0.18 ps at ss with the wire doubled). Without mismatch the intervals lie within 0.11 ps of a
quarter period at every corner.

## Wire doubling

| corner | margin at wire = 1 (ps) | margin at wire = 2 (ps) | buffer delay, wire = 1 and 2 (ps) | buffer delay sigma, wire = 1 and 2 (ps) |
|---|---|---|---|---|
| tt | +0.26 | +0.15 | 96.3, 107.3 | 0.80, 0.85 |
| ss | -0.33 | -0.57 | 117.0, 135.0 | 0.97, 1.08 |
| ff | +0.48 | +0.42 | 81.1, 87.5 | 0.68, 0.70 |

The margin is 2.5 ps less quad.qerr_ps. Doubling every wire load slows each buffer into its 42 fF by
6 to 18 ps and widens the spread of its delay under mismatch by 3 to 11 %, which takes 0.06 to 0.24 ps
of margin. The ring's share does not move (qerr_ring_ps 0.48, 0.36 and 0.34 ps at tt, ss and ff with
either wire load), and the code found moves down by 0.6 to 1.3 coarse steps with the heavier nodes.

## Processor time

A corner took 7.1 (tt), 8.7 (ss) and 8.4 (ff) processor minutes at wire = 1 and 7.6, 8.1 and 8.0 at
wire = 2, against 6 and 6 in the plan, which assumed a 2 ps step and no trim or fine-code runs. The
runs shared the machine with the other benches' runs throughout. The 1 ps step about doubles the cost
of a run, and KLU takes back about 40 % of it. The eight seeds' ring runs take about 60 % of the time,
the trim runs 20 % and the code search and the table the rest.
