* outputs: four obufs on the ring near 4 GHz
@HEAD@

Vdco vdco 0 {vdd}
VDDO vddo 0 {vdd}
Vbench vbench 0 {vdd}

@CONTROLS@

* ring, every phase with its wire; p1 feeds the divider's input stage
Xdco vdco 0 en r0 r1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 up upb p0 p1 p2 p3 p4 p5 p6 p7 dco
Cwp0 p0 0 {1f*cscale*wire}
Cwp1 p1 0 {1f*cscale*wire}
Cwp2 p2 0 {1f*cscale*wire}
Cwp3 p3 0 {1f*cscale*wire}
Cwp4 p4 0 {1f*cscale*wire}
Cwp5 p5 0 {1f*cscale*wire}
Cwp6 p6 0 {1f*cscale*wire}
Cwp7 p7 0 {1f*cscale*wire}
Ndn d1 p1 0 0 nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Ndp d1 p1 vbench vbench pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Cwd1 d1 0 {0.15f*cscale*wire}

* buffers into the spine
XOB0 vddo 0 p0 ta0 ta1 ta2 ta3 ta4 ck0 obuf
XOB1 vddo 0 p2 tb0 tb1 tb2 tb3 tb4 ck90 obuf
XOB2 vddo 0 p4 tc0 tc1 tc2 tc3 tc4 ck180 obuf
XOB3 vddo 0 p6 td0 td1 td2 td3 td4 ck270 obuf
Cw0 ck0 0 {1f*cscale*wire}
Cs0 ck0 0 {20f*cscale*wire}
Cw90 ck90 0 {1f*cscale*wire}
Cs90 ck90 0 {20f*cscale*wire}
Cw180 ck180 0 {1f*cscale*wire}
Cs180 ck180 0 {20f*cscale*wire}
Cw270 ck270 0 {1f*cscale*wire}
Cs270 ck270 0 {20f*cscale*wire}

.ic v(p0)=0 v(p4)=@VDD@
@OPTIONS@
.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ uic
meas tran iob avg i(VDDO) from=@PFROM@ to=@PTO@
wrdata @DATA@ v(p0) v(p2) v(p4) v(p6) v(ck0) v(ck90) v(ck180) v(ck270)
echo AZQ_RUN_COMPLETE
.endc
.end
