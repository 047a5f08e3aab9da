* obuf: phase output buffer with falling-edge duty trim (Azorq architecture, Blocks and ports).
* The last stage's PMOS and NMOS have separate gate paths, each with one resistor ramp: q on the rising
* path, r on the falling path. T = T4..T0 removes binary MOS capacitance from r only, so the fall moves
* linearly with the code and the rise stays. Both ramps are ideal R into gate capacitance, so the
* untrimmed duty holds over R and transistor corners alike.
.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT

* input and taper
N1P a1 IN VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ the dco's dummies are the same stage
N1N a1 IN VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
N2P a2 a1 VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
N2N a2 a1 VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n

* hold delay
* a4 follows a2 two stages late. The reset of each ramp waits for a4, so each device of the last stage
* stays on two stages longer and finishes its edge into a doubled spine before the other one turns on.
N3P a3 a2 VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
N3N a3 a2 VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
N5P a4 a3 VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
N5N a4 a3 VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n

* rising path
* q is reset high once both a2 and a4 are low, and falls through RQ into the gate of y, its whole load.
* The wide y keeps its threshold offset, seen on the ramp's slope, at about 0.5 ps (ss).
NQP q a2 qp VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
NQP2 qp a4 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
NQN qs a2 VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
RQ q qs {19.25k*rscale} $ centres the untrimmed duty at T = 16
NYP y q VDD VDD pmos_lvt l=20n nfin=24 asej=11016a adej=11016a psej=1464n pdej=1464n
NYN y q VSS VSS nmos_lvt l=20n nfin=24 asej=11016a adej=11016a psej=1464n pdej=1464n
NGPP gp y VDD VDD pmos_lvt l=20n nfin=14 asej=6426a adej=6426a psej=854n pdej=854n
NGPN gp y VSS VSS nmos_lvt l=20n nfin=14 asej=6426a adej=6426a psej=854n pdej=854n

* falling path
* r is reset low once both a2 and a4 are high, and rises through RR. The last NMOS is then off before
* the PMOS turns on at every code, so the rise never sees the trim.
NRP rs a2 VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
RR rs r {25.5k*rscale} $ about 0.9 ps a code
NRN r a2 rn VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
NRN2 rn a4 VSS VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
NXP x r VDD VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n
NXN x r VSS VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n
NGNP gn x VDD VDD pmos_lvt l=20n nfin=14 asej=6426a adej=6426a psej=854n pdej=854n
NGNN gn x VSS VSS nmos_lvt l=20n nfin=14 asej=6426a adej=6426a psej=854n pdej=854n

* trim capacitance on r
* Each bit's PMOS has its gate on r and its source and drain on a plate (c0 to c4), which an inverter
* drives to the inverse of Tk. A plate at VDD keeps the device inverted over the whole rise of r up to
* x's threshold. A plate at VSS leaves it off, so a higher code gives an earlier fall.
NC0 c0 r c0 VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NC1 c1 r c1 VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NC2 c2 r c2 VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
NC3 c3 r c3 VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
NC4 c4 r c4 VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
ND0P c0 T0 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ plate drivers scale with their bit
ND0N c0 T0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
ND1P c1 T1 VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
ND1N c1 T1 VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
ND2P c2 T2 VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
ND2N c2 T2 VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
ND3P c3 T3 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
ND3N c3 T3 VSS VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
ND4P c4 T4 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
ND4N c4 T4 VSS VSS nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n

* last stage into the spine
* Both devices are off for about one ramp less the hold delay on each edge, and the spine holds OUT.
N4P OUT gp VDD VDD pmos_lvt l=20n nfin=40 asej=18360a adej=18360a psej=2440n pdej=2440n
N4N OUT gn VSS VSS nmos_lvt l=20n nfin=36 asej=16524a adej=16524a psej=2196n pdej=2196n

* local wire
CWa1 a1 VSS {0.15f*cscale*wire}
CWa2 a2 VSS {0.15f*cscale*wire}
CWq q VSS {0.15f*cscale*wire}
CWqp qp VSS {0.15f*cscale*wire}
CWa3 a3 VSS {0.15f*cscale*wire}
CWa4 a4 VSS {0.15f*cscale*wire}
CWrn rn VSS {0.15f*cscale*wire}
CWqs qs VSS {0.15f*cscale*wire}
CWy y VSS {0.15f*cscale*wire}
CWgp gp VSS {0.15f*cscale*wire}
CWr r VSS {0.15f*cscale*wire}
CWrs rs VSS {0.15f*cscale*wire}
CWx x VSS {0.15f*cscale*wire}
CWgn gn VSS {0.15f*cscale*wire}
CWc0 c0 VSS {0.15f*cscale*wire}
CWc1 c1 VSS {0.15f*cscale*wire}
CWc2 c2 VSS {0.15f*cscale*wire}
CWc3 c3 VSS {0.15f*cscale*wire}
CWc4 c4 VSS {0.15f*cscale*wire}
.ends obuf
