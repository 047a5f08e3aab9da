* obuf: phase output buffer with falling-edge duty trim (Azorq architecture, Blocks and ports).
* Non-inverting chain of four inverters from the standard input stage (nfin 2/2, the load every ring
* node sees) into the 20 fF spine (the load is in the top). T = T4..T0 sets the last stage's pull-down
* strength only, so the falling edge moves and the rising (sampling) edge stays.
.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT
N1P a1 IN VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ the dco's dummies are the same stage
N1N a1 IN VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
N2P a2 a1 VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
N2N a2 a1 VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
N3P a3 a2 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n $ a sharp a3 edge keeps strong codes effective
N3N a3 a2 VSS VSS nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
N4P OUT a3 VDD VDD pmos_lvt l=20n nfin=20 asej=9180a adej=9180a psej=1220n pdej=1220n $ rising (sampling) edge into 20 fF; 20 fins centre the duty at T = 16
NF OUT a3 VSS VSS nmos_lvt l=20n nfin=5 asej=2295a adej=2295a psej=305n pdej=305n $ fixed pull-down, the weakest fall (T = 0); 4 fins did not swing at ss

* trim legs
* Each leg is a stack of two 20 nm devices of the leg's width, the input over the switch, so an off
* leg shows OUT one drain. Longer stacks made the legs too weak at ff, where T = 0 then added only
* 4.79 % (three devices) over T = 16.
NI0 OUT a3 m0 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NT0 m0 T0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NI1 OUT a3 m1 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NT1 m1 T1 VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NI2 OUT a3 m2 VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
NT2 m2 T2 VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
NI3 OUT a3 m3 VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
NT3 m3 T3 VSS VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
NI4 OUT a3 m4 VSS nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
NT4 m4 T4 VSS VSS nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n

* local wire
CWa1 a1 VSS {0.15f*cscale*wire}
CWa2 a2 VSS {0.15f*cscale*wire}
CWa3 a3 VSS {0.15f*cscale*wire}
CWm0 m0 VSS {0.15f*cscale*wire}
CWm1 m1 VSS {0.15f*cscale*wire}
CWm2 m2 VSS {0.15f*cscale*wire}
CWm3 m3 VSS {0.15f*cscale*wire}
CWm4 m4 VSS {0.15f*cscale*wire}
.ends obuf
