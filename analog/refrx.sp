* refrx: reference clock receiver (Azorq architecture, Blocks and ports).
* A Schmitt inverter with 50-100 mV of hysteresis, then two inverters that drive REFCK (the BBPD's CK,
* the logic's clock and the wire). OUT is inverted: REFCK rises when REFIN falls. IN is fed from a
* 250 MHz 0/VDD source through 50 ohm; the input stack is about 0.5 fF, so the source's RC is 0.03 ps.
.subckt refrx VDD VSS IN OUT
* Schmitt trigger. Stacks of 4 fins against 1-fin feedback devices: hysteresis 58/78/90 mV at ss/tt/ff
* (3 fins gave 101 mV at tt, 5 fins 62 mV); the trip points sit about VDD/2 (0.30 and 0.38 V at tt).
NP1 px IN VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ upper pull-up of the stack
NP2 sy IN px VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ lower pull-up; 4 fins against NPF sets the falling trip point
NN2 sy IN nx VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ upper pull-down; 4 fins against NNF sets the rising trip point
NN1 nx IN VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ lower pull-down of the stack
NPF px sy VSS VDD pmos_lvt l=21n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ feedback: holds px low while sy is low (lowers the falling trip); 21 nm keeps ss at -40 C under 100 mV
NNF nx sy VDD VSS nmos_lvt l=21n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ feedback: holds nx high while sy is high (raises the rising trip); 21 nm as NPF
* Two inverters give a sharp REFCK edge into the BBPD clock (about 2 fF), the logic clock input and
* wire (3 fF): a fast CK edge keeps the BBPD's sampling instant close to CK's crossing at every corner.
NP3 sb sy VDD VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ first buffer: fan-out 4 into the output stage
NN3 sb sy VSS VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ first buffer
NP4 OUT sb VDD VDD pmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n $ REFCK rising edge (the sampling edge): 12 fins into about 5 fF, about 10 ps 10-90 %
NN4 OUT sb VSS VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n $ REFCK falling edge (precharge), less critical
CW1 px VSS {0.15f*cscale*wire} $ local wire
CW2 nx VSS {0.15f*cscale*wire} $ local wire
CW3 sy VSS {0.15f*cscale*wire} $ local wire
CW4 sb VSS {0.15f*cscale*wire} $ local wire
.ends refrx
