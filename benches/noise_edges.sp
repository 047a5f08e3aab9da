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

* ring, the measured buffer on P0 and the divider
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
Cs0 ck0 0 {21f*cscale*wire} $ spine and wire
Xl2 p2 vdd 0 dco_dummy $ input stages of the other three buffers, as the dco's own dummies stand for them
Xl4 p4 vdd 0 dco_dummy
Xl6 p6 vdd 0 dco_dummy
Xdiv vdd 0 p1 m0 m1 m2 m3 m4 cnt rst div div4 divr divrb divider
Cwd div 0 {1f*cscale*wire}
Cwd4 div4 0 {1f*cscale*wire}
Cwr divr 0 {1f*cscale*wire}
Cwrb divrb 0 {1f*cscale*wire}
Xgd vdd 0 div noise_gate
Xgd4 vdd 0 div4 noise_gate

* reference through 50 ohm, receiver and detector
Vref src 0 @REF_SOURCE@
Rref src refin {50*rscale}
Cwin refin 0 {1f*cscale*wire}
Xrx vdd 0 refin refck refrx
Cwck refck 0 {1f*cscale*wire}
Clog refck 0 {2f*cscale} $ logic clock pins
Xpd vdd 0 refck divr divrb pup pupb bbpd
Cup pup 0 {2f*cscale} $ proportional bank gates
Cupb pupb 0 {2f*cscale}
Cwdu pup 0 {1f*cscale*wire}
Cwdub pupb 0 {1f*cscale*wire}
Xgu vdd 0 pup noise_gate
Xgub vdd 0 pupb noise_gate

@STIMULUS@

.option method=trap
.control
set num_threads=1
@ANALYSIS@
echo AZQ_RUN_COMPLETE
.endc
.end
