* divider bench, one case: @CASE@ (the driver fills the @...@ fields)
@HEAD@
.option method=trap

* Bench inverter (ours): two in a row drive IN like a ring node.
.subckt divbench_inv VDD VSS A Y
Nn Y A VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins: an edge like a ring stage's into the 2/2 input stage
Np Y A VDD VDD pmos_lvt l=20n nfin=4 $ 4 fins
.ends divbench_inv

* supplies and controls ramp up over the first 50 ps from all-zero nodes (uic: no operating point of the
* dynamic nodes to guess)
Vbench vbench 0 pwl(0 0 50p {vdd})
Vdut vdut 0 pwl(0 0 50p {vdd})

* IN: a pulse of 25 ps edges through two inverters, with the 1 fF of wire between blocks
Vpin pin 0 pulse(0 {vdd} @IN_DELAY@ 25p 25p @IN_WIDTH@ @IN_PERIOD@)
Xin1 vbench 0 pin pin1 divbench_inv
Xin2 vbench 0 pin1 in divbench_inv
Cpin1 pin1 0 {0.15f*cscale*wire}
Cin in 0 {1f*cscale*wire}

* code and control inputs: sources through 50 ohm and 1 fF of wire
@CONTROLS@

Xdut vdut 0 in m0 m1 m2 m3 m4 cnt rst div div4 divr divrb divider

* loads: DIV and DIV4 go to the logic (1 fF of wire, an input inverter); DIVR and DIVRB to the BBPD's
* StrongARM input pair (about 0.3 fF of gate each: an inverter of 4/4 fins) and 1 fF of wire each
.subckt divbench_load VDD VSS A
Nn y A VSS VSS nmos_lvt l=20n nfin=4 $ 8 fins of gate, about 0.3 fF
Np y A VDD VDD pmos_lvt l=20n nfin=4
Cy y VSS {0.15f*cscale*wire}
.ends divbench_load
Cdiv div 0 {1f*cscale*wire}
Xdivl vbench 0 div divbench_inv_small
Cdiv4 div4 0 {1f*cscale*wire}
Xdiv4l vbench 0 div4 divbench_inv_small
Cdivr divr 0 {1f*cscale*wire}
Xdivrl vbench 0 divr divbench_load
Cdivrb divrb 0 {1f*cscale*wire}
Xdivrbl vbench 0 divrb divbench_load
.subckt divbench_inv_small VDD VSS A
Nn y A VSS VSS nmos_lvt l=20n nfin=1 $ the logic's input gate
Np y A VDD VDD pmos_lvt l=20n nfin=1
Cy y VSS {0.15f*cscale*wire}
.ends divbench_inv_small

.control
set wr_singlescale
set wr_vecnames
tran @T_MAX@ @T_STOP@ 0 @T_MAX@ uic
wrdata @WAVES@ v(in) v(xdut.ck0b) v(xdut.a0b) v(xdut.divi) v(xdut.qbr1) v(div) v(div4) v(divr) v(divrb) v(rst) i(vdut)
echo AZQ_RUN_COMPLETE
.endc
.end
