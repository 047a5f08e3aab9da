* duty: four mismatched obufs on the seed's replayed ring, every trim code
@HEAD@

VDDO vddo 0 {vdd}
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

@CONTROLS@

* ring phases
@RING@

* buffers into the spine
XOB0 vddo 0 p0 ta0 ta1 ta2 ta3 ta4 ck0 @OBUF0@
XOB1 vddo 0 p2 tb0 tb1 tb2 tb3 tb4 ck90 @OBUF1@
XOB2 vddo 0 p4 tc0 tc1 tc2 tc3 tc4 ck180 @OBUF2@
XOB3 vddo 0 p6 td0 td1 td2 td3 td4 ck270 @OBUF3@
Cw0 ck0 0 {1f*cscale*wire}
Cs0 ck0 0 {20f*cscale*wire}
Cw90 ck90 0 {1f*cscale*wire}
Cs90 ck90 0 {20f*cscale*wire}
Cw180 ck180 0 {1f*cscale*wire}
Cs180 ck180 0 {20f*cscale*wire}
Cw270 ck270 0 {1f*cscale*wire}
Cs270 ck270 0 {20f*cscale*wire}

* detector on the spine
* It loads the four phases as on the chip: CK0 selected, CLK held low by the logic, so it precharges.
* Its mux node and first section give the gate's own drop on CK0. Its copy comes without the quiet
* comparator, so OUT is left open on its wire.
Nlop lo vddb vddb vddb pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nlon lo vddb 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Cwlo lo 0 {1f*cscale*wire}
XDCD vddc 0 ck0 ck90 ck180 ck270 lo lo lo lo dout @DCD@
Cwd dout 0 {1f*cscale*wire}
@IC@

@OPTIONS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ uic
wrdata @DATA@ v(ck0) v(ck90) v(ck180) v(ck270) v(xdcd.mx) v(xdcd.f1)
echo AZQ_RUN_COMPLETE
.endc
.end
