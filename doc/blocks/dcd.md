# dcd: duty-cycle detector

`analog/dcd.sp`, `.subckt dcd VDD VSS CK0 CK90 CK180 CK270 SEL0 SEL1 CHOP CLK OUT`, 69 transistors,
6 resistors, 4 capacitors. Select decode (two inverters, four NOR2, four inverters), a transmission-gate
mux (2+2 fins) of the spine phase SEL = 2*SEL1+SEL0, a 2nd-order RC low-pass (100 kohm, 30 fF, twice)
against the same RC fed from a VDD/2 divider (200 kohm + 200 kohm), a chopper (four 1+1-fin gates) that
swaps the comparator's inputs when CHOP = 1, a StrongARM clocked by CLK's rising edge, and a NAND SR latch
holding OUT. OUT = 1 when the chosen phase's duty is above 50 % with CHOP = 0.

## Sizes and why
- 100 kohm after a 2 kohm gate: the gate's unequal resistance high and low shifts the mean little.
- 2 x (100 kohm, 30 fF): about 5600x attenuation at 4 GHz; slow pole about 8 ns (11 ns at ss).
- The reference goes through the same RC, so supply ripple and kickback reach both inputs alike.
- StrongARM 2-fin tail, 4-fin input pair: 32 ns per decision, a 2 % duty difference is about 14 mV.

## Figures (schematic, bench outputs)
Command: `signoff sim signoff/azorq.toml outputs --corner C`. Four DC-accurate 4 GHz test clocks (equal
20 ps edges, through 50 ohm) at 48 % (CK0, CK180) and 52 % (CK90, CK270); CLK 31.25 MHz; four decisions
(SEL, CHOP) = (0, 0), (1, 0), (2, 1), (3, 1), one per CLK cycle, the first 50 ns after the start.

| figure | ss | tt | ff | bar |
|---|---|---|---|---|
| dcd_wrong (of 4) | 0 | 0 | 0 | 0 |
| dcd_ripple_mv (comparator input, peak to peak, trend removed) | 0.069 | 0.149 | 0.384 | 0.5 |
| dcd_power_uw | 1.04 | 1.27 | 1.73 | 300 |

Comparator input difference at each decision (printed by the bench; ideal +-14.0 mV at tt):
tt -16.1 / +11.9 / -14.6 / +11.8 mV; ss -20.5 / +8.6 / -13.3 / +8.9 mV; ff -15.7 / +13.8 / -15.6 / +13.4 mV.

## Open
- Settling: after a duty step the filter leaves about 2 % (tt) to 7 % (ss) of the step at the next CLK
  edge; at ss the first decision (50 ns from a cold start) is not settled either. The SAR should allow two
  CLK cycles per bit, or the filter be made faster, which the ripple at ff (0.38 mV) leaves little room for.
- A systematic error of about -1.4 mV (-0.2 % duty) at tt remains after the settling residue is taken out
  (mean of the 48 % and 52 % windows that follow a step); chopping does not remove it. Not yet traced.
- Not run: mismatch (chopped offset over seeds), which the duty bench composes.
