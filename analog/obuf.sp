* obuf: phase output buffer with falling-edge duty trim (Azorq architecture, Blocks and ports).
* Non-inverting chain of four inverters from the standard input stage (nfin 2/2, the load every ring
* node sees) into the 20 fF spine (the load is in the top). T = T4..T0 sets the last stage's pull-down
* strength only: the falling edge moves, the rising (sampling) edge stays (within 0.5 ps over all codes).
* Duty at 4 GHz, tt (bench outputs): T = 0 about 58 %, T = 16 about 50 %, T = 31 about 48 %. The delay of
* the falling edge goes as 1/(strength), so steps are largest at the weak end (see the datasheet).
.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT
N1P a1 IN VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ standard input stage (the ring's load, same as the dco's dummies)
N1N a1 IN VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ standard input stage
N2P a2 a1 VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ taper x2: fan-out about 4 into stage 3
N2N a2 a1 VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ taper
N3P a3 a2 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n $ drives the last stage's gates (about 3 fF): a sharp a3 edge keeps the trim effective at strong codes
N3N a3 a2 VSS VSS nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n $ drives the last stage's gates
N4P OUT a3 VDD VDD pmos_lvt l=20n nfin=14 asej=6426a adej=6426a psej=854n pdej=854n $ rising (sampling) edge into 20 fF; 14 fins set duty 50 % at T = 16
NF OUT a3 VSS VSS nmos_lvt l=20n nfin=5 asej=2295a adej=2295a psej=305n pdej=305n $ fixed pull-down: the weakest falling edge (T = 0); 4 fins did not swing at ss
* Trim legs: input device (short, fast) over a long-channel switch that sets the leg's strength. l=100n
* makes one unit about a tenth of a fin: 31 units add about 0.8 of the fixed leg (span about 14 % duty).
NI0 OUT a3 m0 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ leg 0 input device
NI1 OUT a3 m1 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ leg 1 input device
NI2 OUT a3 m2 VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ leg 2 input device
NI3 OUT a3 m3 VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n $ leg 3 input device
NI4 OUT a3 m4 VSS nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n $ leg 4 input device
NT0 m0 T0 VSS VSS nmos_lvt l=100n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ leg 0 switch, weight 1
NT1 m1 T1 VSS VSS nmos_lvt l=100n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ leg 1 switch, weight 2
NT2 m2 T2 VSS VSS nmos_lvt l=100n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ leg 2 switch, weight 4
NT3 m3 T3 VSS VSS nmos_lvt l=100n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n $ leg 3 switch, weight 8
NT4 m4 T4 VSS VSS nmos_lvt l=100n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n $ leg 4 switch, weight 16
CW1 a1 VSS {0.15f*cscale*wire} $ local wire
CW2 a2 VSS {0.15f*cscale*wire} $ local wire
CW3 a3 VSS {0.15f*cscale*wire} $ local wire
CW4 m0 VSS {0.15f*cscale*wire} $ local wire
CW5 m1 VSS {0.15f*cscale*wire} $ local wire
CW6 m2 VSS {0.15f*cscale*wire} $ local wire
CW7 m3 VSS {0.15f*cscale*wire} $ local wire
CW8 m4 VSS {0.15f*cscale*wire} $ local wire
.ends obuf
