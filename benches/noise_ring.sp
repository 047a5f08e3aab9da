* noise: @TITLE@
.include "@HEADER@"
.include "@NETLIST@"

.subckt noise_lbuf VDD VSS A Y
Nn1 YB A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ as the loop top's logic-input buffer
Np1 YB A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nn2 Y YB VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Np2 Y YB VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Cyb YB VSS {0.15f*cscale*wire}
.ends noise_lbuf

.subckt noise_gate VDD VSS A
Nn Y A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ the logic's input gate
Np Y A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Cy Y VSS {0.15f*cscale*wire}
.ends noise_gate

* supplies
Vdco vddd 0 {vdd}
Vdd vdd 0 {vdd}
Vnin nin 0 dc 0 ac 1 $ input of the .noise runs, unconnected
Rnin nin 0 1k

* codes and controls from the logic
@CONTROLS@

* ring and its readers: the four output buffers, and the divider's standard input stage (its flops
* do not reach P1)
Xdco vddd 0 en r0 r1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 up upb p0 p1 p2 p3 p4 p5 p6 p7 dco
Cw0 p0 0 {1f*cscale*wire}
Cw1 p1 0 {1f*cscale*wire}
Cw2 p2 0 {1f*cscale*wire}
Cw3 p3 0 {1f*cscale*wire}
Cw4 p4 0 {1f*cscale*wire}
Cw5 p5 0 {1f*cscale*wire}
Cw6 p6 0 {1f*cscale*wire}
Cw7 p7 0 {1f*cscale*wire}
Xoba vdd 0 p0 0 0 0 0 vdd ck0 obuf
Xobb vdd 0 p2 0 0 0 0 vdd ck90 obuf
Xobc vdd 0 p4 0 0 0 0 vdd ck180 obuf
Xobd vdd 0 p6 0 0 0 0 vdd ck270 obuf
Cs0 ck0 0 {21f*cscale*wire} $ spine and wire
Cs1 ck90 0 {21f*cscale*wire}
Cs2 ck180 0 {21f*cscale*wire}
Cs3 ck270 0 {21f*cscale*wire}
Ndivn dck p1 0 0 nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ divider's input stage
Ndivp dck p1 vdd vdd pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Cdck dck 0 {1f*cscale*wire}

@STIMULUS@

.option method=trap
.control
set num_threads=1
@ANALYSIS@
echo AZQ_RUN_COMPLETE
.endc
.end
