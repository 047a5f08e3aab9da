* obuf: phase output buffer with falling-edge duty trim (Azorq architecture, Blocks and ports).
.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT

* input stage
* The wide NMOS sets the rising edge's offset against the ring node's slope. The dco's dummies and
* P1's pad copy this stage and the three inverters on a1.
N1P a1 IN VDD VDD pmos_lvt l=20n nfin=20 asej=9180a adej=9180a psej=1220n pdej=1220n
N1N a1 IN VSS VSS nmos_lvt l=20n nfin=32 asej=14688a adej=14688a psej=1952n pdej=1952n
N2P a2 a1 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
N2N a2 a1 VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
N3P f a1 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
N3N f a1 VSS VSS nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
N5P e a1 VDD VDD pmos_lvt l=20n nfin=32 asej=14688a adej=14688a psej=1952n pdej=1952n
N5N e a1 VSS VSS nmos_lvt l=20n nfin=32 asej=14688a adej=14688a psej=1952n pdej=1952n

* rising path
* 12 inverters from a2 to the gate driver. Each one is wide on the side that acts on the rising edge,
* and together they match the falling path's ramp at mid code.
ND1P d1 a2 VDD VDD pmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND1N d1 a2 VSS VSS nmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n
ND2P d2 d1 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
ND2N d2 d1 VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND3P d3 d2 VDD VDD pmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND3N d3 d2 VSS VSS nmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n
ND4P d4 d3 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
ND4N d4 d3 VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND5P d5 d4 VDD VDD pmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND5N d5 d4 VSS VSS nmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n
ND6P d6 d5 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
ND6N d6 d5 VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND7P d7 d6 VDD VDD pmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND7N d7 d6 VSS VSS nmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n
ND8P d8 d7 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
ND8N d8 d7 VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND9P d9 d8 VDD VDD pmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND9N d9 d8 VSS VSS nmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n
ND10P d10 d9 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
ND10N d10 d9 VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND11P d11 d10 VDD VDD pmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
ND11N d11 d10 VSS VSS nmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n
ND12P d12 d11 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
ND12N d12 d11 VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n

* gate of the last PMOS
* gp falls once the chain has passed the edge, long after gn, and rises as soon as f falls, well
* before gn rises, so the last stage never conducts through.
NGPP gp d12 VDD VDD pmos_lvt l=20n nfin=14 asej=6426a adej=6426a psej=854n pdej=854n
NGPF gp f VDD VDD pmos_lvt l=20n nfin=14 asej=6426a adej=6426a psej=854n pdej=854n
NGPN gp d12 gs VSS nmos_lvt l=20n nfin=28 asej=12852a adej=12852a psej=1708n pdej=1708n
NGPS gs f VSS VSS nmos_lvt l=20n nfin=28 asej=12852a adej=12852a psej=1708n pdej=1708n

* falling path
* r is held low while e is high and ramps up through RR into the trim once e falls. gn follows r
* through x and rises only while f is low.
NRP rs e VDD VDD pmos_lvt l=20n nfin=192 asej=88128a adej=88128a psej=11712n pdej=11712n
RR rs r {1.065k*rscale} $ about 0.9 ps a code; NRP is wide so that RR sets the step at every corner
NRN r e VSS VSS nmos_lvt l=20n nfin=32 asej=14688a adej=14688a psej=1952n pdej=1952n
NXP x r VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NXN x r VSS VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n

* gate of the last NMOS
NGNP gm f VDD VDD pmos_lvt l=20n nfin=32 asej=14688a adej=14688a psej=1952n pdej=1952n
NGNX gn x gm VDD pmos_lvt l=20n nfin=32 asej=14688a adej=14688a psej=1952n pdej=1952n
NGNF gn f VSS VSS nmos_lvt l=20n nfin=14 asej=6426a adej=6426a psej=854n pdej=854n
NGNY gn x VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n

* trim capacitance on r
* Bit k is 2^k units of a 3-fin NMOS switch and a 12-fin PMOS capacitor, the switch driven by the
* inverse of Tk. An open unit leaves only its switch's drain on r. Each bit's own net carries 2^k
* units of wire, so the bits stay binary. A higher code removes more load and gives an earlier fall.
NS0 s0 k0 r VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n
NC0 VDD s0 VDD VDD pmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n
NS1 s1 k1 r VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
NC1 VDD s1 VDD VDD pmos_lvt l=20n nfin=24 asej=11016a adej=11016a psej=1464n pdej=1464n
NS2 s2 k2 r VSS nmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n
NC2 VDD s2 VDD VDD pmos_lvt l=20n nfin=48 asej=22032a adej=22032a psej=2928n pdej=2928n
NS3 s3 k3 r VSS nmos_lvt l=20n nfin=24 asej=11016a adej=11016a psej=1464n pdej=1464n
NC3 VDD s3 VDD VDD pmos_lvt l=20n nfin=96 asej=44064a adej=44064a psej=5856n pdej=5856n
NS4 s4 k4 r VSS nmos_lvt l=20n nfin=48 asej=22032a adej=22032a psej=2928n pdej=2928n
NC4 VDD s4 VDD VDD pmos_lvt l=20n nfin=192 asej=88128a adej=88128a psej=11712n pdej=11712n
NK0P k0 T0 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NK0N k0 T0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NK1P k1 T1 VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NK1N k1 T1 VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NK2P k2 T2 VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
NK2N k2 T2 VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
NK3P k3 T3 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
NK3N k3 T3 VSS VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
NK4P k4 T4 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
NK4N k4 T4 VSS VSS nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n

* last stage into the spine
N4P OUT gp VDD VDD pmos_lvt l=20n nfin=40 asej=18360a adej=18360a psej=2440n pdej=2440n
N4N OUT gn VSS VSS nmos_lvt l=20n nfin=36 asej=16524a adej=16524a psej=2196n pdej=2196n

* local wire
CWa1 a1 VSS {0.15f*cscale*wire}
CWa2 a2 VSS {0.15f*cscale*wire}
CWf f VSS {0.15f*cscale*wire}
CWe e VSS {0.15f*cscale*wire}
CWd1 d1 VSS {0.15f*cscale*wire}
CWd2 d2 VSS {0.15f*cscale*wire}
CWd3 d3 VSS {0.15f*cscale*wire}
CWd4 d4 VSS {0.15f*cscale*wire}
CWd5 d5 VSS {0.15f*cscale*wire}
CWd6 d6 VSS {0.15f*cscale*wire}
CWd7 d7 VSS {0.15f*cscale*wire}
CWd8 d8 VSS {0.15f*cscale*wire}
CWd9 d9 VSS {0.15f*cscale*wire}
CWd10 d10 VSS {0.15f*cscale*wire}
CWd11 d11 VSS {0.15f*cscale*wire}
CWd12 d12 VSS {0.15f*cscale*wire}
CWgp gp VSS {0.15f*cscale*wire}
CWgs gs VSS {0.15f*cscale*wire}
CWrs rs VSS {0.15f*cscale*wire}
CWr r VSS {0.15f*cscale*wire}
CWx x VSS {0.15f*cscale*wire}
CWgm gm VSS {0.15f*cscale*wire}
CWgn gn VSS {0.15f*cscale*wire}
CWk0 k0 VSS {0.15f*cscale*wire}
CWk1 k1 VSS {0.15f*cscale*wire}
CWk2 k2 VSS {0.15f*cscale*wire}
CWk3 k3 VSS {0.15f*cscale*wire}
CWk4 k4 VSS {0.15f*cscale*wire}
CWs0 s0 VSS {0.15f*cscale*wire}
CWs1 s1 VSS {0.30f*cscale*wire}
CWs2 s2 VSS {0.60f*cscale*wire}
CWs3 s3 VSS {1.20f*cscale*wire}
CWs4 s4 VSS {2.40f*cscale*wire}
.ends obuf
