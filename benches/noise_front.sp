* noise: @TITLE@
.include "@HEADER@"
.include "@NETLIST@"

.subckt noise_gate VDD VSS A
Nn Y A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ the logic's input gate
Np Y A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Cy Y VSS {0.15f*cscale*wire}
.ends noise_gate

Vdd vdd 0 {vdd}
Vnin nin 0 dc 0 ac 1 $ input of the .noise runs, unconnected
Rnin nin 0 1k

* reference through 50 ohm, receiver and detector
Vref src 0 @REF_SOURCE@
Rref src refin {50*rscale}
Cwin refin 0 {1f*cscale*wire}
Xrx vdd 0 refin refck refrx
Cwck refck 0 {1f*cscale*wire}
Clog refck 0 {2f*cscale} $ logic clock pins
Xpd vdd 0 refck divr divrb pup pupb bbpd
Cwr divr 0 {1f*cscale*wire}
Cwrb divrb 0 {1f*cscale*wire}
Cup pup 0 {2f*cscale} $ proportional bank gates
Cupb pupb 0 {2f*cscale}
Cwdu pup 0 {1f*cscale*wire}
Cwdub pupb 0 {1f*cscale*wire}
Xgu vdd 0 pup noise_gate
Xgub vdd 0 pupb noise_gate

* buffer of P0 into its spine
Cw0 p0 0 {1f*cscale*wire}
Xoba vdd 0 p0 0 0 0 0 vdd ck0 obuf
Cs0 ck0 0 {21f*cscale*wire} $ spine and wire

@STIMULUS@

.control
set num_threads=1
@ANALYSIS@
echo AZQ_RUN_COMPLETE
.endc
.end
