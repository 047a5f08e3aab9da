* Azorq behavioural loop: Verilog-A DCO, XSPICE divider and BBPD, the logic in d_cosim (Verilator).
*
* Runs in a folder that holds (the model bench, tools/azq/model.py, lays them out):
*   azq_dco.osdi      the compiled model DCO (make model-osdi)
*   azorq_cosim.so    the logic for d_cosim (make logic-cosim)
*   azq_corner.sp     the corner header and cells (.include lines)
*   azq_card.sp       .model azqdco azq_dco ... : the coarse table, gains and supply sensitivity fitted
*                     from the transistor DCO at the corner
*   azq_run.sp        .param m0..m4 (M in binary), ten (enable time), pre (1: preset start), pr0..pr1,
*                     pc0..pc4, pf0..pf6 (the preset code, 0/1 a bit), tref (reference delay), and .tran
*   azq_xspice.sp     the XSPICE divider and BBPD (model/azq_xspice.sp)
* and writes azq_events.vcd (every event of the reference, DIVR, UP, the state, lock and the codes,
* to the femtosecond) and azq_freq.txt (the DCO frequency in GHz, resampled every tran step).
*
* Cold start (pre = 0): rst_n rises at 10 ns, enable and start at ten; the logic runs OFF -> START ->
* RANGE -> COUNT C=31 -> COUNT C=16 -> FIT -> COUNT at the estimate -> CORRECT -> ACQUIRE -> TRACK -> LOCKED.
* Preset start (pre = 1): the logic tracks from the preset code at reset release.

.include azq_corner.sp
.include azq_card.sp
.include azq_run.sp
.include azq_xspice.sp

* ---- supply and reference ---------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
* REFCK: 250 MHz, 2 ps edges (a breakpoint on each edge, so the bridge's event is exact)
Vref  refa 0  pulse(0 {vdd} {1n+tref} 2p 2p 1.998n 4n)
* reset release, enable and start
Vrst  rsta 0  pwl(0 0 10n 0 10.02n {vdd})
Ven   ena  0  pwl(0 0 {ten} 0 {ten+20p} {vdd})
Vm0   m0a  0  {m0*vdd}
Vm1   m1a  0  {m1*vdd}
Vm2   m2a  0  {m2*vdd}
Vm3   m3a  0  {m3*vdd}
Vm4   m4a  0  {m4*vdd}
Vlo   loa  0  0
Vpre  prea 0  {pre*vdd}
Vpr0  pr0a 0  {pr0*vdd}
Vpr1  pr1a 0  {pr1*vdd}
Vpc0  pc0a 0  {pc0*vdd}
Vpc1  pc1a 0  {pc1*vdd}
Vpc2  pc2a 0  {pc2*vdd}
Vpc3  pc3a 0  {pc3*vdd}
Vpc4  pc4a 0  {pc4*vdd}
Vpf0  pf0a 0  {pf0*vdd}
Vpf1  pf1a 0  {pf1*vdd}
Vpf2  pf2a 0  {pf2*vdd}
Vpf3  pf3a 0  {pf3*vdd}
Vpf4  pf4a 0  {pf4*vdd}
Vpf5  pf5a 0  {pf5*vdd}
Vpf6  pf6a 0  {pf6*vdd}

* Every d_cosim input has a net of its own (a node shared with another XSPICE input loses its events
* in d_cosim): bridges and buffers feed the logic alone.
.model azq_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
ainp  [refa rsta ena m0a m1a m2a m3a m4a]  [refck rst_n en m0 m1 m2 m3 m4]  azq_a2d
* preset inputs: the logic alone reads them, each on its own net
apre  [prea pr1a pr0a pc4a pc3a pc2a pc1a pc0a pf6a pf5a pf4a pf3a pf2a pf1a pf0a]
+     [lpre lpr1 lpr0 lpc4 lpc3 lpc2 lpc1 lpc0 lpf6 lpf5 lpf4 lpf3 lpf2 lpf1 lpf0]  azq_a2d
aclk  refck  lclk   azq_buf
aup   up     lup    azq_buf
adiv  div    ldiv   azq_buf
ad4   div4   ldiv4  azq_buf
alm0  m0  lm0  azq_buf
alm1  m1  lm1  azq_buf
alm2  m2  lm2  azq_buf
alm3  m3  lm3  azq_buf
alm4  m4  lm4  azq_buf
alen  en  len  azq_buf
alst  en  lst  azq_buf

* ---- logic (d_cosim): din[26] .. din[0], dout[24] .. dout[0] ----------------------------------------
*   din:  div4 div up preset_f[6:0] preset_c[4:0] preset_r[1:0] preset m[4:0] start enable rst_n clk
*   dout: state[3:0] busy err_cal err_m lock div_rst cnt f[6:0] c[4:0] r[1:0] dco_en
* Clock to output 10 ps (the flow's flip-flops are faster than a ring cycle; the codes settle well
* within the reference cycle).
.model azq_logic d_cosim simulation="./azorq_cosim.so" delay=10p
alogic [ldiv4 ldiv lup lpf6 lpf5 lpf4 lpf3 lpf2 lpf1 lpf0 lpc4 lpc3 lpc2 lpc1 lpc0 lpr1 lpr0 lpre
+       lm4 lm3 lm2 lm1 lm0 lst len rst_n lclk]
+      [st3 st2 st1 st0 busy errc errm lock drst cnt f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 r1 r0 dcoen]
+      azq_logic

* ---- codes into the DCO as 0/VDD voltages (20 ps edges) ------------------------------------------------
acode [dcoen r0 r1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6]
+     [ena_d r0a r1a c0a c1a c2a c3a c4a f0a f1a f2a f3a f4a f5a f6a]  azq_d2a

* ---- DCO (Verilog-A), divider, BBPD ----------------------------------------------------------------------
Ndco  vdd 0 ena_d r0a r1a c0a c1a c2a c3a c4a f0a f1a f2a f3a f4a f5a f6a upa p1 fghz  azqdco
Xdiv  p1 m0 m1 m2 m3 m4 cnt drst div div4 divr divrb  azq_xdiv
Xpd   refck divr up upa  azq_xbbpd  params: vh={vdd}

.option method=trap
.control
pre_osdi azq_dco.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
run
eprvcd refck divr up en lock st3 st2 st1 st0 dcoen r1 r0 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 > azq_events.vcd
linearize v(fghz)
wrdata azq_freq.txt v(fghz)
echo AZQ_RUN_COMPLETE
.endc
.end
