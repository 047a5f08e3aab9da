* refrx: reference clock receiver (Azorq architecture, Blocks and ports).
* A Schmitt inverter with 50-100 mV of hysteresis, then two inverters that drive REFCK (the BBPD's CK,
* the logic's clock and the wire). OUT is inverted: REFCK rises when REFIN falls. IN is fed from a
* 250 MHz 0/VDD source through 50 ohm.
.subckt refrx VDD VSS IN OUT
* schmitt stage
* Hysteresis is set by the outer devices against their feedback devices, 5:1 on the pull-down side and
* 4:1 on the pull-up side. The pull-down pair is drawn at 20:4 rather than 5:1 because the larger pair
* spreads less with temperature (97 mV at ss, -40 C against 57 mV at ss, 125 C).
NP1 px IN VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ against NPF: falling trip
NP2 sy IN px VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
NN2 sy IN nx VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
NN1 nx IN VSS VSS nmos_lvt l=20n nfin=20 asej=9180a adej=9180a psej=1220n pdej=1220n $ against NNF: rising trip
NPF px sy VSS VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ holds px low while sy is low
NNF nx sy VDD VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ holds nx high while sy is high

* output buffer
* REFCK's rising edge is the detector's sampling edge, so it is kept near 10 ps into about 5 fF.
NP3 sb sy VDD VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n
NN3 sb sy VSS VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n
NP4 OUT sb VDD VDD pmos_lvt l=20n nfin=12 asej=5508a adej=5508a psej=732n pdej=732n
NN4 OUT sb VSS VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n

* local wire
CW1 px VSS {0.15f*cscale*wire}
CW2 nx VSS {0.15f*cscale*wire}
CW3 sy VSS {0.15f*cscale*wire}
CW4 sb VSS {0.15f*cscale*wire}
.ends refrx
