# duty: duty cycle after trim under mismatch

The duty bench (benches/duty.py) gives row 6, duty.err_pct, the worst distance from 50 % of the trimmed
crossing duty over the four phases and eight mismatch seeds at each corner. It does not simulate the
whole SAR. It measures the two things that the SAR's decisions depend on, the detector's threshold in
each chop state and what the detector reads of each phase at every trim code, and then runs the SAR of
the logic (Azorq architecture, Blocks and ports, azorq_dsar) on them in tools/azq/duty.py. Each
decision is taken as settled, and the full SAR run with the logic in co-simulation checks that.

## Mismatch

Every seed from 1 to 8 gives each transistor of the ring, the four buffers and the detector its own
threshold offset, drawn with a sigma of 15 mV over the square root of its fin count
(tools/azq/mismatch.py). A draw depends only on the seed and the device's path, and the instances
carry the same names in every deck (xdco, xob0 to xob3 for CK0 to CK270, xdcd), so the quad bench and
this bench give the same device the same offset. The bench prints the sigma it uses
(mismatch_sigma_mv) and the drawn offsets' sigma over the expected one (mismatch_sigma_drawn, 1.008 on
the present netlists).

DELVTRAND is an instance parameter of the BSIM-CMG cards. In a deck of three 1-fin nmos_lvt at
VGS = 0.35 V and VDS = 50 mV at tt, delvtrand = 0, +15 mV and -15 mV gave 3.112, 3.550 and 2.668 uA,
the same as moving the gate by -13.9 and +16.3 mV at the measured slope of 9.5 per volt in ln(ID), and a
1-fin pmos_lvt moved the same way. A positive value therefore lowers the threshold's magnitude in both
types. The draws are symmetric, so the sign does not change any figure here.

## Detector thresholds

Each seed's detector is copied sixteen times into one deck, eight seeds in both chop states. Every copy
sees a DC level on all four phase inputs through 370 ohm (a 20-fin pull-up in its linear region at tt;
the ladders draw no DC current, so the value hardly matters), 1 fF of wire and 20 fF of spine, with
SEL = 0. At DC the mux passes the level exactly,
so the threshold does not depend on the phase selected. CLK comes from two inverters sized as sixteen
of the logic's 1-fin pair. Every node that holds a level between decisions starts at it (the two
low-pass ladders at their inputs' levels), which stands for the 16 ns of precharge in the low half of
the 31.25 MHz CLK, and each detector takes one decision on one rising edge 0.1 ns later, read 0.4 ns
after it. Each latch starts at the decision that an ideal comparator would not take, so a decision
either way must be made.

The threshold is found by bisection, eight decks of one decision each, from a bracket of 8 % of the
supply either side of the reference level. That leaves each threshold within 0.031 % of duty. A
threshold on the bracket's edge fails the bench. With CHOP = 0 the detector reads above 50 % when the
level exceeds its threshold, and with CHOP = 1 when the level exceeds the other one, so the chopped
offset of a seed is the mean of its two thresholds less the reference level.

| step | value |
|---|---|
| decks | 8 (bisection), 16 detectors each |
| largest step | 2 ps, gear, abstol 1e-9, chgtol 1e-15 |
| deck length | 0.55 ns |

## Duty and reading at every trim code

The ring of each seed runs at the 4.0 GHz code. Seed 1 searches for it from (R, C, F) = (2, 16, 64) as
the outputs bench does, and each later seed starts from the code before it and keeps it when it runs
within 3 % of 4.0 GHz. One settled period of P0, P2, P4 and P6 is replayed through 10 ohm into the four
buffers, each into 1 fF of wire and 20 fF of spine. The seed's detector loads the four spine phases as
it does on the chip, with CK0 selected and CLK held low.

Each buffer steps through every code from 0 to 31, two ring periods a code, after three periods at
code 0 from the start. Its code changes a quarter period after its input rises. Then the falling path's
ramp node is held low, and the trim plates settle before the ramp that times the next fall. At 0.47 of
a period the switch met that ramp at tt, and the period after it read up to 1.5 % of duty off
(build/try/duty-11, on the buffer of commit 91a15d2). Even at a quarter period the first period after a
switch reads up to 0.13 % off, so each code is read over its second period. A third period moved three
buffers by at most 0.02 % and the fourth by 0.08 % (build/try/duty-13, seed 1 at tt), which is about the
scatter of crossings at a 2 ps step. In that period the bench reads the crossing duty at half the
supply (the high time over the replayed period) and the spine's mean voltage over the whole period, as
a duty.

The detector reads the mean through its mux, whose transmission gate carries the ladder's current and
is not equally strong high and low. On CK0 the bench reads the mean of the mux node less that of the
spine in the same period. The ladder lags the mean while the codes step, and that lag flows through the
gate as well, so the gate's resistance is fitted over the period and the lag's share is removed
(tools/azq/duty.py, mux_drop). The settled drop of each seed is flat over the codes within 0.04 % of
duty. Every
phase's reading is its spine mean less CK0's drop at the same mean, which takes the four gates as
alike.

## SAR decisions

For each phase and each chop state the code starts at 0, and bits 4 to 0 are tried in turn: the trial
code is the code with the bit set, and the bit stays when the duty reads above 50 % at the trial code.
OUT is 1 when the reading lies above the comparator's threshold with CHOP = 0 and below it with
CHOP = 1, since CHOP swaps its inputs, so the duty reads above 50 % when OUT xor CHOP is 1. A higher code
gives a lower duty.

| result | rule |
|---|---|
| c0, c1 | the codes with CHOP = 0 and CHOP = 1 |
| phase code | (c0 + c1 + 1) >> 1 |
| trim error | c0 or c1 is 0 or 31; the code is then c0 if c0 is 0 or 31, else c1 |

The trimmed crossing duty of a phase is its crossing duty at the phase code, and err_pct is the worst
distance from 50 % of all of them. The bench prints, for every seed, the ring's code and frequency, both
thresholds and the chopped offset, the crossing duty and spine mean of each phase at every code and the
mux drop on CK0, and then c0, c1, the code, the trimmed duty and the reading error of every phase, and
each seed's worst.

## Figures

On the buffer of commit 2bf591d, the detector of commit adfa921 and the ring loaded by the buffers'
input stage (commit 2cc4bc2), the whole CI run on a clean clone of commit 171e639 gives, schematic:

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| err_pct | 0.476 | 0.738 | 0.269 | at most 1.5 |
| trim_errors | 0 | 0 | 0 | |
| chopped_offset_pct, worst seed | -0.156 | -0.156 | -0.156 | |
| reading_error_pct, worst | -0.313 | -0.623 | -0.191 | |
| spine_error_pct, worst | -0.143 | -0.318 | -0.093 | |
| cpu_minutes | 12.95 | 11.41 | 16.51 | |

The wider input pair of commit 7df2686 halves the raw offset (-1.31 to +1.28 % at ss), which is what
brought ss within the row (Azorq design failures, Receiver, detector, buffers and duty detector). The
table below is the earlier run on the ramp buffer.

Schematic, bench duty: `signoff sim -j 1 signoff/azorq.toml duty --corner C --out DIR`, bench of commit
60b941d on the buffer of commit 9b423e3 and the detector of commit 11ac5eb (reference at 0.498 VDD).
The runs are build/try/duty-17 (tt), duty-18 (ss) and duty-19 (ff).

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| ring code, frequency over the seeds | R2 C13 F77, 4.001-4.018 GHz | R3 C7 F67, 3.973-3.987 GHz | R1 C23 F37, 4.014-4.036 GHz | |
| raw comparator offset, (CHOP 0 less CHOP 1) / 2 (% of duty) | -2.28 to +2.88 | -2.53 to +3.00 | -2.09 to +2.75 | |
| chopped_offset_pct, worst seed | -0.125 | -0.125 | -0.125 | |
| phase codes over seeds and phases | 12-22 | 13-31 | 12-19 | |
| trim_errors | 0 | 1 | 0 | |
| trimmed crossing duty (%) | 49.75-50.20 | 47.41-50.56 | 49.57-50.04 | |
| err_pct | 0.248 | 2.592 | 0.427 | at most 1.5 |
| cpu_minutes | 9.70 | 8.40 | 11.13 | |

The thresholds lie on a grid of 0.031 % of duty, so each chopped offset is known to that. Every trimmed
duty of every seed, with c0, c1 and the code, is in the run's log.

The row is missed at ss by one phase of one seed. Seed 3's comparator has a raw offset of +3.0 % of duty
(thresholds 52.77 and 46.77 %), and its CK180 runs at 53.02 % at T = 16 and 47.41 % at T = 31. With CHOP
= 1 the SAR must find a code whose reading lies below 46.77 %, and at T = 31 the reading is 46.85 %, so
c1 is 31, the trim error is raised and the phase is left at 47.41 %. Every other phase at ss lands
within 0.56 %. The least distance of any phase's trim range beyond both thresholds is 1.03 % of duty at
tt, -0.08 % at ss and 2.32 % at ff. In each chop state the SAR has to reach the untrimmed error plus the
raw offset, not the chopped one. With 50 +- 3 % untrimmed, a trim of about 5.4 % below mid code leaves
2.4 % for the raw offset, whose sigma here is about 1.5 % of duty. With the raw offsets of these seeds
halved, the same tables give 0.56 % at ss with no trim error.

## Detector reading error (DR-17)

The detector's reading error is what its low-pass reads at the trimmed code less the crossing duty
there, over every seed and phase. It has two parts. The spine's mean differs from its crossing duty
because the buffer's two edges differ in shape (below it at ss, above it at ff), and the mux gate's drop
lowers the mean at every corner. The reference sits at 0.498 VDD (49.80 % of duty) to take back most of
the sum, so what is left of the reading error is the difference between the two.

| part (% of duty) | tt | ss | ff |
|---|---|---|---|
| spine mean less crossing duty, at the trimmed codes | -0.007 to +0.057 | -0.261 to -0.125 | +0.071 to +0.168 |
| mux drop (CK0, every code) | 0.14 to 0.18 | 0.26 to 0.32 | 0.09 to 0.13 |
| reading error, reading_error_pct the worst | -0.175 to -0.095 | -0.559 to -0.406 | -0.031 to +0.066 |
| reference less 50 % | -0.200 | -0.200 | -0.200 |
| chopped offset | -0.125 to +0.063 | -0.125 to +0.062 | -0.125 to +0.031 |

The plan gives the detector 0.5 % of duty (Azorq architecture, Budgets). The crossing duty at which
the detector balances is 50 % plus the reference's offset and the chopped offset, less the reading
error: -0.23 to +0.04 % at tt, +0.08 to +0.42 % at ss and -0.39 to -0.14 % at ff, within that share.
The SAR keeps the last code whose reading lies above the threshold, so each chop state lands up to one
step (0.35 %) above that balance, and the mean code's rounding takes back half a step when c0 + c1 is
odd. These set the rest of each seed's figure.

## Time

The bench takes 9.7 (tt), 8.4 (ss) and 11.1 (ff) CPU minutes a corner against 6 (Azorq architecture,
Sign-off time). The threshold decks and the reference take about 0.9-1.1 of them, and each seed
0.75-1.4, of which its buffer deck, 67 ring periods of four buffers and the detector at a 2 ps step, is
most and its ring run about 0.15. Reading each code over one period would save about a third, but the
first period after a switch reads up to 0.13 % of duty off. Leaving the detector out of seven of the
eight buffer decks would save about a quarter more, at the price of their spine load and their own mux
drop.

## Open

Each detector decision in the bench is one decision from rest. On the chip the comparator decides every
32 ns, and each decision's kickback on the two ladders has decayed through their slow pole (about 8 ns)
for one CLK period. A check by hand at tt took three decisions 32 ns apart, on the 31.25 MHz CLK, with
seed 3's detector at levels 1, 2, 4, 8 and 16 grid steps (0.031 % of duty each) either side of both its
thresholds (build/try/duty-20, cadence.py there, not a bench). From two steps outward every decision
at every edge was the one found from rest. One step above the CHOP = 1 threshold the second and third
decisions went the other way, so on the chip's cadence a threshold lies within 0.06 % of duty of the
bench's.

The composition also takes every decision as settled. After a step of duty the low-pass leaves about
2 % (tt) to 7 % (ss) of it at the next CLK edge (dcd: duty-cycle detector, Open), so two periods leave
about 0.04 to 0.5 % of the step, which can move a decision only within that distance of the threshold.
The full SAR run with the logic in co-simulation checks this at tt and is not part of this bench.

The four mux gates are taken as CK0's, so the gates' own mismatch between phases is not in the
readings. The buffer decks run at a 2 ps largest step, where the outputs bench takes 1 ps because the
crossings of the fast ff edges scatter each code's duty by about 0.03 %. Neither the crossings of
corners (ss cold, ff hot at low supply) nor the doubled wire has been run, and the bench is over its
CPU line.
