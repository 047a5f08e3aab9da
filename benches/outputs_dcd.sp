* outputs: dcd decisions
@HEAD@

VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}

* spine phases at both duties
* The buffers' own outputs, captured at the trim codes nearest each duty, are replayed onto the same
* 21 fF. 10 ohm keeps their voltage and still lets the mux's kickback reach the spine.
@SPINE@

* select and chop levels, held for the run
Nhip hi 0 vddb vddb pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nhin hi 0 0 0 nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nlop lo vddb vddb vddb pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nlon lo vddb 0 0 nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Cwhi hi 0 {1f*cscale*wire}
Cwlo lo 0 {1f*cscale*wire}

* clock: one edge for every detector
* The two inverters are drawn 16 times the logic's 1-fin pair, one for each detector, so each sees its own edge.
Vclk clk_s 0 @CLK@
Nclkp1 clk_m clk_s vddb vddb pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Nclkn1 clk_m clk_s 0 0 nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Nclkp2 clk clk_m vddb vddb pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Nclkn2 clk clk_m 0 0 nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Cwclkm clk_m 0 {2.4f*cscale*wire}
Cwclk clk 0 {16f*cscale*wire}

* detectors, each at one input, one duty and one chop state
@DETECTORS@

* Every node that holds a level between decisions starts at it, the ladders at the reference's own
* level, the phase's side with the ripple that its periodic state has at time 0. That side then moves
* from the reference towards its mean, so no answer is assumed. Each latch starts at the wrong
* decision, so that a right decision must flip it. A mux node rising from 0 V kicked the first section
* by several mV, more than the decision's own input.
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
