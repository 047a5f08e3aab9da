* dcd: duty-cycle detector (Azorq architecture, Blocks and ports).
* A transmission-gate mux picks the spine phase SEL = 2*SEL1+SEL0 (0: CK0 .. 3: CK270); a 2nd-order RC
* low-pass takes its mean, VDD*duty; the same RC of a resistive divider near VDD/2 is the reference. CHOP
* swaps the comparator's inputs; a StrongARM clocked by CLK's rising edge (31.25 MHz) compares them and a
* NOR SR latch holds OUT for the cycle. OUT = 1 when the chosen phase's duty is above 50 % with CHOP = 0
* (below 50 % with CHOP = 1: the logic's SAR runs both and takes the mean, which cancels the offset).
.subckt dcd VDD VSS CK0 CK90 CK180 CK270 SEL0 SEL1 CHOP CLK OUT
* Select decode: one-hot s0..s3 (NOR2) and their complements for the transmission gates. 1-fin gates:
* the select lines change at 31.25 MHz at most.
NIS0P s0n SEL0 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ SEL0 inverse
NIS0N s0n SEL0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ SEL0 inverse
NIS1P s1n SEL1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ SEL1 inverse
NIS1N s1n SEL1 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ SEL1 inverse
* e0 = NOR(SEL1, SEL0)
NE0P1 e0p SEL1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2 series pull-up
NE0P2 e0 SEL0 e0p VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2 series pull-up
NE0N1 e0 SEL1 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2 pull-down
NE0N2 e0 SEL0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2 pull-down
* e1 = NOR(SEL1, not SEL0)
NE1P1 e1p SEL1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NE1P2 e1 s0n e1p VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NE1N1 e1 SEL1 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NE1N2 e1 s0n VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
* e2 = NOR(not SEL1, SEL0)
NE2P1 e2p s1n VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NE2P2 e2 SEL0 e2p VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NE2N1 e2 s1n VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NE2N2 e2 SEL0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
* e3 = NOR(not SEL1, not SEL0)
NE3P1 e3p s1n VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NE3P2 e3 s0n e3p VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NE3N1 e3 s1n VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NE3N2 e3 s0n VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR2
NEB0P e0n e0 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ complement for the PMOS of gate 0
NEB0N e0n e0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ complement
NEB1P e1n e1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ complement
NEB1N e1n e1 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ complement
NEB2P e2n e2 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ complement
NEB2N e2n e2 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ complement
NEB3P e3n e3 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ complement
NEB3N e3n e3 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ complement
* Mux: 2+2-fin gates, about 2 kohm on. The gate is not equally strong high and low, so in series with
* 100 kohm it lowers the mean by 0.09 % (ff) to 0.32 % (ss) of duty; the reference takes that back.
NM0N mx e0 CK0 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ TG for CK0
NM0P mx e0n CK0 VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ TG for CK0
NM1N mx e1 CK90 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ TG for CK90
NM1P mx e1n CK90 VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ TG for CK90
NM2N mx e2 CK180 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ TG for CK180
NM2P mx e2n CK180 VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ TG for CK180
NM3N mx e3 CK270 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ TG for CK270
NM3P mx e3n CK270 VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ TG for CK270
* Low-pass: two sections of 100 kohm and 30 fF (3 ns each). At 4 GHz the ladder attenuates about 5600x:
* a 0.7 V square wave leaves about 0.16 mV of ripple (0.4 mV at ff). Its slow pole, about 8 ns (11 ns at
* ss), settles a duty step to a few % within one 32 ns comparison cycle.
R1 mx f1 {100k*rscale} $ first section
C1 f1 VSS {30f*cscale} $ first section
R2 f1 inp {100k*rscale} $ second section
C2 inp VSS {30f*cscale} $ second section: also takes the comparator's kickback
* Reference: a divider (400 kohm, 1.75 uA) through the same two sections, so supply noise and kickback
* reach both inputs alike. It sits at 0.498 VDD, not VDD/2, because the mux node's mean reads 0.0 (ff)
* to 0.4 % (ss) of duty below the spine's crossing duty.
RA VDD h {200.8k*rscale} $ divider upper
RB h VSS {199.2k*rscale} $ divider lower
R3 h g1 {100k*rscale} $ reference first section
C3 g1 VSS {30f*cscale} $ reference first section
R4 g1 inn {100k*rscale} $ reference second section
C4 inn VSS {30f*cscale} $ reference second section
* Chopper: CHOP = 0 passes inp to cp and inn to cn; CHOP = 1 swaps them. No DC current flows, but the
* input pair's gate current at the clock edge drops across these gates, and each chop state has its own.
* With 1-fin gates their mismatch left up to 0.7 % of duty that chopping does not cancel. 6-fin gates
* leak at 125 C enough to pull the reference 10 mV towards a phase input held at 0 V, so they are 3+3.
NCHP chn CHOP VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ CHOP inverse
NCHN chn CHOP VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ CHOP inverse
NS1N cp chn inp VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ straight: inp -> cp
NS1P cp CHOP inp VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ straight
NS2N cn chn inn VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ straight: inn -> cn
NS2P cn CHOP inn VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ straight
NS3N cp CHOP inn VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ swapped: inn -> cp
NS3P cp chn inn VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ swapped
NS4N cn CHOP inp VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ swapped: inp -> cn
NS4P cn chn inp VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ swapped
* StrongARM: CLK low precharges; CLK high evaluates. Inputs near VDD/2. The input pair sets nearly all
* of the raw offset (1.6 % of duty for 10 mV), so it is 24 fins, about 0.5 % of duty sigma a device. Each
* chop state's SAR must reach the untrimmed error plus the raw offset before the rail.
NT tail CLK VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ tail
NIA xa cp tail VSS nmos_lvt l=20n nfin=24 asej=11016a adej=11016a psej=1464n pdej=1464n $ input pair: cp above cn discharges sa (OUT = 1)
NIB xb cn tail VSS nmos_lvt l=20n nfin=24 asej=11016a adej=11016a psej=1464n pdej=1464n $ input pair
NLA sa sb xa VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ cross-coupled NMOS: next to the pair in offset
NLB sb sa xb VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ cross-coupled NMOS
NPLA sa sb VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ cross-coupled PMOS
NPLB sb sa VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ cross-coupled PMOS
NPRA sa CLK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge
NPRB sb CLK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge
NPXA xa CLK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge of the input drains: no memory of the last decision
NPXB xb CLK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge
* Output inverters and NOR SR latch. The inverters give sa and sb the same load whatever the latch
* holds. Straight into a NAND latch, the side whose NAND stack was on carried more load, which held
* the last decision against a few mV of input.
NSAP san sa VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NSAN san sa VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NSBP sbn sb VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NSBN sbn sb VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
* q = NOR(sbn, qb), qb = NOR(san, q): sa low sets q
NPQ1 pq sbn VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NPQ2 q qb pq VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NQ1 q sbn VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NQ2 q qb VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NPB1 pb san VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NPB2 qb q pb VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NB1 qb san VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NB2 qb q VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NOP OUT qb VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ OUT = not qb = q, to the logic
NON OUT qb VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NDP qd q VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ dummy on q: the latch's two sides load alike
NDN qd q VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
CW_s0n s0n VSS {0.15f*cscale*wire} $ local wire
CW_s1n s1n VSS {0.15f*cscale*wire} $ local wire
CW_e0p e0p VSS {0.15f*cscale*wire} $ local wire
CW_e1p e1p VSS {0.15f*cscale*wire} $ local wire
CW_e2p e2p VSS {0.15f*cscale*wire} $ local wire
CW_e3p e3p VSS {0.15f*cscale*wire} $ local wire
CW_e0 e0 VSS {0.15f*cscale*wire} $ local wire
CW_e1 e1 VSS {0.15f*cscale*wire} $ local wire
CW_e2 e2 VSS {0.15f*cscale*wire} $ local wire
CW_e3 e3 VSS {0.15f*cscale*wire} $ local wire
CW_e0n e0n VSS {0.15f*cscale*wire} $ local wire
CW_e1n e1n VSS {0.15f*cscale*wire} $ local wire
CW_e2n e2n VSS {0.15f*cscale*wire} $ local wire
CW_e3n e3n VSS {0.15f*cscale*wire} $ local wire
CW_mx mx VSS {0.15f*cscale*wire} $ local wire
CW_f1 f1 VSS {0.15f*cscale*wire} $ local wire
CW_inp inp VSS {0.15f*cscale*wire} $ local wire
CW_h h VSS {0.15f*cscale*wire} $ local wire
CW_g1 g1 VSS {0.15f*cscale*wire} $ local wire
CW_inn inn VSS {0.15f*cscale*wire} $ local wire
CW_chn chn VSS {0.15f*cscale*wire} $ local wire
CW_cp cp VSS {0.15f*cscale*wire} $ local wire
CW_cn cn VSS {0.15f*cscale*wire} $ local wire
CW_tail tail VSS {0.15f*cscale*wire} $ local wire
CW_xa xa VSS {0.15f*cscale*wire} $ local wire
CW_xb xb VSS {0.15f*cscale*wire} $ local wire
CW_sa sa VSS {0.15f*cscale*wire} $ local wire
CW_sb sb VSS {0.15f*cscale*wire} $ local wire
CW_q q VSS {0.15f*cscale*wire} $ local wire
CW_qb qb VSS {0.15f*cscale*wire} $ local wire
CW_san san VSS {0.15f*cscale*wire} $ local wire
CW_sbn sbn VSS {0.15f*cscale*wire} $ local wire
CW_pq pq VSS {0.15f*cscale*wire} $ local wire
CW_pb pb VSS {0.15f*cscale*wire} $ local wire
CW_qd qd VSS {0.15f*cscale*wire} $ local wire
.ends dcd
