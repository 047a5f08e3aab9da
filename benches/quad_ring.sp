* quad: the ring, the four buffers and the detector on the spines
@HEAD@

Vvdd vdd 0 {vdd}

* code pins
@CODES@

* ring
Xdco vdd 0 en r0 r1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 up upb p0 p1 p2 p3 p4 p5 p6 p7 @DCO@
Cwp0 p0 0 {1f*cscale*wire}
Cwp1 p1 0 {1f*cscale*wire}
Cwp2 p2 0 {1f*cscale*wire}
Cwp3 p3 0 {1f*cscale*wire}
Cwp4 p4 0 {1f*cscale*wire}
Cwp5 p5 0 {1f*cscale*wire}
Cwp6 p6 0 {1f*cscale*wire}
Cwp7 p7 0 {1f*cscale*wire}

* P1's reader: the dco's own dummy stands for the divider's input stage, as on P3, P5 and P7
Xrd1 p1 vdd 0 @READER@

* buffers at mid trim into the spines
Xob0 vdd 0 p0 0 0 0 0 vdd ck0 @OB0@
Xob1 vdd 0 p2 0 0 0 0 vdd ck90 @OB1@
Xob2 vdd 0 p4 0 0 0 0 vdd ck180 @OB2@
Xob3 vdd 0 p6 0 0 0 0 vdd ck270 @OB3@
Cw0 ck0 0 {1f*cscale*wire}
Cs0 ck0 0 {20f*cscale*wire}
Cw90 ck90 0 {1f*cscale*wire}
Cs90 ck90 0 {20f*cscale*wire}
Cw180 ck180 0 {1f*cscale*wire}
Cs180 ck180 0 {20f*cscale*wire}
Cw270 ck270 0 {1f*cscale*wire}
Cs270 ck270 0 {20f*cscale*wire}

* detector on the spines, CK0 selected, comparator held in precharge
Xdcd vdd 0 ck0 ck90 ck180 ck270 0 0 0 0 dcdout @DCD@
Cwdcd dcdout 0 {1f*cscale*wire}

@IC@
@OPTIONS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ @UIC@
wrdata @DATA@ @WRITE@
@SAVE@
echo AZQ_RUN_COMPLETE
.endc
.end
