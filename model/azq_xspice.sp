* Azorq behavioural model: XSPICE divider and BBPD (event-driven, every delay set explicitly).
*
* The XSPICE default delay of 1 ns stands nowhere: each gate, flip-flop and bridge below names its own.
* Gate delay 3 ps and flip-flop clock-to-output 10 ps keep the divider's longest path (flip-flop,
* increment chain, compare, next state: about 30 ps) well inside the 175 ps of 5.7 GHz.

* Digital models shared by the model's subcircuits.
.model azq_and   d_and      rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_xor   d_xor      rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_xnor  d_xnor     rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_inv   d_inverter rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_or    d_or       rise_delay=3p  fall_delay=3p  input_load=1f
.model azq_buf   d_buffer   rise_delay=1p  fall_delay=1p  input_load=1f
.model azq_ff    d_dff      clk_delay=10p  set_delay=10p  reset_delay=10p  rise_delay=1p  fall_delay=1p
+                           ic=0  data_load=1f  clk_load=1f  set_load=1f  reset_load=1f
* Analog to digital at mid-supply, 1 ps: the model DCO's truncation-error control puts time points on
* its edges, so the bridge's event lands within a fraction of a picosecond of the crossing.
.model azq_a2d   adc_bridge in_low=0.35  in_high=0.35  rise_delay=1p  fall_delay=1p

* ---------------------------------------------------------------------------------------------------
* Divider: counts rising edges of IN (ring phase P1, analog) and divides by M = M4..M0.
*   q: 5-bit state 0 .. M-1; next q = 0 when q + 1 = M, else q + 1.
*   DIV rises as q wraps to 0 and falls when q + 1 = floor(M / 2): high for floor(M/2) of M cycles.
*   DIVR: DIV retimed by one more flip-flop on IN, so its edges carry no counter logic delay.
*   CNT = 1: DIV4 = f_IN / 4 from a two-flip-flop ripple counter, held at 0 while CNT = 0.
*     (DIV keeps dividing by M while counting; the logic reads only DIV4 then.)
*   RST = 1: every flip-flop cleared; after RST falls the first DIV edge comes M IN cycles later.
* Ports: IN analog; M0..M4, CNT, RST digital in; DIV, DIV4, DIVR, DIVRB digital out.
.subckt azq_xdiv IN M0 M1 M2 M3 M4 CNT RST DIV DIV4 DIVR DIVRB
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
abdv  dv  DIV  azq_buf
* retimer: one IN cycle later, straight from a flip-flop on IN
adr   dv  ck  NULL  RST  DIVR  DIVRB  azq_ff
* counting mode: f / 4 while CNT = 1, held in reset otherwise
ancn  CNT  ncnt  azq_inv
arst4 [ncnt RST]  rst4  azq_or
at1   nt1  ck   NULL  rst4  t1  nt1  azq_ff
at2   nt2  t1   NULL  rst4  t2  nt2  azq_ff
abd4  t2  DIV4  azq_buf
.ends azq_xdiv

* ---------------------------------------------------------------------------------------------------
* BBPD: a D flip-flop that samples DIVR at REFCK's rising edge; UP = 1 when DIVR is still low (DCO
* late). The flip-flop holds the decision to the next edge, as the SR latch does. Clock-to-UP is the
* transistor BBPD's (tck2up, default 70 ps until measured). UPA: UP as a 0/VDD voltage with 20 ps edges
* for the DCO's proportional input.
* Ports: CK, D digital in; UP digital out; UPA analog out.
.subckt azq_xbbpd CK D UP UPA params: tck2up=70p vh=0.7
.model azq_pdff d_dff clk_delay={tck2up} rise_delay=1p fall_delay=1p ic=0 data_load=1f clk_load=1f
.model azq_pd2a dac_bridge out_low=0 out_high={vh} out_undef={vh/2} input_load=1f t_rise=20p t_fall=20p
apd   D  CK  NULL  NULL  dhi  UP  azq_pdff
aup   [UP]  [UPA]  azq_pd2a
.ends azq_xbbpd
