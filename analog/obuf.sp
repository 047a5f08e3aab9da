* obuf: output buffer of one phase into the 20 fF spine (Azorq architecture, Blocks and ports).
* Four inversions (non-inverting): the standard input stage, two tapering stages, and a last stage whose
* pull-up is fixed and whose pull-down is a fixed leg beside five binary legs that T4..T0 enable. T moves
* only the falling edge, so the rising (sampling) edges stay where the ring puts them; T = 16 is nominal.
* The last stage is sized for 20 fF of spine plus 1 fF of wire and the detector's mux at 4.5 GHz: edges
* of about 15 ps. Stages taper by about 3.
.subckt obuf VDD VSS IN T0 T1 T2 T3 T4 OUT
N1n a IN VSS VSS nmos_lvt l=20n nfin=2 $ standard input stage: the same load on every ring node
N1p a IN VDD VDD pmos_lvt l=20n nfin=2 $ standard input stage
N2n b a VSS VSS nmos_lvt l=20n nfin=6 $ taper x3
N2p b a VDD VDD pmos_lvt l=20n nfin=6 $ taper x3
N3n c b VSS VSS nmos_lvt l=20n nfin=20 $ taper x3.3: drives the last stage's 63 fins of gate
N3p c b VDD VDD pmos_lvt l=20n nfin=20 $ taper x3.3
N4p OUT c VDD VDD pmos_lvt l=20n nfin=24 $ fixed pull-up: rising edge about 15 ps into 21 fF
N4n OUT c VSS VSS nmos_lvt l=20n nfin=8 $ fixed pull-down leg; the trim legs add to it
* trim legs (nodes l0..l4; SPICE names are case-blind, so never t0..t4 beside ports T0..T4):
* data device in series with an enable device, 2^k fins each; with T = 16 the pull-down
* totals about 8 + 16/2 fins of series-halved strength, near the pull-up's, for 50 % duty
N4d0 OUT c l0 VSS nmos_lvt l=20n nfin=1 $ trim LSB leg
N4e0 l0 T0 VSS VSS nmos_lvt l=20n nfin=1 $ trim LSB enable
N4d1 OUT c l1 VSS nmos_lvt l=20n nfin=2 $ trim leg x2
N4e1 l1 T1 VSS VSS nmos_lvt l=20n nfin=2 $ trim enable x2
N4d2 OUT c l2 VSS nmos_lvt l=20n nfin=4 $ trim leg x4
N4e2 l2 T2 VSS VSS nmos_lvt l=20n nfin=4 $ trim enable x4
N4d3 OUT c l3 VSS nmos_lvt l=20n nfin=8 $ trim leg x8
N4e3 l3 T3 VSS VSS nmos_lvt l=20n nfin=8 $ trim enable x8
N4d4 OUT c l4 VSS nmos_lvt l=20n nfin=16 $ trim leg x16 (MSB: on at the nominal code)
N4e4 l4 T4 VSS VSS nmos_lvt l=20n nfin=16 $ trim enable x16
Cwa a VSS {0.15f*cscale*wire} $ local wire
Cwb b VSS {0.15f*cscale*wire} $ local wire
Cwc c VSS {0.15f*cscale*wire} $ local wire
Cw0 l0 VSS {0.15f*cscale*wire} $ local wire
Cw1 l1 VSS {0.15f*cscale*wire} $ local wire
Cw2 l2 VSS {0.15f*cscale*wire} $ local wire
Cw3 l3 VSS {0.15f*cscale*wire} $ local wire
Cw4 l4 VSS {0.15f*cscale*wire} $ local wire
.ends obuf
