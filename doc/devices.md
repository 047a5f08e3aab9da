# Device geometry

Every transistor is an ASAP7 low-threshold FinFET (nmos_lvt, pmos_lvt) with the single gate length that
the kit draws, 20 nm. A device that must be weaker than one fin is a series stack of 20 nm devices.

The kit's BSIM-CMG cards carry no junction capacitance unless the instance gives its junction area and
perimeter, so every instance in analog/ and in every bench deck carries ASEJ, ADEJ, PSEJ and PDEJ by one
rule, linear in the fin count so that a merged instance equals the parallel units it stands for.

| quantity | rule | per fin |
|---|---|---|
| area, each side (ASEJ, ADEJ) | fin pitch times half the space between gates, 27 nm x (54 - 20) nm / 2 | 459e-18 m2 (459a) |
| perimeter, each side (PSEJ, PDEJ) | that rectangle's perimeter less its gate edge, 27 nm + 34 nm | 61e-9 m (61n) |

The diffusion between two gates is shared by the devices on either side, so each side takes half of
it. The rule is the same for a stack's inner nodes, which therefore carry two halves. A device of N fins
is written `nfin=N asej={459 N}a adej={459 N}a psej={61 N}n pdej={61 N}n`. With the cards' default
junction capacitances (CJS 5e-4 F/m2, CJSWS 5e-10 F/m) this adds about 31 aF a fin on each side at zero
bias, nearly all of it sidewall.

tests/test_devices.py fails on any transistor instance, in a netlist or in a line that a bench script
writes, whose gate is not 20 nm or whose four junction values do not follow the rule.
