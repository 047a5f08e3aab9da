* outputs: dcd decisions
@HEAD@

VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* spine phases: 4 GHz, equal 20 ps edges, 50 ohm; ck0 and ck180 at @DLO@ %, ck90 and ck270 at @DHI@ %
@CLOCKS@

@CONTROLS@

XDCD vddc 0 ck0 ck90 ck180 ck270 sel0 sel1 chop clk out dcd
CWO out 0 {1f*cscale*wire}
NLP lo out vddb vddb pmos_lvt l=20n nfin=2
NLN lo out 0 0 nmos_lvt l=20n nfin=2

* the filters start at their means, so the first decision needs no cold settling
.ic v(xdcd.f1)=@VLO@ v(xdcd.inp)=@VLO@ v(xdcd.g1)=@VHALF@ v(xdcd.inn)=@VHALF@
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ uic
meas tran idcd avg i(VDDC) from=@PFROM@ to=@PTO@
wrdata outputs_dcd.dat v(clk) v(out) v(xdcd.inp) v(xdcd.inn)
echo AZQ_RUN_COMPLETE
.endc
.end
