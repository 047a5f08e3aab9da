* Azorq logic in d_cosim (Verilator): load-and-run check of build/logic/azorq_cosim.so
* run from build/logic, since the model loads ./azorq_cosim.so

.param vh=0.7

* d_cosim inputs, most significant first: din[28] .. din[0]
*   ki_sel[1:0] div4 div up preset_f[6:0] preset_c[4:0] preset_r[1:0] preset m[4:0] start enable rst_n clk
* d_cosim outputs, most significant first: dout[24] .. dout[0]
*   state[3:0] busy err_cal err_m lock div_rst cnt f[6:0] c[4:0] r[1:0] dco_en
.model azq d_cosim simulation="./azorq_cosim.so" delay=10p
.model tod adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model toa dac_bridge out_low=0 out_high={vh} out_undef={vh/2} input_load=1f t_rise=20p t_fall=20p

vclk  aclk  0 pulse(0 {vh} 2n 25p 25p 1.975n 4n)
vrst  arst  0 pwl(0 0 10n 0 10.025n {vh})
vhi   ahi   0 dc {vh}
vlo   alo   0 dc 0
vup   aup   0 pwl(0 {vh} 200n {vh} 200.025n 0)

* constant inputs: enable = 1, start = 0, preset = 1, preset_r = 2, preset_c = 16, preset_f = 64, m = 16,
* ki_sel = 2 (1/8 LSB a cycle, so the code moves far enough in 200 ns to be read)
aclkb  [aclk arst aup] [clk rst_n up] tod
aconst [ahi alo alo alo ahi alo alo alo alo alo alo ahi alo alo alo alo ahi alo ahi ahi alo alo alo alo alo ahi]
+      [ks1 ks0 div4 div pf6 pf5 pf4 pf3 pf2 pf1 pf0 pc4 pc3 pc2 pc1 pc0 pr1 pr0 preset m4 m3 m2 m1 m0 start enable] tod

alogic [ks1 ks0 div4 div up pf6 pf5 pf4 pf3 pf2 pf1 pf0 pc4 pc3 pc2 pc1 pc0 pr1 pr0 preset m4 m3 m2 m1 m0 start enable rst_n clk]
+      [st3 st2 st1 st0 busy err_cal err_m lock div_rst cnt f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 r1 r0 dco_en] azq

aout [st3 st2 st1 st0 f6 f5 f4 f3 f2 f1 f0 c4 c3 c2 c1 c0 r1 r0 dco_en]
+    [vst3 vst2 vst1 vst0 vf6 vf5 vf4 vf3 vf2 vf1 vf0 vc4 vc3 vc2 vc1 vc0 vr1 vr0 vdco_en] toa

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 400n
wrdata cosim_smoke.txt v(aclk) v(vst3) v(vst2) v(vst1) v(vst0) v(vf6) v(vf5) v(vf4) v(vf3) v(vf2) v(vf1) v(vf0) v(vc4) v(vc3) v(vc2) v(vc1) v(vc0) v(vr1) v(vr0) v(vdco_en)
echo AZQ_RUN_COMPLETE
.endc
.end
