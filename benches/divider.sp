* divider bench: the ring's P1 into the divider, every case in one transient
@HEAD@

* standard input stage of an obuf
.subckt divbench_stage VDD VSS A
Nn y A VSS VSS nmos_lvt l=20n nfin=2
Np y A VDD VDD pmos_lvt l=20n nfin=2
Cy y VSS {0.15f*cscale*wire}
.ends divbench_stage

* logic inputs and the bbpd's input pair
.subckt divbench_logic VDD VSS A
Nn y A VSS VSS nmos_lvt l=20n nfin=1
Np y A VDD VDD pmos_lvt l=20n nfin=1
Cy y VSS {0.15f*cscale*wire}
.ends divbench_logic
.subckt divbench_pair VDD VSS A
Nn y A VSS VSS nmos_lvt l=20n nfin=4
Np y A VDD VDD pmos_lvt l=20n nfin=4
Cy y VSS {0.15f*cscale*wire}
.ends divbench_pair

* supplies: the divider ramps up from all-zero nodes, so no operating point of its dynamic nodes is guessed
Vbench vbench 0 {vdd}
Vdco vdco 0 {vdd}
Vdut vdut 0 pwl(0 0 50p {vdd})

@CONTROLS@

* ring with every phase loaded as in the loop top
Xdco vdco 0 en r0 r1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 up upb p0 in p2 p3 p4 p5 p6 p7 dco
Cwp0 p0 0 {1f*cscale*wire}
Cwin in 0 {1f*cscale*wire}
Cwp2 p2 0 {1f*cscale*wire}
Cwp3 p3 0 {1f*cscale*wire}
Cwp4 p4 0 {1f*cscale*wire}
Cwp5 p5 0 {1f*cscale*wire}
Cwp6 p6 0 {1f*cscale*wire}
Cwp7 p7 0 {1f*cscale*wire}
Xl0 vbench 0 p0 divbench_stage
Xl2 vbench 0 p2 divbench_stage
Xl4 vbench 0 p4 divbench_stage
Xl6 vbench 0 p6 divbench_stage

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

.ic v(p0)=0 v(p4)=@VDD@
.option method=gear klu
.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata waves.dat v(in) v(xdut.ck0b) v(xdut.a0b) v(xdut.divi) v(xdut.qbr1) v(div) v(div4) v(divr) v(divrb) v(rst) i(vdut)
echo AZQ_RUN_COMPLETE
.endc
.end
