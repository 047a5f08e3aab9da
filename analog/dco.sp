* Azorq DCO: four-stage pseudo-differential ring, 8 phases at 45 degrees.
* Range R[1:0]: parallel PMOS header legs feed the ring supply VR (drive legs with light starving).
* Coarse C[4:0]: binary switched capacitors, fine F[6:0] and proportional (UP/UPB): series-capacitor
* cells; one identical bank cell on every ring node, so every code bit loads all 8 nodes alike.
* Phases: P(k+1) lags P(k) by T/8; P4..P7 are the complements of P0..P3.
* EN = 0: the header is off, VR is pulled to VSS and P0 is held low (all nodes low); EN = 1 starts the
* ring from that state. Wire loads {0.15f*cscale*wire} on every local routed net; the plates between
* a bank switch and its capacitor are inside one bank cell and carry no separate wire load.
.subckt dco VDD VSS EN R0 R1 C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UP UPB P0 P1 P2 P3 P4 P5 P6 P7
* --- enable and range decoding (small gates: each drives one header gate) ---
NenbN ENB EN VSS VSS nmos_lvt l=20n nfin=2 $ ENB drives the master switch and two pull-downs
NenbP ENB EN VDD VDD pmos_lvt l=20n nfin=2
Nr1bN R1B R1 VSS VSS nmos_lvt l=20n nfin=2 $ R1B low: R >= 2 turns leg B on
Nr1bP R1B R1 VDD VDD pmos_lvt l=20n nfin=2
NgaP1 GA R0 gax VDD pmos_lvt l=20n nfin=2 $ GA = NOR(R0,R1) low: R >= 1 turns leg A on
NgaP2 gax R1 VDD VDD pmos_lvt l=20n nfin=2 $ series pair, 2 fins to match the single n
NgaN1 GA R0 VSS VSS nmos_lvt l=20n nfin=1
NgaN2 GA R1 VSS VSS nmos_lvt l=20n nfin=1
NgcN1 GC R0 gcx VSS nmos_lvt l=20n nfin=2 $ GC = NAND(R0,R1) low: R = 3 turns leg C on
NgcN2 gcx R1 VSS VSS nmos_lvt l=20n nfin=2
NgcP1 GC R0 VDD VDD pmos_lvt l=20n nfin=1
NgcP2 GC R1 VDD VDD pmos_lvt l=20n nfin=1
* --- header: VDD -> master switch -> VH -> range legs -> VR ---
Nmst VH ENB VDD VDD pmos_lvt l=20n nfin=300 $ master: about 2x all legs, drops < 10 mV
Nhb VR VSS VH VDD pmos_lvt l=20n nfin=14 $ base leg, range 0: starves the ring to about 0.43 of range 3
Nha VR GA VH VDD pmos_lvt l=20n nfin=8 $ leg A (R >= 1): about x1.3 in frequency
Nhbb VR R1B VH VDD pmos_lvt l=20n nfin=19 $ leg B (R >= 2): about x1.3 again
Nhc VR GC VH VDD pmos_lvt l=20n nfin=120 $ leg C (R = 3): nearly unstarved
Nvrd VR ENB VSS VSS nmos_lvt l=20n nfin=4 $ EN low: VR to VSS, ring stopped
Np0d P0 ENB VSS VSS nmos_lvt l=20n nfin=2 $ EN low: P0 held low, so the start is differential
Cvr VR VSS {0.5p*cscale} $ VR decoupling: ripple of the 8 edges a period below 10 mV
Cwvh VH VSS {0.15f*cscale*wire}
Cwvr VR VSS {0.15f*cscale*wire}
Cwe ENB VSS {0.15f*cscale*wire}
Cwr1 R1B VSS {0.15f*cscale*wire}
Cwga GA VSS {0.15f*cscale*wire}
Cwgc GC VSS {0.15f*cscale*wire}
Cwgax gax VSS {0.15f*cscale*wire}
Cwgcx gcx VSS {0.15f*cscale*wire}
* --- ring: stage k drives P(k+1) and P(k+5); the last stage crosses over (odd inversion) ---
Xs1 P0 P4 P1 P5 VR VDD VSS dco_stage
Xs2 P1 P5 P2 P6 VR VDD VSS dco_stage
Xs3 P2 P6 P3 P7 VR VDD VSS dco_stage
Xs4 P3 P7 P4 P0 VR VDD VSS dco_stage
* --- one identical bank cell on every node ---
Xb0 P0 VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UPB dco_bank
Xb1 P1 VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UPB dco_bank
Xb2 P2 VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UPB dco_bank
Xb3 P3 VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UPB dco_bank
Xb4 P4 VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UPB dco_bank
Xb5 P5 VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UPB dco_bank
Xb6 P6 VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UPB dco_bank
Xb7 P7 VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UPB dco_bank
NupD VSS UP VSS VSS nmos_lvt l=20n nfin=16 $ UP sees the gate load of the 8 UPB switches
* --- dummies of the standard input stage on the nodes no block reads (P3, P5, P7) ---
Nd3n D3 P3 VSS VSS nmos_lvt l=20n nfin=2
Nd3p D3 P3 VDD VDD pmos_lvt l=20n nfin=2
Nd5n D5 P5 VSS VSS nmos_lvt l=20n nfin=2
Nd5p D5 P5 VDD VDD pmos_lvt l=20n nfin=2
Nd7n D7 P7 VSS VSS nmos_lvt l=20n nfin=2
Nd7p D7 P7 VDD VDD pmos_lvt l=20n nfin=2
Cwd3 D3 VSS {0.15f*cscale*wire}
Cwd5 D5 VSS {0.15f*cscale*wire}
Cwd7 D7 VSS {0.15f*cscale*wire}
.ends dco

* One stage: two main inverters and a cross-coupled keeper pair, all fed from the starved supply VR.
.subckt dco_stage IP IN OP ON VR VDD VSS
Nap ON IP VR VDD pmos_lvt l=20n nfin=48 $ main: about 1 mW of ring current sets the noise floor
Nan ON IP VSS VSS nmos_lvt l=20n nfin=48
Nbp OP IN VR VDD pmos_lvt l=20n nfin=48
Nbn OP IN VSS VSS nmos_lvt l=20n nfin=48
Nk1p OP ON VR VDD pmos_lvt l=20n nfin=16 $ keeper 1/3 of main: locks P and N apart, costs ~30 % speed
Nk1n OP ON VSS VSS nmos_lvt l=20n nfin=16
Nk2p ON OP VR VDD pmos_lvt l=20n nfin=16
Nk2n ON OP VSS VSS nmos_lvt l=20n nfin=16
.ends dco_stage

* One bank cell on node N. Coarse bit k: capacitor 2^k x 1.35 fF from N to a switch of 2^k x 4 fins,
* so the switch's own junction (11.3 aF a fin, off) is the same fraction of every bit (binary ratio exact)
* and R_on x C is the same (about 2 ps) for every bit; the coarse step is 1.306 fF (1.35 fF in series with
* the off junction of 4 fins). Fine bit k: Cs from N to a plate with Cq = 2 fF to VSS, shorted by an
* 8-fin switch (R_on (Cq + Cs) about 1.5 ps, so the plate is shorted at the edge rates of range 3 at ff);
* the step is Cs^2/(Cs + Cqt), Cqt = 2 fF + 8 x 11.3 aF, drawn 2^k x 10.82 aF (LSB) = 1.06/128 of the
* coarse step, so 120.75 fine LSB make one coarse step. Proportional: the same cell with a 2-fin switch
* (its gate is the BBPD latch's load), step 9.2 aF = 0.85 fine LSB. Cq = 2 fF keeps the plate swing of
* an off fine bit small (at most 0.44 of the node swing, for bit 6).
.subckt dco_bank N VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UPB
Cfx N VSS {19f*cscale} $ fixed load: sets the band so that range 3 reaches 8 GHz at tt
Cc0 N sc0 {1.35f*cscale}
Nc0 sc0 C0 VSS VSS nmos_lvt l=20n nfin=4 $ 4 fins a unit: R_on C 2 ps, coarse step flat over ranges
Cc1 N sc1 {2.7f*cscale}
Nc1 sc1 C1 VSS VSS nmos_lvt l=20n nfin=8
Cc2 N sc2 {5.4f*cscale}
Nc2 sc2 C2 VSS VSS nmos_lvt l=20n nfin=16
Cc3 N sc3 {10.8f*cscale}
Nc3 sc3 C3 VSS VSS nmos_lvt l=20n nfin=32
Cc4 N sc4 {21.6f*cscale}
Nc4 sc4 C4 VSS VSS nmos_lvt l=20n nfin=64
Cf0 N sf0 {0.1559f*cscale} $ step 10.8 aF (LSB)
Cq0 sf0 VSS {2f*cscale}
Nf0 sf0 F0 VSS VSS nmos_lvt l=20n nfin=8 $ 8 fins: shorts the plate at 13 GHz edges (2 fins did not)
Cf1 N sf1 {0.2238f*cscale} $ step 21.6 aF
Cq1 sf1 VSS {2f*cscale}
Nf1 sf1 F1 VSS VSS nmos_lvt l=20n nfin=8
Cf2 N sf2 {0.3232f*cscale} $ step 43.3 aF
Cq2 sf2 VSS {2f*cscale}
Nf2 sf2 F2 VSS VSS nmos_lvt l=20n nfin=8
Cf3 N sf3 {0.4708f*cscale} $ step 86.5 aF
Cq3 sf3 VSS {2f*cscale}
Nf3 sf3 F3 VSS VSS nmos_lvt l=20n nfin=8
Cf4 N sf4 {0.6942f*cscale} $ step 173 aF
Cq4 sf4 VSS {2f*cscale}
Nf4 sf4 F4 VSS VSS nmos_lvt l=20n nfin=8
Cf5 N sf5 {1.0412f*cscale} $ step 346 aF
Cq5 sf5 VSS {2f*cscale}
Nf5 sf5 F5 VSS VSS nmos_lvt l=20n nfin=8
Cf6 N sf6 {1.5980f*cscale} $ step 692 aF
Cq6 sf6 VSS {2f*cscale}
Nf6 sf6 F6 VSS VSS nmos_lvt l=20n nfin=8
Cfp N sfp {0.1411f*cscale} $ proportional step 9.2 aF, 0.85 fine LSB (UPB = 1 adds it): Df_P about 0.66 MHz at 4 GHz, so the direct path settles a 10 ps step with the 1/16 LSB integral
Cqp sfp VSS {2f*cscale}
Nfp sfp UPB VSS VSS nmos_lvt l=20n nfin=2 $ 2 fins: small gate load on the BBPD latch; Df_P is not a ratio
.ends dco_bank
