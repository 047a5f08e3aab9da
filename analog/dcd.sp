* dcd: duty-cycle detector on the spine (Azorq architecture, Blocks and ports).
* A transmission-gate mux picks CK0/CK90/CK180/CK270 by SEL1..SEL0; a 2nd-order RC low-pass turns the
* chosen phase into its mean (VDD x duty); a 1st-order RC from a resistive divider gives VDD/2; a
* StrongARM clocked by CLK (31.25 MHz) compares them and a NAND SR latch holds the result. CHOP = 1
* swaps the comparator's inputs, so the mean of the two codes cancels the comparator's offset.
* OUT = 1 (CHOP = 0) when the chosen phase's duty is above 50 %.
* Filter: 2 x (200 kohm, 100 fF): poles at 8 MHz, 4 GHz ripple 0.7 V x (1/(2 pi 4e9 x 20 ns))^2 = 2 uV,
* well under 0.5 mV; it settles to 0.1 % in about 8 time constants (160 ns, five comparator cycles).
.subckt dcd VDD VSS CK0 CK90 CK180 CK270 SEL0 SEL1 CHOP CLK OUT
* select decode: one-hot g0..g3 and their complements
NS0n s0b SEL0 VSS VSS nmos_lvt l=20n nfin=1 $ select inverter, static
NS0p s0b SEL0 VDD VDD pmos_lvt l=20n nfin=1 $ select inverter
NS1n s1b SEL1 VSS VSS nmos_lvt l=20n nfin=1 $ select inverter
NS1p s1b SEL1 VDD VDD pmos_lvt l=20n nfin=1 $ select inverter
* gk = AND of the select bits written as NOR of the complements; gkb its inverse (NOR gates, 1 fin)
Xg0 VDD VSS SEL0 SEL1 g0 g0b dcd_nor2
Xg1 VDD VSS s0b SEL1 g1 g1b dcd_nor2
Xg2 VDD VSS SEL0 s1b g2 g2b dcd_nor2
Xg3 VDD VSS s0b s1b g3 g3b dcd_nor2
* mux: 1-fin transmission gates, a light extra load on the spine (about 0.2 fF each)
Xt0 CK0 mx g0 g0b VDD VSS dcd_tg
Xt1 CK90 mx g1 g1b VDD VSS dcd_tg
Xt2 CK180 mx g2 g2b VDD VSS dcd_tg
Xt3 CK270 mx g3 g3b VDD VSS dcd_tg
* 2nd-order low-pass of the chosen phase
R1 mx f1 {200k*rscale}
C1 f1 VSS {100f*cscale}
R2 f1 vm {200k*rscale}
C2 vm VSS {100f*cscale}
* VDD/2 reference, filtered: equal resistors, so the ratio holds over every corner
R3 VDD vr1 {400k*rscale}
R4 vr1 VSS {400k*rscale}
R5 vr1 vr {200k*rscale}
C3 vr VSS {100f*cscale}
* chopper: CHOP = 0 puts vm on the comparator's + input, CHOP = 1 swaps
NC0n chb CHOP VSS VSS nmos_lvt l=20n nfin=1 $ chop inverter
NC0p chb CHOP VDD VDD pmos_lvt l=20n nfin=1 $ chop inverter
Xc1 vm inp chb CHOP VDD VSS dcd_tg
Xc2 vr inn chb CHOP VDD VSS dcd_tg
Xc3 vm inn CHOP chb VDD VSS dcd_tg
Xc4 vr inp CHOP chb VDD VSS dcd_tg
* StrongARM: CLK low precharges; CLK high evaluates; inp > inn discharges sa first
NT tail CLK VSS VSS nmos_lvt l=20n nfin=2 $ tail: 31.25 MHz, speed is no concern
NIA xa inp tail VSS nmos_lvt l=40n nfin=4 $ input pair: twice the length and 4 fins for a smaller offset
NIB xb inn tail VSS nmos_lvt l=40n nfin=4 $ input pair
NLA sa sb xa VSS nmos_lvt l=20n nfin=2 $ regeneration
NLB sb sa xb VSS nmos_lvt l=20n nfin=2 $ regeneration
NPLA sa sb VDD VDD pmos_lvt l=20n nfin=2 $ regeneration to VDD
NPLB sb sa VDD VDD pmos_lvt l=20n nfin=2 $ regeneration to VDD
NPRA sa CLK VDD VDD pmos_lvt l=20n nfin=1 $ precharge
NPRB sb CLK VDD VDD pmos_lvt l=20n nfin=1 $ precharge
NPXA xa CLK VDD VDD pmos_lvt l=20n nfin=1 $ precharge of the input drains: no memory between decisions
NPXB xb CLK VDD VDD pmos_lvt l=20n nfin=1 $ precharge of the input drains
* NAND SR latch: inp > inn pulls sa low first, which sets q = 1, qb = 0 and OUT = 1
NQ1p q sa VDD VDD pmos_lvt l=20n nfin=1 $ NAND q
NQ2p q qb VDD VDD pmos_lvt l=20n nfin=1 $ NAND q
NQ1n q sa nq VSS nmos_lvt l=20n nfin=2 $ NAND q
NQ2n nq qb VSS VSS nmos_lvt l=20n nfin=2 $ NAND q
NB1p qb sb VDD VDD pmos_lvt l=20n nfin=1 $ NAND qb
NB2p qb q VDD VDD pmos_lvt l=20n nfin=1 $ NAND qb
NB1n qb sb nb VSS nmos_lvt l=20n nfin=2 $ NAND qb
NB2n nb q VSS VSS nmos_lvt l=20n nfin=2 $ NAND qb
NOn OUT qb VSS VSS nmos_lvt l=20n nfin=1 $ output inverter: OUT = q
NOp OUT qb VDD VDD pmos_lvt l=20n nfin=1 $ output inverter
Cw1 mx VSS {0.15f*cscale*wire} $ local wire
Cw2 inp VSS {0.15f*cscale*wire} $ local wire
Cw3 inn VSS {0.15f*cscale*wire} $ local wire
Cw4 tail VSS {0.15f*cscale*wire} $ local wire
Cw5 sa VSS {0.15f*cscale*wire} $ local wire
Cw6 sb VSS {0.15f*cscale*wire} $ local wire
Cw7 q VSS {0.15f*cscale*wire} $ local wire
Cw8 qb VSS {0.15f*cscale*wire} $ local wire
.ends dcd

* 2-input NOR with its complement output, 1-fin devices (static select lines)
.subckt dcd_nor2 VDD VSS A B Y YB
Npa m A VDD VDD pmos_lvt l=20n nfin=2 $ series pull-up, 2 fins
Npb Y B m VDD pmos_lvt l=20n nfin=2 $ series pull-up
Nna Y A VSS VSS nmos_lvt l=20n nfin=1 $ pull-down
Nnb Y B VSS VSS nmos_lvt l=20n nfin=1 $ pull-down
Nin YB Y VSS VSS nmos_lvt l=20n nfin=1 $ complement
Nip YB Y VDD VDD pmos_lvt l=20n nfin=1 $ complement
.ends dcd_nor2

* transmission gate: A to B when G = 1 (GB = 0)
.subckt dcd_tg A B G GB VDD VSS
Nn A G B VSS nmos_lvt l=20n nfin=1 $ 1 fin: light on the spine, 2 ns RC is ample at 31.25 MHz
Np A GB B VDD pmos_lvt l=20n nfin=1 $ 1 fin
.ends dcd_tg
