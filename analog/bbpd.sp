.subckt bbpd VDD VSS CK D DB UP UPB

* input inverters, crossed
* di = not DB drives the D side and dbi = not D the DB side. Their delay puts the latch's sampling
* instant back on CK's edge at the pins, and they keep the latch's kickback off DIVR and DIVRB.
NBPA di DB VDD VDD pmos_lvt l=20n nfin=4 $ strong rise, so di and dbi cross high and the pair has overdrive
NBNA di DB VSS VSS nmos_lvt l=20n nfin=1 $ weak fall
NBPB dbi D VDD VDD pmos_lvt l=20n nfin=4
NBNB dbi D VSS VSS nmos_lvt l=20n nfin=1

* strongarm latch
NT tail CK VSS VSS nmos_lvt l=20n nfin=20 $ 20 fins: the aperture tracks the input inverters over corners (8 fins left ss 1.5 ps later than ff)
NIA xa di tail VSS nmos_lvt l=20n nfin=7 $ input pair; 10 fins moved the turning point at no corner
NIB xb dbi tail VSS nmos_lvt l=20n nfin=7
NLA sa sb xa VSS nmos_lvt l=20n nfin=2 $ regeneration
NLB sb sa xb VSS nmos_lvt l=20n nfin=2
NPLA sa sb VDD VDD pmos_lvt l=20n nfin=2 $ restores the winning side to VDD
NPLB sb sa VDD VDD pmos_lvt l=20n nfin=2
NPRA sa CK VDD VDD pmos_lvt l=20n nfin=1 $ precharge, 2 ns available
NPRB sb CK VDD VDD pmos_lvt l=20n nfin=1
* Precharge xa and xb to VDD as well. Left at VDD - Vt through NLA/NLB, they kept part of the last
* decision (0.25 ps of hysteresis at ss).
NPXA xa CK VDD VDD pmos_lvt l=20n nfin=1
NPXB xb CK VDD VDD pmos_lvt l=20n nfin=1

* Buffer sa and sb before the SR latch. A NAND latch on them loaded the two sides unequally by its
* state, which gave 1 ps of hysteresis at every corner.
NPSA san sa VDD VDD pmos_lvt l=20n nfin=1 $ equal, light loads on sa and sb
NNSA san sa VSS VSS nmos_lvt l=20n nfin=1
NPSB sbn sb VDD VDD pmos_lvt l=20n nfin=1
NNSB sbn sb VSS VSS nmos_lvt l=20n nfin=1

* nor sr latch, sbn high sets q (UP)
NPQ1 pq san VDD VDD pmos_lvt l=20n nfin=2 $ 2 fins for the series pair
NPQ2 q qb pq VDD pmos_lvt l=20n nfin=2
NQ1 q san VSS VSS nmos_lvt l=20n nfin=1
NQ2 q qb VSS VSS nmos_lvt l=20n nfin=1
NPB1 pb sbn VDD VDD pmos_lvt l=20n nfin=2
NPB2 qb q pb VDD pmos_lvt l=20n nfin=2
NB1 qb sbn VSS VSS nmos_lvt l=20n nfin=1
NB2 qb q VSS VSS nmos_lvt l=20n nfin=1

* output drivers, UP = q
NPUP UP qb VDD VDD pmos_lvt l=20n nfin=3 $ about 3.5 fF of bank, wire and logic input
NUP UP qb VSS VSS nmos_lvt l=20n nfin=3
NPUB UPB q VDD VDD pmos_lvt l=20n nfin=3
NUB UPB q VSS VSS nmos_lvt l=20n nfin=3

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
.ends bbpd
