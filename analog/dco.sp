.subckt dco VDD VSS EN R0 R1 C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 UP UPB P0 P1 P2 P3 P4 P5 P6 P7

* slice enables, thermometer decoded and gated by EN
NenbN ENB EN VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NenbP ENB EN VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nr1bN R1B R1 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nr1bP R1B R1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NzoP1 ZO R0 zox VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ ZO = NOR(R0,R1): range 0
NzoP2 zox R1 VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NzoN1 ZO R0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NzoN2 ZO R1 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NthN1 TH R0 thx VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ TH = NAND(R0,R1): not range 3
NthN2 thx R1 VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NthP1 TH R0 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NthP2 TH R1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Xg0 ENB VSS S0 VDD VSS dco_nor
XgA ENB ZO SA VDD VSS dco_nor
XgB ENB R1B SB VDD VSS dco_nor
XgC ENB TH SC VDD VSS dco_nor
Xe0 S0 E0 E0B VDD VSS dco_enable
XeA SA EA EAB VDD VSS dco_enable
XeB SB EB EBB VDD VSS dco_enable
XeC SC EC ECB VDD VSS dco_enable
Cwenb ENB VSS {0.15f*cscale*wire}
Cwr1b R1B VSS {0.15f*cscale*wire}
Cwzo ZO VSS {0.15f*cscale*wire}
Cwzox zox VSS {0.15f*cscale*wire}
Cwth TH VSS {0.15f*cscale*wire}
Cwthx thx VSS {0.15f*cscale*wire}
Cws0 S0 VSS {0.15f*cscale*wire}
Cwsa SA VSS {0.15f*cscale*wire}
Cwsb SB VSS {0.15f*cscale*wire}
Cwsc SC VSS {0.15f*cscale*wire}

* ring: stage k drives P(k) and P(k+4), the last stage crosses over
Xs1 P0 P4 P1 P5 E0 E0B EA EAB EB EBB EC ECB VDD VSS dco_stage
Xs2 P1 P5 P2 P6 E0 E0B EA EAB EB EBB EC ECB VDD VSS dco_stage
Xs3 P2 P6 P3 P7 E0 E0B EA EAB EB EBB EC ECB VDD VSS dco_stage
Xs4 P3 P7 P4 P0 E0 E0B EA EAB EB EBB EC ECB VDD VSS dco_stage

* hold while EN is low: P0..P3 low, P4..P7 high
Xh0 P0 E0B VDD VDD VSS dco_hold
Xh1 P1 E0B VDD VDD VSS dco_hold
Xh2 P2 E0B VDD VDD VSS dco_hold
Xh3 P3 E0B VDD VDD VSS dco_hold
Xh4 P4 VSS E0 VDD VSS dco_hold
Xh5 P5 VSS E0 VDD VSS dco_hold
Xh6 P6 VSS E0 VDD VSS dco_hold
Xh7 P7 VSS E0 VDD VSS dco_hold

* local drivers of the coarse bits
Xd0 C0 G0 VDD VSS dco_driver1
Xd1 C1 G1 VDD VSS dco_driver2
Xd2 C2 G2 VDD VSS dco_driver4
Xd3 C3 G3 VDD VSS dco_driver8
Xd4 C4 G4 VDD VSS dco_driver16

* one bank on every node
Xb0 P0 G0 G1 G2 G3 G4 F0 F1 F2 F3 F4 F5 F6 UPB B0 B1 B2 B3 B4 BF0 BF1 BF2 BF3 BF4 BF5 BF6 BP VSS dco_bank
Xb1 P1 G0 G1 G2 G3 G4 F0 F1 F2 F3 F4 F5 F6 UPB B0 B1 B2 B3 B4 BF0 BF1 BF2 BF3 BF4 BF5 BF6 BP VSS dco_bank
Xb2 P2 G0 G1 G2 G3 G4 F0 F1 F2 F3 F4 F5 F6 UPB B0 B1 B2 B3 B4 BF0 BF1 BF2 BF3 BF4 BF5 BF6 BP VSS dco_bank
Xb3 P3 G0 G1 G2 G3 G4 F0 F1 F2 F3 F4 F5 F6 UPB B0 B1 B2 B3 B4 BF0 BF1 BF2 BF3 BF4 BF5 BF6 BP VSS dco_bank
Xb4 P4 G0 G1 G2 G3 G4 F0 F1 F2 F3 F4 F5 F6 UPB B0 B1 B2 B3 B4 BF0 BF1 BF2 BF3 BF4 BF5 BF6 BP VSS dco_bank
Xb5 P5 G0 G1 G2 G3 G4 F0 F1 F2 F3 F4 F5 F6 UPB B0 B1 B2 B3 B4 BF0 BF1 BF2 BF3 BF4 BF5 BF6 BP VSS dco_bank
Xb6 P6 G0 G1 G2 G3 G4 F0 F1 F2 F3 F4 F5 F6 UPB B0 B1 B2 B3 B4 BF0 BF1 BF2 BF3 BF4 BF5 BF6 BP VSS dco_bank
Xb7 P7 G0 G1 G2 G3 G4 F0 F1 F2 F3 F4 F5 F6 UPB B0 B1 B2 B3 B4 BF0 BF1 BF2 BF3 BF4 BF5 BF6 BP VSS dco_bank

* bias lines: each lifts the open plates of one bit on all eight nodes to VDD
Nbc0 B0 G0 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n $ one fin a unit: off while the switches are on, so no static current
Nbc1 B1 G1 VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Nbc2 B2 G2 VDD VDD pmos_lvt l=20n nfin=32 asej=14688a adej=14688a psej=1952n pdej=1952n
Nbc3 B3 G3 VDD VDD pmos_lvt l=20n nfin=64 asej=29376a adej=29376a psej=3904n pdej=3904n
Nbc4 B4 G4 VDD VDD pmos_lvt l=20n nfin=128 asej=58752a adej=58752a psej=7808n pdej=7808n
Nbf0 BF0 F0 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Nbf1 BF1 F1 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Nbf2 BF2 F2 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Nbf3 BF3 F3 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Nbf4 BF4 F4 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Nbf5 BF5 F5 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Nbf6 BF6 F6 VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Nbp BP UPB VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Nbu BU UP VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Cwb0 B0 VSS {0.15f*cscale*wire}
Cwb1 B1 VSS {0.15f*cscale*wire}
Cwb2 B2 VSS {0.15f*cscale*wire}
Cwb3 B3 VSS {0.15f*cscale*wire}
Cwb4 B4 VSS {0.15f*cscale*wire}
Cwbf0 BF0 VSS {0.15f*cscale*wire}
Cwbf1 BF1 VSS {0.15f*cscale*wire}
Cwbf2 BF2 VSS {0.15f*cscale*wire}
Cwbf3 BF3 VSS {0.15f*cscale*wire}
Cwbf4 BF4 VSS {0.15f*cscale*wire}
Cwbf5 BF5 VSS {0.15f*cscale*wire}
Cwbf6 BF6 VSS {0.15f*cscale*wire}
Cwbp BP VSS {0.15f*cscale*wire}
Cwbu BU VSS {0.15f*cscale*wire}

* replica of the proportional cells on UP
Xu UP BU VSS dco_replica

* reader dummies on the nodes no block reads
Xr3 P3 VDD VSS dco_dummy
Xr5 P5 VDD VSS dco_dummy
Xr7 P7 VDD VSS dco_dummy

* pad on P1
* P1 feeds the divider's 2/2 input stage. The pad carries the rest of the buffer's input stage and
* its load, so that P1 sees the same gate load as the other seven nodes.
Xp1 P1 VDD VSS dco_pad
.ends dco

.subckt dco_nor A B Y VDD VSS
Np1 x A VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Np2 Y B x VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nn1 Y A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nn2 Y B VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Cwx x VSS {0.15f*cscale*wire}
.ends dco_nor

* slice enable lines: each drives the enable gates of eight slices
.subckt dco_enable S E EB VDD VSS
Nn1 EB S VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Np1 EB S VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nn2 E EB VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Np2 E EB VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Cwe E VSS {0.15f*cscale*wire}
Cweb EB VSS {0.15f*cscale*wire}
.ends dco_enable

.subckt dco_stage IP IN OP ON E0 E0B EA EAB EB EBB EC ECB VDD VSS
Xa IP ON E0 E0B EA EAB EB EBB EC ECB VDD VSS dco_drive
Xb IN OP E0 E0B EA EAB EB EBB EC ECB VDD VSS dco_drive
Nk1p OP ON VDD VDD pmos_lvt l=20n nfin=13 asej=5967a adej=5967a psej=793n pdej=793n $ keeper about 1/4 of the base slice: ties P and N apart
Nk1n OP ON VSS VSS nmos_lvt l=20n nfin=13 asej=5967a adej=5967a psej=793n pdej=793n
Nk2p ON OP VDD VDD pmos_lvt l=20n nfin=13 asej=5967a adej=5967a psej=793n pdej=793n
Nk2n ON OP VSS VSS nmos_lvt l=20n nfin=13 asej=5967a adej=5967a psej=793n pdej=793n
.ends dco_stage

* one half-stage: four tri-state slices, x1.35 in drive a range
.subckt dco_drive IN OUT E0 E0B EA EAB EB EBB EC ECB VDD VSS
N0pe x0p E0B VDD VDD pmos_lvt l=20n nfin=106 asej=48654a adej=48654a psej=6466n pdej=6466n $ enables at the rails, twice the input fins
N0pi OUT IN x0p VDD pmos_lvt l=20n nfin=53 asej=24327a adej=24327a psej=3233n pdej=3233n $ base slice, every range
N0ni OUT IN x0n VSS nmos_lvt l=20n nfin=53 asej=24327a adej=24327a psej=3233n pdej=3233n
N0ne x0n E0 VSS VSS nmos_lvt l=20n nfin=106 asej=48654a adej=48654a psej=6466n pdej=6466n
NApe xap EAB VDD VDD pmos_lvt l=20n nfin=38 asej=17442a adej=17442a psej=2318n pdej=2318n
NApi OUT IN xap VDD pmos_lvt l=20n nfin=19 asej=8721a adej=8721a psej=1159n pdej=1159n $ range 1 and up: 72 fins
NAni OUT IN xan VSS nmos_lvt l=20n nfin=19 asej=8721a adej=8721a psej=1159n pdej=1159n
NAne xan EA VSS VSS nmos_lvt l=20n nfin=38 asej=17442a adej=17442a psej=2318n pdej=2318n
NBpe xbp EBB VDD VDD pmos_lvt l=20n nfin=52 asej=23868a adej=23868a psej=3172n pdej=3172n
NBpi OUT IN xbp VDD pmos_lvt l=20n nfin=26 asej=11934a adej=11934a psej=1586n pdej=1586n $ range 2 and up: 98 fins
NBni OUT IN xbn VSS nmos_lvt l=20n nfin=26 asej=11934a adej=11934a psej=1586n pdej=1586n
NBne xbn EB VSS VSS nmos_lvt l=20n nfin=52 asej=23868a adej=23868a psej=3172n pdej=3172n
NCpe xcp ECB VDD VDD pmos_lvt l=20n nfin=76 asej=34884a adej=34884a psej=4636n pdej=4636n
NCpi OUT IN xcp VDD pmos_lvt l=20n nfin=38 asej=17442a adej=17442a psej=2318n pdej=2318n $ range 3: 136 fins, so that ss still reaches 4.8 GHz
NCni OUT IN xcn VSS nmos_lvt l=20n nfin=38 asej=17442a adej=17442a psej=2318n pdej=2318n
NCne xcn EC VSS VSS nmos_lvt l=20n nfin=76 asej=34884a adej=34884a psej=4636n pdej=4636n
Cw0p x0p VSS {0.15f*cscale*wire}
Cw0n x0n VSS {0.15f*cscale*wire}
Cwap xap VSS {0.15f*cscale*wire}
Cwan xan VSS {0.15f*cscale*wire}
Cwbp xbp VSS {0.15f*cscale*wire}
Cwbn xbn VSS {0.15f*cscale*wire}
Cwcp xcp VSS {0.15f*cscale*wire}
Cwcn xcn VSS {0.15f*cscale*wire}
.ends dco_drive

* both devices on every node, so every node carries the same hold load
.subckt dco_hold N GN GP VDD VSS
Nn N GN VSS VSS nmos_lvt l=20n nfin=26 asej=11934a adej=11934a psej=1586n pdej=1586n $ twice the keeper: flips a pair latched the wrong way
Np N GP VDD VDD pmos_lvt l=20n nfin=26 asej=11934a adej=11934a psej=1586n pdej=1586n
.ends dco_hold

.subckt dco_driver1 A Y VDD VSS
Nn1 m A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Np1 m A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nn2 Y m VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Np2 Y m VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Cwm m VSS {0.15f*cscale*wire}
Cwy Y VSS {0.15f*cscale*wire}
.ends dco_driver1

.subckt dco_driver2 A Y VDD VSS
Nn1 m A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Np1 m A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nn2 Y m VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Np2 Y m VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Cwm m VSS {0.15f*cscale*wire}
Cwy Y VSS {0.15f*cscale*wire}
.ends dco_driver2

.subckt dco_driver4 A Y VDD VSS
Nn1 m A VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Np1 m A VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nn2 Y m VSS VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Np2 Y m VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Cwm m VSS {0.15f*cscale*wire}
Cwy Y VSS {0.15f*cscale*wire}
.ends dco_driver4

.subckt dco_driver8 A Y VDD VSS
Nn1 m A VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Np1 m A VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nn2 Y m VSS VSS nmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Np2 Y m VDD VDD pmos_lvt l=20n nfin=16 asej=7344a adej=7344a psej=976n pdej=976n
Cwm m VSS {0.15f*cscale*wire}
Cwy Y VSS {0.15f*cscale*wire}
.ends dco_driver8

.subckt dco_driver16 A Y VDD VSS
Nn1 m A VSS VSS nmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Np1 m A VDD VDD pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
Nn2 Y m VSS VSS nmos_lvt l=20n nfin=32 asej=14688a adej=14688a psej=1952n pdej=1952n
Np2 Y m VDD VDD pmos_lvt l=20n nfin=32 asej=14688a adej=14688a psej=1952n pdej=1952n
Cwm m VSS {0.15f*cscale*wire}
Cwy Y VSS {0.15f*cscale*wire}
.ends dco_driver16

* coarse bit k: 2^k identical units (plate, switch, plate wire) merged into one
.subckt dco_unit1 N G B VSS
Cu N pl {3.527f*cscale} $ step about 3.3 fF with the off plate (wire and 10 fins of junction)
Nsw pl G VSS VSS nmos_lvt l=20n nfin=10 asej=4590a adej=4590a psej=610n pdej=610n $ R_on C about 2 ps, edges settle within a few percent
Cwpl pl VSS {0.15f*cscale*wire}
Rb pl B {48.57k*rscale} $ plate held at VDD through the bias line when open: 0.2 ns with the plate, pole 0.8 GHz
.ends dco_unit1

.subckt dco_unit2 N G B VSS
Cu N pl {7.054f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=20 asej=9180a adej=9180a psej=1220n pdej=1220n
Cwpl pl VSS {0.3f*cscale*wire}
Rb pl B {24.29k*rscale}
.ends dco_unit2

.subckt dco_unit4 N G B VSS
Cu N pl {14.108f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=40 asej=18360a adej=18360a psej=2440n pdej=2440n
Cwpl pl VSS {0.6f*cscale*wire}
Rb pl B {12.14k*rscale}
.ends dco_unit4

.subckt dco_unit8 N G B VSS
Cu N pl {28.216f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=80 asej=36720a adej=36720a psej=4880n pdej=4880n
Cwpl pl VSS {1.2f*cscale*wire}
Rb pl B {6.071k*rscale}
.ends dco_unit8

.subckt dco_unit16 N G B VSS
Cu N pl {56.432f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=160 asej=73440a adej=73440a psej=9760n pdej=9760n
Cwpl pl VSS {2.4f*cscale*wire}
Rb pl B {3.036k*rscale}
.ends dco_unit16

* fine or proportional cell: series cap onto a plate that the switch shorts
.subckt dco_fine1 N G B VSS
Cs N pl {0.2804f*cscale} $ step 27.1 aF, one LSB = 1.06/128 of a coarse step
Cq pl VSS {2.4f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
Cwpl pl VSS {0.15f*cscale*wire}
Rb pl B {65.14k*rscale}
.ends dco_fine1

.subckt dco_fine2 N G B VSS
Cs N pl {0.4049f*cscale}
Cq pl VSS {2.4f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
Cwpl pl VSS {0.15f*cscale*wire}
Rb pl B {62.29k*rscale}
.ends dco_fine2

.subckt dco_fine4 N G B VSS
Cs N pl {0.5899f*cscale}
Cq pl VSS {2.4f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
Cwpl pl VSS {0.15f*cscale*wire}
Rb pl B {58.86k*rscale}
.ends dco_fine4

.subckt dco_fine8 N G B VSS
Cs N pl {0.8699f*cscale}
Cq pl VSS {2.4f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
Cwpl pl VSS {0.15f*cscale*wire}
Rb pl B {54.29k*rscale}
.ends dco_fine8

.subckt dco_fine16 N G B VSS
Cs N pl {1.3204f*cscale}
Cq pl VSS {2.4f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=13 asej=5967a adej=5967a psej=793n pdej=793n $ 13 fins from here: R_on C near the coarse unit's
Cwpl pl VSS {0.15f*cscale*wire}
Rb pl B {45.71k*rscale}
.ends dco_fine16

.subckt dco_fine32 N G B VSS
Cs N pl {2.0243f*cscale}
Cq pl VSS {2.4f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=13 asej=5967a adej=5967a psej=793n pdej=793n
Cwpl pl VSS {0.15f*cscale*wire}
Rb pl B {39.43k*rscale}
.ends dco_fine32

.subckt dco_fine64 N G B VSS
Cs N pl {3.1992f*cscale}
Cq pl VSS {2.4f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=13 asej=5967a adej=5967a psej=793n pdej=793n
Cwpl pl VSS {0.15f*cscale*wire}
Rb pl B {32k*rscale}
.ends dco_fine64

.subckt dco_prop N G B VSS
Cs N pl {0.2536f*cscale} $ step 0.84 fine LSB: Df_P near 0.6 MHz at the 4 GHz code
Cq pl VSS {2.4f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n $ 3 fins: light load on the phase detector's latch, R_on Cs under 1 ps
Cwpl pl VSS {0.15f*cscale*wire}
Rb pl B {68.2k*rscale} $ 0.2 ns with the plate, as the fine cells
.ends dco_prop

* the proportional cell of all eight nodes, with its series cap to VSS: UP sees the gate load that UPB sees
.subckt dco_replica G B VSS
Cs VSS pl {2.0288f*cscale}
Cq pl VSS {19.2f*cscale}
Nsw pl G VSS VSS nmos_lvt l=20n nfin=24 asej=11016a adej=11016a psej=1464n pdej=1464n
Cwpl pl VSS {1.2f*cscale*wire}
Rb pl B {8.525k*rscale}
.ends dco_replica

* reader dummy: the divider's input stage and the pad, together the buffer's input stage and its load
.subckt dco_dummy N VDD VSS
Xd N VDD VSS dco_reader
Xp N VDD VSS dco_pad
.ends dco_dummy

* the buffer's input stage and its three inverters on a1, less the divider's input stage
.subckt dco_pad N VDD VSS
Nn1 a N VSS VSS nmos_lvt l=20n nfin=30 asej=13770a adej=13770a psej=1830n pdej=1830n
Np1 a N VDD VDD pmos_lvt l=20n nfin=18 asej=8262a adej=8262a psej=1098n pdej=1098n
Nn2 b a VSS VSS nmos_lvt l=20n nfin=50 asej=22950a adej=22950a psej=3050n pdej=3050n
Np2 b a VDD VDD pmos_lvt l=20n nfin=60 asej=27540a adej=27540a psej=3660n pdej=3660n
Cwa a VSS {0.15f*cscale*wire}
Cwb b VSS {0.3f*cscale*wire}
.ends dco_pad

* the divider's input stage and its first load, as the testbenches place it on P1
.subckt dco_reader N VDD VSS
Nn1 a N VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Np1 a N VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nn2 b a VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Np2 b a VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Cwa a VSS {0.15f*cscale*wire}
Cwb b VSS {0.15f*cscale*wire}
.ends dco_reader

.subckt dco_bank N G0 G1 G2 G3 G4 F0 F1 F2 F3 F4 F5 F6 UPB B0 B1 B2 B3 B4 BF0 BF1 BF2 BF3 BF4 BF5 BF6 BP VSS
Cfx N VSS {50f*cscale} $ fixed load: sets the band and the power spent on noise
Xc0 N G0 B0 VSS dco_unit1
Xc1 N G1 B1 VSS dco_unit2
Xc2 N G2 B2 VSS dco_unit4
Xc3 N G3 B3 VSS dco_unit8
Xc4 N G4 B4 VSS dco_unit16
Xf0 N F0 BF0 VSS dco_fine1
Xf1 N F1 BF1 VSS dco_fine2
Xf2 N F2 BF2 VSS dco_fine4
Xf3 N F3 BF3 VSS dco_fine8
Xf4 N F4 BF4 VSS dco_fine16
Xf5 N F5 BF5 VSS dco_fine32
Xf6 N F6 BF6 VSS dco_fine64
Xp N UPB BP VSS dco_prop
.ends dco_bank
