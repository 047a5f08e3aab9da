# refrx: reference clock receiver

`analog/refrx.sp`, `.subckt refrx VDD VSS IN OUT`, 10 transistors. A 6-transistor Schmitt inverter
(stacks of 4 fins, 1-fin feedback devices) and two inverters (3/3, then 12/8 fins) that drive REFCK. OUT is
inverted: REFCK rises when REFIN falls (Azorq architecture, Blocks and ports).

## Sizes and why
- Stacks 4/4 fins, feedback 1 fin: hysteresis 58/78/90 mV at ss/tt/ff in a first sweep (3-fin stacks
  gave 101 mV at tt, 5-fin 62 mV). Trip points sit about VDD/2 (0.30 and 0.38 V at tt).
- Output 12 fins pull-up into about 4 fF (BBPD clock, 2 fF of logic clock and wire, 1 fF between blocks):
  a sharp REFCK edge keeps the BBPD's sampling instant close to REFCK's crossing at every corner
  (with 6/4 fins the BBPD's zero-offset point spread 0.5 ps more over corners).

## Figures (schematic, bench frontend)
Command: `signoff sim signoff/azorq.toml frontend --corner C`. REFIN: 250 MHz, 30 ps edges, 50 ohm.

| figure | ss | tt | ff | bar |
|---|---|---|---|---|
| refrx_hyst_mv (upper - lower trip) | 56.6 | 76.7 | 88.9 | 50-100 at tt |
| refrx_vhigh_mv / refrx_vlow_mv | 355.7 / 299.1 | 377.7 / 301.0 | 395.9 / 307.0 | |
| refrx_delay_ps (REFIN fall to REFCK rise, VDD/2) | 31.8 | 24.5 | 19.6 | |
| refrx_power_uw (250 MHz, with its loads) | 0.89 | 0.88 | 0.95 | 200 (with bbpd) |

Not run: added jitter (architecture budget 50 fs rms); it belongs to the model bench's noise split.
