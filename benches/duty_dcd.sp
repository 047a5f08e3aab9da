* duty: detector thresholds at DC inputs, one decision a detector
@HEAD@

VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* select and chop levels, held for the run
Nhip hi 0 vddb vddb pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nhin hi 0 0 0 nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nlop lo vddb vddb vddb pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nlon lo vddb 0 0 nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Cwhi hi 0 {1f*cscale*wire}
Cwlo lo 0 {1f*cscale*wire}

* clock
* The two inverters are the logic's 1-fin pair drawn 16 times, one for each detector.
Vclk clk_s 0 @CLK@
Nclkp1 clk_m clk_s vddb vddb pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Nclkn1 clk_m clk_s 0 0 nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Nclkp2 clk clk_m vddb vddb pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Nclkn2 clk clk_m 0 0 nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Cwclkm clk_m 0 {2.4f*cscale*wire}
Cwclk clk 0 {16f*cscale*wire}

* detectors, one a seed and chop state, each on its own DC level
@DETECTORS@

* Every node that holds a level between decisions starts at it, the ladders at their inputs' levels,
* which stands for the 16 ns of precharge before a CLK edge. Each latch starts at the decision that an
* ideal comparator would not take.
@IC@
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
