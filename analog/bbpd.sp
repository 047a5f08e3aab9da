.subckt bbpd VDD VSS CK D DB UP UPB

* input inverters, crossed
* di = not DB drives the D side and dbi = not D the DB side. Their delay puts the latch's sampling
* instant back on CK's edge at the pins, and they keep the latch's kickback off DIVR and DIVRB.
* The pull-down is a 1-fin over 2-fin stack, which puts the inverters' trip point where the divider's
* own edges (6-11 ps, 20-80 %) turn the decision at CK's crossing. A single fin left the turning point
* 1.4 ps late at tt and ss, a 1-over-1 stack 1.1 ps early at ss.
NBPA di DB VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ strong rise, so di and dbi cross high and the pair has overdrive
NBNA di DB nsa VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ weak fall
NBNA2 nsa DB VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NBPB dbi D VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
NBNB dbi D nsb VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NBNB2 nsb D VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n

* strongarm latch
NT tail CK VSS VSS nmos_lvt l=20n nfin=20 asej=9180a adej=9180a psej=1220n pdej=1220n $ 20 fins: the aperture tracks the input inverters over corners (8 fins left ss 1.5 ps later than ff)
NIA xa di tail VSS nmos_lvt l=20n nfin=7 asej=3213a adej=3213a psej=427n pdej=427n $ input pair; 10 fins moved the turning point at no corner
NIB xb dbi tail VSS nmos_lvt l=20n nfin=7 asej=3213a adej=3213a psej=427n pdej=427n
NLA sa sb xa VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ regeneration
NLB sb sa xb VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NPLA sa sb VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ restores the winning side to VDD
NPLB sb sa VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NPRA sa CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge, 2 ns available
NPRB sb CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
* Precharge xa and xb to VDD as well. Left at VDD - Vt through NLA/NLB, they kept part of the last
* decision (0.25 ps of hysteresis at ss).
NPXA xa CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NPXB xb CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n

* Buffer sa and sb before the SR latch. A NAND latch on them loaded the two sides unequally by its
* state, which gave 1 ps of hysteresis at every corner.
NPSA san sa VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ equal, light loads on sa and sb
NNSA san sa VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NPSB sbn sb VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NNSB sbn sb VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n

* nor sr latch, sbn high sets q (UP)
NPQ1 pq san VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ 2 fins for the series pair
NPQ2 q qb pq VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NQ1 q san VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NQ2 q qb VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NPB1 pb sbn VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NPB2 qb q pb VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NB1 qb sbn VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NB2 qb q VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n

* output drivers, UP = q
NPUP UP qb VDD VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ about 3.5 fF of bank, wire and logic input
NUP UP qb VSS VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n
NPUB UPB q VDD VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n
NUB UPB q VSS VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n

* local wire
CW1 tail VSS {0.15f*cscale*wire}
CW2 xa VSS {0.15f*cscale*wire}
CW3 xb VSS {0.15f*cscale*wire}
CW4 sa VSS {0.15f*cscale*wire}
CW5 sb VSS {0.15f*cscale*wire}
CW6 q VSS {0.15f*cscale*wire}
CW7 qb VSS {0.15f*cscale*wire}
CW8 san VSS {0.15f*cscale*wire}
CW9 sbn VSS {0.15f*cscale*wire}
CW10 pq VSS {0.15f*cscale*wire}
CW11 di VSS {0.15f*cscale*wire}
CW12 pb VSS {0.15f*cscale*wire}
CW13 dbi VSS {0.15f*cscale*wire}
CW14 nsa VSS {0.15f*cscale*wire}
CW15 nsb VSS {0.15f*cscale*wire}
.ends bbpd
