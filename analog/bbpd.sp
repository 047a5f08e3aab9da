* bbpd: bang-bang phase detector (Azorq architecture, Blocks and ports).
* A StrongARM latch samples D (DIVR) against DB (DIVRB) at CK's rising edge; a NAND SR latch holds the
* decision for a whole reference cycle; one inverter per output drives UP/UPB full swing into the DCO's
* proportional bank (about 2 fF of switch gates and 1 fF of wire) and the logic.
* UP = 1, UPB = 0 when D is still low at CK's rising edge (DCO late).
.subckt bbpd VDD VSS CK D DB UP UPB
* Input inverters, crossed: di = not DB drives the D side, dbi = not D the DB side. The bare StrongARM
* decides about 11 ps after CK crosses VDD/2 at tt; one inverter's delay on D/DB puts the sampling
* instant back on CK's edge at the pin (bench frontend: zero offset at +0.0/+1.8/-0.8 ps at tt/ss/ff),
* and the inverters keep the latch's kickback off DIVR/DIVRB. A strong pull-up and a weak pull-down make
* di/dbi cross high, so the input pair has overdrive at the decision (a 1/1 inverter: zero at +2.5 ps).
NBPA di DB VDD VDD pmos_lvt l=20n nfin=4 $ di = not DB: fast rise of the D side
NBNA di DB VSS VSS nmos_lvt l=20n nfin=1 $ di: slow fall, so di/dbi cross above VDD/2
NBPB dbi D VDD VDD pmos_lvt l=20n nfin=4 $ dbi = not D
NBNB dbi D VSS VSS nmos_lvt l=20n nfin=1 $ dbi
* StrongARM latch: CK low precharges sa/sb to VDD (xa/xb follow to VDD-Vt through NLA/NLB; precharging them
* to VDD too added 3 ps of decision delay that grew at ss); CK high evaluates.
NT tail CK VSS VSS nmos_lvt l=20n nfin=8 $ tail: strong, so the integration is short and its instant varies little by corner
NIA xa di tail VSS nmos_lvt l=20n nfin=7 $ input pair: 7 fins; a heavier di/dbi and more gain move the sampling instant 1.3 ps earlier than 3 fins
NIB xb dbi tail VSS nmos_lvt l=20n nfin=7 $ input pair (DB side)
NLA sa sb xa VSS nmos_lvt l=20n nfin=2 $ cross-coupled NMOS: regeneration
NLB sb sa xb VSS nmos_lvt l=20n nfin=2 $ cross-coupled NMOS
NPLA sa sb VDD VDD pmos_lvt l=20n nfin=2 $ cross-coupled PMOS: restores the winning side to VDD
NPLB sb sa VDD VDD pmos_lvt l=20n nfin=2 $ cross-coupled PMOS
NPRA sa CK VDD VDD pmos_lvt l=20n nfin=1 $ precharge of the outputs (250 MHz: 2 ns to do it)
NPRB sb CK VDD VDD pmos_lvt l=20n nfin=1 $ precharge
* D high discharges sa (sa falls); D low (DB high) discharges sb: sb low sets q (UP).
* NAND SR latch: q = NAND(sb, qb), qb = NAND(sa, q). Both inputs high (precharge) hold the state.
NPQ1 q sb VDD VDD pmos_lvt l=20n nfin=1 $ NAND q: 1-fin gates keep the load on sa/sb light and equal
NPQ2 q qb VDD VDD pmos_lvt l=20n nfin=1 $ NAND q
NQ1 q sb nq VSS nmos_lvt l=20n nfin=2 $ NAND q, 2 fins for the series pair
NQ2 nq qb VSS VSS nmos_lvt l=20n nfin=2 $ NAND q
NPB1 qb sa VDD VDD pmos_lvt l=20n nfin=1 $ NAND qb
NPB2 qb q VDD VDD pmos_lvt l=20n nfin=1 $ NAND qb
NB1 qb sa nb VSS nmos_lvt l=20n nfin=2 $ NAND qb
NB2 nb q VSS VSS nmos_lvt l=20n nfin=2 $ NAND qb
* Output inverters: UP = not qb = q, UPB = not q; each drives about 3.5 fF (bank, wire, logic input).
NPUP UP qb VDD VDD pmos_lvt l=20n nfin=3 $ UP drive
NUP UP qb VSS VSS nmos_lvt l=20n nfin=3 $ UP drive
NPUB UPB q VDD VDD pmos_lvt l=20n nfin=3 $ UPB drive
NUB UPB q VSS VSS nmos_lvt l=20n nfin=3 $ UPB drive
CW1 tail VSS {0.15f*cscale*wire} $ local wire
CW2 xa VSS {0.15f*cscale*wire} $ local wire
CW3 xb VSS {0.15f*cscale*wire} $ local wire
CW4 sa VSS {0.15f*cscale*wire} $ local wire
CW5 sb VSS {0.15f*cscale*wire} $ local wire
CW6 q VSS {0.15f*cscale*wire} $ local wire
CW7 qb VSS {0.15f*cscale*wire} $ local wire
CW8 nq VSS {0.15f*cscale*wire} $ local wire
CW9 nb VSS {0.15f*cscale*wire} $ local wire
CW11 di VSS {0.15f*cscale*wire} $ local wire
CW13 dbi VSS {0.15f*cscale*wire} $ local wire
.ends bbpd
