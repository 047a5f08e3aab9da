* XSPICE divider and BBPD of the Azorq model
* Every delay is set here, since the XSPICE default is 1 ns. The divider's counter (3 ps gates, 10 ps
* flip-flops) closes well inside 175 ps; its output delays come from the transistor divider at the corner.

* shared digital models
.model azq_and   d_and      rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_xor   d_xor      rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_xnor  d_xnor     rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_inv   d_inverter rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_or    d_or       rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_buf   d_buffer   rise_delay=1p  fall_delay=1p  input_load=1f
.model azq_ff    d_dff      clk_delay=10p  set_delay=10p  reset_delay=10p  rise_delay=1p  fall_delay=1p
+                           ic=0  data_load=1f  clk_load=1f  set_load=1f  reset_load=1f
* mid-supply threshold, 1 ps
.model azq_a2d   adc_bridge in_low={vdd/2}  in_high={vdd/2}  rise_delay=1p  fall_delay=1p

* divider: counts P1's rising edges, DIV high for floor(M/2) of M cycles, DIVR retimed on IN,
* DIV4 = f/4 while CNT = 1; tdiv and tdivr are P1 rising to DIV and DIVR at mid-supply
.subckt azq_xdiv IN M0 M1 M2 M3 M4 CNT RST DIV DIV4 DIVR DIVRB params: tdiv=0 tdivr=0
* bridge 1 ps and flip-flop output 1 ps come off the clock delay
.model azq_divff d_dff clk_delay={tdiv-2p} rise_delay=1p fall_delay=1p ic=0 data_load=1f clk_load=1f
+                  set_load=1f reset_load=1f reset_delay=10p set_delay=10p
.model azq_divrff d_dff clk_delay={tdivr-2p} rise_delay=1p fall_delay=1p ic=0 data_load=1f clk_load=1f
+                  set_load=1f reset_load=1f reset_delay=10p set_delay=10p
ain   [IN]  [ck]  azq_a2d
* increment: n = q + 1
ai0   q0  n0  azq_inv
ai1   [q1 q0]  n1  azq_xor
ac2   [q1 q0]  k2  azq_and
ai2   [q2 k2]  n2  azq_xor
ac3   [q2 k2]  k3  azq_and
ai3   [q3 k3]  n3  azq_xor
ac4   [q3 k3]  k4  azq_and
ai4   [q4 k4]  n4  azq_xor
* terminal count: n = M
ae0   [n0 M0]  e0  azq_xnor
ae1   [n1 M1]  e1  azq_xnor
ae2   [n2 M2]  e2  azq_xnor
ae3   [n3 M3]  e3  azq_xnor
ae4   [n4 M4]  e4  azq_xnor
aeq   [e0 e1 e2 e3 e4]  wrap  azq_and
aneq  wrap  nwrap  azq_inv
* half count: n = floor(M / 2) = M4..M1
ah0   [n0 M1]  h0  azq_xnor
ah1   [n1 M2]  h1  azq_xnor
ah2   [n2 M3]  h2  azq_xnor
ah3   [n3 M4]  h3  azq_xnor
ah4   n4  h4  azq_inv
aheq  [h0 h1 h2 h3 h4]  half  azq_and
anh   half  nhalf  azq_inv
* next state and the state flip-flops
ad0   [n0 nwrap]  d0  azq_and
ad1   [n1 nwrap]  d1  azq_and
ad2   [n2 nwrap]  d2  azq_and
ad3   [n3 nwrap]  d3  azq_and
ad4   [n4 nwrap]  d4  azq_and
aq0   d0  ck  NULL  RST  q0  NULL  azq_ff
aq1   d1  ck  NULL  RST  q1  NULL  azq_ff
aq2   d2  ck  NULL  RST  q2  NULL  azq_ff
aq3   d3  ck  NULL  RST  q3  NULL  azq_ff
aq4   d4  ck  NULL  RST  q4  NULL  azq_ff
* DIV: set on wrap, held until half
akeep [dv nhalf]  keep  azq_and
adn   [wrap keep]  ddv  azq_or
adv   ddv  ck  NULL  RST  dv  NULL  azq_ff
advo  ddv  ck  NULL  RST  DIV  NULL  azq_divff
* retimer: one IN cycle later
adr   dv  ck  NULL  RST  DIVR  DIVRB  azq_divrff
* counting mode: f / 4 while CNT = 1, held in reset otherwise
ancn  CNT  ncnt  azq_inv
arst4 [ncnt RST]  rst4  azq_or
at1   nt1  ck   NULL  rst4  t1  nt1  azq_ff
at2   nt2  t1   NULL  rst4  t2  nt2  azq_ff
abd4  t2  DIV4  azq_buf
.ends azq_xdiv

* BBPD: DIVR sampled at REFCK's rising edge, UP = 1 while DIVR is still low (DCO late); tck2up is
* REFCK to UP at mid-supply on the transistor bbpd, and UPA carries UP into the DCO with edges trise
.subckt azq_xbbpd CK D UP UPA params: tck2up=0 trise=20p vh=0.7
* bridge, flip-flop output and half the analog edge come off the clock delay
.model azq_pdff d_dff clk_delay={tck2up-2p-trise/2} rise_delay=1p fall_delay=1p ic=0 data_load=1f clk_load=1f
.model azq_pd2a dac_bridge out_low=0 out_high={vh} out_undef={vh/2} input_load=1f t_rise={trise} t_fall={trise}
apd   D  CK  NULL  NULL  dhi  UP  azq_pdff
aup   [UP]  [UPA]  azq_pd2a
.ends azq_xbbpd
