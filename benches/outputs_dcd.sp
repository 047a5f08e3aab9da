@HEAD@
* outputs: dcd decisions. Four 4 GHz test clocks in quadrature, DC-accurate (equal 20 ps edges, so the
* mean is duty*VDD), through 50 ohm: CK0 and CK180 at @DLO@ % duty, CK90 and CK270 at @DHI@ %. CLK is
* 31.25 MHz; SEL1, SEL0 and CHOP change 2 ns after each CLK rising edge (all through two inverters each).
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
@CLOCKS@
@CONTROLS@
XDCD vddc 0 ck0 ck90 ck180 ck270 sel0 sel1 chop clk out dcd
CWO out 0 {1f*cscale*wire}
NLP lo out vddb vddb pmos_lvt l=20n nfin=2
NLN lo out 0 0 nmos_lvt l=20n nfin=2
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 2p
meas tran idcd avg i(VDDC) from=@PFROM@ to=@PTO@
wrdata outputs_dcd.dat v(clk) v(out) v(xdcd.inp) v(xdcd.inn)
echo AZQ_RUN_COMPLETE
.endc
.end
