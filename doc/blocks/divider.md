# Divider (analog/divider.sp)

`.subckt divider VDD VSS IN M0 M1 M2 M3 M4 CNT RST DIV DIV4 DIVR DIVRB`: a programmable divider of the
ring phase P1 by M = 12..18, with a counting mode and a two-stage retimer. Ports and their meaning are as
in Azorq architecture, Blocks and ports. All figures below come from the schematic (231 transistors,
BSIM-CMG ASAP7 lvt, pre-layout, wire loads as the conventions say), bench `divider`, run by
`signoff sim signoff/azorq.toml divider --corner X`.

## How it works

- **Input.** IN drives the standard input stage (one inverter, nfin 2/2), whose output CK0 clocks cell 0:
  the chain counts on **IN falling**. IN sees nothing else.
- **Chain.** Four 2/3 cells in a Vaucher-style modulus chain. Each cell has edge-triggered TSPC flops on
  its input clock (cell 0: CK0; cell k: A of cell k-1):
  `A' = !A & !B` (prescaler), `B' = A & p & modin` (swallows one cycle once per chain cycle),
  `E' = A & modin` (modout, one input cycle of the cell, once per chain cycle). modin(k) = E(k+1) and
  modin(3) = 1. Cell 0 needs no E.
- **Extension.** modin(2) = E3 | !M4 (one NAND on E3's inverted output). M4 = 0: cells 0..2 divide by
  8 + M[2:0] (12..15 with M3 = 1); M4 = 1: all four give 16 + M[3:0] (16..18). p(k) = M(k) & !CNT.
- **Counting.** CNT = 1 forces every p to 0: every cell divides by 2, and DIV4 = A1 & CNT = f_IN/4
  (quiet when CNT = 0). Cells 0 and 1 then ignore cells 2 and 3 (their mod inputs are masked by p = 0), so
  a slow-clock droop in the last cells cannot touch the count.
- **DIV.** DIV = M4 ? A3 : B2 (one AOI22 on the flops' inverted outputs). High 8 of 16..18 input cycles
  (44..50 %) with four cells; with three cells B2 is high in the cycle that holds the swallows, 4 + 2 M1 + M0
  of M (33 % at M = 12 .. 47 % at M = 15).
- **Retimer.** R1 samples DIV on **A0 falling**: A0 is high for exactly one input cycle and DIV moves 2 or
  3 clock-to-Q delays after A0 rises, so the sampling edge is one input period after the launch. R2
  samples R1 on **IN rising** (CK0B, one inverter from CK0): R1 moves about two clock-to-Q delays after
  IN falls, so R2's edge is about half a period from R1's data edge on either side. DIVR is R2's output
  through two inverters; DIVRB through an always-on transmission gate and one inverter (delay match).
  **DIVR's rising edge follows an IN rising edge by a fixed delay** (table below).
- **Reset.** RST = 1 resets cell 0 synchronously (RSTB is in A0's input gate; IN keeps running). A0 then
  stays low, so cells 1..3 and R1 stop with their clocks low (R1's clock high, with its data low) and a
  PMOS on each flop output holds A = B = E = 0 statically, with no fight. R2 clocks the zero out. After RST
  falls (clear of the next IN falling edge), at M = 16 the first DIV rising edge follows the 1st IN falling
  edge (ripple delay after it), and the first DIVR rising edge follows the IN rising edge after the 2nd IN
  falling edge: 2 IN falling edges counted up to it, at every corner.

## Sizes and why

| device(s) | size | reason |
|---|---|---|
| input stage | n 2 / p 2 | the contract's standard input stage (the DCO's dummies are the same) |
| TSPC flops, cells 1..3, R1, R2 | 1 fin; evaluate and clocked foot of Y 2 fins | slow cells; Y must fall before the output stage can dip QB at the clock's rising edge |
| cell 0 flops (A0 3-stack, B0 2-stack) | pull-down stacks and clock gate 2 fins | cell 0 runs at the full input rate, 5.5 GHz at ss |
| A0 driver | 2/2 | clocks cell 1 (3 flops) and the R1 clock inverter |
| other drivers, gates | 1/1 | low rates; single fins keep the load on the ring light |
| DIVR / DIVRB last stages | 2/2 | the BBPD's StrongARM input (about 0.3 fF) plus 1 fF of wire |
| DIV4 last stage | 2/2 | up to 1.4 GHz into 1 fF and the logic's input |
| reset PMOS | 1 fin | holds a node whose pull-down is off; no fight |

Leakage: at ss, 125 C an off single fin leaks 2.2 nA (nmos) and 6.2 nA (pmos) (scratch operating point),
about 15 mV/ns on a 0.4 fF dynamic node; the slowest hold (cell 3 at 1 GHz counting, 4 ns) loses about
60 mV. The 1 GHz counting case at ss divides right (table).

## Figures (schematic)

Bench cases: M = 12..18 at M x 250 MHz (CNT = 0), CNT = 1 with M = 16 at 1.0 GHz and at 5.5 GHz; each a
transient after reset of two output periods past the first retimed edge (one at 1.0 GHz), 1 ps
largest step. Counts are IN falling edges between successive rising edges of DIV and DIVR (and DIV4 when
counting); a case is wrong if any count differs, if a DIVR edge moves more than 3 ps from the common
delay, or if DIVRB misses an edge. Margins are the least distance from a retimer flop's data edge to its
sampling clock edge (either side, at VDD/2), over both flops and M = 12..18.

| figure | tt | ss | ff |
|---|---|---|---|
| wrong_counts (of 9 cases) | 0 | 0 | 0 |
| retime_margin_ps (least over M = 12..18) | 77.6 | 64.6 | 86.0 |
| divr_duty_min_pct (M = 12) | 33.3 | 33.3 | 33.3 |
| power_mw (M = 16, 4 GHz) | 0.0115 | 0.0107 | 0.0130 |
| delay_ps (IN rising to DIVR rising, M = 16) | 43.9 | 65.3 | 30.7 |
| DIVRB falling minus DIVR rising (ps) | -2.2 | -3.4 | -1.5 |
| R2 margin at 5.5 GHz counting (ps) | 57.4 | 44.5 | 65.8 |
| bench wall time (one core, minutes) | 11.3 | 11.5 | 11.4 |

DIVR duty by M (every corner alike): 33.3, 38.5, 42.9, 46.7, 50.0, 47.1, 44.4 % for M = 12..18.
The delay from IN to DIVR is the same within 0.5 ps at every M and in counting mode.
Power is the divider's own supply (the input stage included; IN's driver apart), averaged over whole DIV
periods. Budget 1.5 mW: used under 1 %.

## Not run or not shown

- Inputs outside the bench's points: M = 12..18 are checked only at M x 250 MHz; 1.0 and 5.5 GHz only in
  counting mode (M = 16). Droop is shown by correct counts at ss, not measured as a voltage.
- A RST release inside IN's falling-edge aperture (RST is asynchronous to IN in the loop) can move the
  first edge by one input cycle; the bench releases reset clear of it.
- Mismatch, wire = 2, and the crossings of process and temperature were not run.
