* outputs: dcd decisions
@HEAD@

VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* spine phases
* The buffers' own outputs on their spine, captured at the chosen trim codes on the ring, are replayed
* onto the same 21 fF. 10 ohm keeps their voltage and still lets the mux's kickback reach the spine.
@CLOCKS@

@CONTROLS@

XDCD vddc 0 ck0 ck90 ck180 ck270 sel0 sel1 chop clk out dcd
CWO out 0 {1f*cscale*wire}
NLP lo out vddb vddb pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NLN lo out 0 0 nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n

* the filters start at their means, so the first decision needs no cold settling
.ic v(xdcd.f1)=@VSTART@ v(xdcd.inp)=@VSTART@ v(xdcd.g1)=@VHALF@ v(xdcd.inn)=@VHALF@
@OPTIONS@
.control
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ uic
meas tran idcd avg i(VDDC) from=@PFROM@ to=@PTO@
wrdata outputs_dcd.dat v(clk) v(out) v(xdcd.inp) v(xdcd.inn)
echo AZQ_RUN_COMPLETE
.endc
.end
