* outputs: four obufs on the replayed ring near 4 GHz
@HEAD@

VDDO vddo 0 {vdd}

@CONTROLS@

* ring phases
* The ring's run gives each phase under the buffer's input stage and its wire, so the replay only has to
* keep that voltage: 10 ohm leaves the input stage's own kickback without reshaping the edges.
@RING@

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

@OPTIONS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ uic
meas tran iob avg i(VDDO) from=@PFROM@ to=@PTO@
wrdata @DATA@ v(p0) v(p2) v(p4) v(p6) v(ck0) v(ck90) v(ck180) v(ck270)
echo AZQ_RUN_COMPLETE
.endc
.end
