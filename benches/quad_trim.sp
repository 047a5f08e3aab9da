* quad: one seed's buffers on its replayed ring period, stepped through trim codes
@HEAD@

Vvdd vdd 0 {vdd}

* trim pins
@CONTROLS@

* ring phases
* The ring run gives each phase under the buffer's input stage and its wire, so the replay only has to
* keep that voltage: 10 ohm leaves the input stage's own kickback without reshaping the edges.
@RING@

* buffers into the spines
Xob0 vdd 0 p0 ta0 ta1 ta2 ta3 ta4 ck0 @OB0@
Xob1 vdd 0 p2 tb0 tb1 tb2 tb3 tb4 ck90 @OB1@
Xob2 vdd 0 p4 tc0 tc1 tc2 tc3 tc4 ck180 @OB2@
Xob3 vdd 0 p6 td0 td1 td2 td3 td4 ck270 @OB3@
Cw0 ck0 0 {1f*cscale*wire}
Cs0 ck0 0 {20f*cscale*wire}
Cw90 ck90 0 {1f*cscale*wire}
Cs90 ck90 0 {20f*cscale*wire}
Cw180 ck180 0 {1f*cscale*wire}
Cs180 ck180 0 {20f*cscale*wire}
Cw270 ck270 0 {1f*cscale*wire}
Cs270 ck270 0 {20f*cscale*wire}

* detector on the spines, as in the ring run
Xdcd vdd 0 ck0 ck90 ck180 ck270 0 0 0 0 dcdout @DCD@
Cwdcd dcdout 0 {1f*cscale*wire}

* the detector's low-pass starts near its mean, as in the ring run
.ic v(xdcd.f1)={vdd/2} v(xdcd.inp)={vdd/2}

@OPTIONS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ uic
wrdata @DATA@ @WRITE@
echo AZQ_RUN_COMPLETE
.endc
.end
