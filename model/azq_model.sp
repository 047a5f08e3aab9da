* Azorq behavioural loop: Verilog-A DCO, XSPICE divider, the logic in d_cosim
* The run folder holds azq_dco.osdi, azorq_cosim.so and the files included below, which the model
* script writes: the corner, the fitted card, the run (M, preset, DCO supply, .tran) and the frontend
* (reference and BBPD, behavioural or the transistor refrx and bbpd).

.include azq_corner.sp
.include azq_card.sp
.include azq_run.sp
.include azq_xspice.sp
.include azq_front.sp

* reset release and enable; M, the preset and ki_sel are constants in the run file
Vrst  rsta 0  pwl(0 0 {trst} 0 {trst+20p} {vdd})
Ven   ena  0  pwl(0 0 {ten} 0 {ten+20p} {vdd})
* Every d_cosim input has a net of its own, since a node shared with another XSPICE input loses its
* events in d_cosim.
.model azq_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p
ainp  [rsta ena]  [rst_n en]  azq_a2d
.model azq_one  d_pullup(load=1f)
.model azq_zero d_pulldown(load=1f)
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

* logic: din[28] first, dout[24] first
.model azq_logic d_cosim simulation="./azorq_cosim.so" delay=10p
alogic [lki1 lki0 ldiv4 ldiv lup lpf6 lpf5 lpf4 lpf3 lpf2 lpf1 lpf0 lpc4 lpc3 lpc2 lpc1 lpc0 lpr1 lpr0 lpre
+       lm4 lm3 lm2 lm1 lm0 lst len rst_n lclk]
+      [st3 st2 st1 st0 busy errc errm lock drst cnt f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 r1 r0 dcoen]
+      azq_logic

acode [dcoen r0 r1 c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6]
+     [ena_d r0a r1a c0a c1a c2a c3a c4a f0a f1a f2a f3a f4a f5a f6a]  azq_d2a
* the lock flag as a level, for a run that ends by count after it
alockm [lock] [lockmon]  azq_d2a

* DCO on its own supply, divider
Ndco  vdco 0 ena_d r0a r1a c0a c1a c2a c3a c4a f0a f1a f2a f3a f4a f5a f6a upa p1 fghz  azqdco
Xdiv  p1 m0 m1 m2 m3 m4 cnt drst div div4 divr divrb  azq_xdiv  params: tdiv={tdiv} tdivr={tdivr}
ap1   [p1]  [p1d]  azq_a2d

.option method=trap gminsteps=0 abstol=1e-9 chgtol=1e-15
.control
pre_osdi azq_dco.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
run
eprvcd refck divr ckpin divrpin up en lock st3 st2 st1 st0 dcoen r1 r0 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p1d > azq_events.vcd
linearize v(fghz)
wrdata azq_freq.txt v(fghz)
echo AZQ_RUN_COMPLETE
.endc
.end
