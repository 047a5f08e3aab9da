* divider bench: the ring's P1, replayed at each case's code, into the divider
@HEAD@

* logic inputs and the bbpd's input pair
.subckt divbench_logic VDD VSS A
Nn y A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Np y A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Cy y VSS {0.15f*cscale*wire}
.ends divbench_logic
* the bbpd's input inverter on each of DIVR and DIVRB, into its input pair's gate with the tail precharged
.subckt divbench_pair VDD VSS A
Nn y A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Np y A VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Ng VDD y VDD VSS nmos_lvt l=20n nfin=7 asej=3213a adej=3213a psej=427n pdej=427n
Cy y VSS {0.15f*cscale*wire}
.ends divbench_pair

* supplies: the divider ramps up from all-zero nodes, so no operating point of its dynamic nodes is guessed
Vbench vbench 0 {vdd}
Vdut vdut 0 pwl(0 0 50p {vdd})

@CONTROLS@

* ring phase P1
* The ring's run gives P1 under the same input stage and wire, so the replay only has to keep that
* voltage: 10 ohm leaves the divider's own kickback on IN without reshaping the edges.
@REPLAY@
Rin in_s in 10
Cwin in 0 {1f*cscale*wire}

Xdut vdut 0 in m0 m1 m2 m3 m4 cnt rst div div4 divr divrb divider

* outputs: div and div4 to the logic, divr and divrb to the bbpd
Cdiv div 0 {1f*cscale*wire}
Xdivl vbench 0 div divbench_logic
Cdiv4 div4 0 {1f*cscale*wire}
Xdiv4l vbench 0 div4 divbench_logic
Cdivr divr 0 {1f*cscale*wire}
Xdivrl vbench 0 divr divbench_pair
Cdivrb divrb 0 {1f*cscale*wire}
Xdivrbl vbench 0 divrb divbench_pair

@OPTIONS@
.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata waves.dat v(in) v(xdut.xout.ckb) v(xdut.a0b) v(xdut.divi) v(xdut.qbr1) v(div) v(div4) v(divr) v(divrb) v(rst) i(vdut)
echo AZQ_RUN_COMPLETE
.endc
.end
