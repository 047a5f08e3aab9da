* Azorq divider: programmable divider M = 12..18 from the DCO's ring phase P1, with a counting mode
* (every cell /2, DIV4 = f_IN/4) and a two-stage retimer that gives DIVR/DIVRB edges a fixed delay
* after an edge of IN.
*
* Structure (Azorq architecture, Blocks and ports: divider):
*   IN -> standard input stage (inverter, nfin 2/2) -> CK0. Cell 0 triggers on CK0 rising, i.e. on IN
*   falling.
*   Four 2/3 cells in a Vaucher-style modulus chain, each of edge-triggered TSPC flops clocked by the
*   previous cell's A output (cell 0 by CK0):
*     A' = NOR(A, B)               the prescaler: A high one input cycle of every 2 (or 3)
*     B' = A & p & modin           swallows one input cycle (/3) once per chain cycle when p = 1
*     E' = A & modin               modout: high one input cycle of the cell, once per chain cycle
*   modin(i) = E(i+1); modin(3) = 1. Extension: modin(2) = E3 | !M4, so with M4 = 0 cells 0..2 form
*   a chain of 8 + M[2:0] (12..15 with M3 = 1) and with M4 = 1 all four cells give 16 + M[3:0] (16..18).
*   p(i) = M(i) & !CNT: CNT = 1 makes every cell /2 and DIV4 = A1 = f_IN/4 (gated by CNT, quiet otherwise).
*   DIV = M4 ? A3 : B2 (one AOI22 on the flops' inverted outputs): high 8 of 16..18 input cycles with four
*   cells, 4+ext of 12..15 (33..47 %) with three.
*   Retimer: R1 samples DIV on A0 falling. A0 is high for exactly one input cycle; DIV moves 2 or 3
*   clock-to-Q delays after A0 rises (ripple through cells 1..3 and the AOI), so A0's falling edge one input
*   period later leaves T - 105 ps of setup at ss and more than T of hold (on A0 rising the hold side was
*   only the ripple, 35 ps at ff). R2 samples R1 on CK0 falling, i.e. on IN rising: R1 moves two clock-to-Q
*   delays after CK0 rises, so R2's edge half an input period later leaves about T/2 - 30 ps either side at
*   every M (on CK0 rising the hold side would be only those two delays, about 30 ps at tt). R2 and the
*   DIVR/DIVRB drivers form their own subcircuit (divider_out), which the frontend bench instantiates.
*   RST = 1: cell 0 resets synchronously (RSTB in A0's input gate, IN keeps running); its A0 then stays low,
*   so cells 1..3 and R1 stop with their clock low and a pmos on each flop output holds A = B = E = 0
*   statically (no fight: the flop's output pull-down is off while its clock is low). R2 then clocks zero.
* Flop: 9-transistor positive-edge TSPC (p-latch with the cell's logic as its pull-down, precharged
* middle stage, clocked output stage), output QB = NOT D. Single fins for the flops (leakage droop at ss,
* 125 C is about 15 mV/ns on a 0.4 fF node: a 4 ns hold at 125 MHz loses about 60 mV).
* Wire loads: {0.15f*cscale*wire} on every net between gates (not on stack nodes inside one gate).

* ---- flops: X = NOT(D) while CK low; Y precharged while CK low, Y = NOT X at CK rise; QB = NOT Y while
* ---- CK high, dynamic while CK low. Suffix r: a pmos on QB pulls it high (Q = 0) while RB = 0.

.subckt divider_d1 VDD VSS CK D QB
Np1 n1 D VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ latch pull-up, single fin: input load on the previous flop
Np2 X CK n1 VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clock gate of the latch: X only rises while CK is low
Nn1 X D VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ latch pull-down
Np3 Y CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge of Y in the low phase
Nn2 Y X n2 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ evaluate; 2 fins so Y falls before QB can dip (QB glitch race)
Nn3 n2 CK VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ clocked foot, 2 fins with Nn2
Np4 QB Y VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-up
Nn4 QB CK n3 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clocked output pull-down, single fin (slower than Y's)
Nn5 n3 Y VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-down
CX X VSS {0.15f*cscale*wire}
CY Y VSS {0.15f*cscale*wire}
.ends divider_d1

.subckt divider_d1r VDD VSS CK D RB QB
Np1 n1 D VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ latch pull-up, single fin
Np2 X CK n1 VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clock gate of the latch
Nn1 X D VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ latch pull-down
Np3 Y CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge of Y
Nn2 Y X n2 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ evaluate, 2 fins: Y falls before QB dips
Nn3 n2 CK VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ clocked foot
Np4 QB Y VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-up
Nn4 QB CK n3 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clocked output pull-down
Nn5 n3 Y VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-down
Np5 QB RB VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ reset: holds QB high while the clock is stopped low
CX X VSS {0.15f*cscale*wire}
CY Y VSS {0.15f*cscale*wire}
.ends divider_d1r

* D = A & B
.subckt divider_d2 VDD VSS CK A B QB
Np1a n1 A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up, single fin (its clock gate limits it anyway)
Np1b n1 B VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Np2 X CK n1 VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ clock gate, 2 fins: shared by both pull-ups
Nn1a X A n1n VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ NAND pull-down, 2 fins for the stack (cell 0 at 5.5 GHz)
Nn1b n1n B VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ NAND pull-down
Np3 Y CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge of Y
Nn2 Y X n2 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ evaluate, 2 fins: Y falls before QB dips
Nn3 n2 CK VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ clocked foot
Np4 QB Y VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-up
Nn4 QB CK n3 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clocked output pull-down
Nn5 n3 Y VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-down
CX X VSS {0.15f*cscale*wire}
CY Y VSS {0.15f*cscale*wire}
.ends divider_d2

.subckt divider_d2r VDD VSS CK A B RB QB
Np1a n1 A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up, single fin
Np1b n1 B VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Np2 X CK n1 VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clock gate
Nn1a X A n1n VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-down (cells 1..3 run at f/2 or slower)
Nn1b n1n B VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-down
Np3 Y CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge of Y
Nn2 Y X n2 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ evaluate, 2 fins: Y falls before QB dips
Nn3 n2 CK VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ clocked foot
Np4 QB Y VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-up
Nn4 QB CK n3 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clocked output pull-down
Nn5 n3 Y VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-down
Np5 QB RB VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ reset: holds QB high while the clock is stopped low
CX X VSS {0.15f*cscale*wire}
CY Y VSS {0.15f*cscale*wire}
.ends divider_d2r

* D = A & B & C (cell 0's A flop: C = RSTB, synchronous reset)
.subckt divider_d3 VDD VSS CK A B C QB
Np1a n1 A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up, single fin
Np1b n1 B VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Np1c n1 C VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Np2 X CK n1 VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ clock gate, 2 fins: cell 0 at 5.5 GHz
Nn1a X A n1n VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ 3-stack pull-down, 2 fins each for cell 0's speed
Nn1b n1n B n2n VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ 3-stack pull-down
Nn1c n2n C VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ 3-stack pull-down (reset input, static)
Np3 Y CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge of Y
Nn2 Y X n2 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ evaluate, 2 fins: Y falls before QB dips
Nn3 n2 CK VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ clocked foot
Np4 QB Y VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-up
Nn4 QB CK n3 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clocked output pull-down
Nn5 n3 Y VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-down
CX X VSS {0.15f*cscale*wire}
CY Y VSS {0.15f*cscale*wire}
.ends divider_d3

.subckt divider_d3r VDD VSS CK A B C RB QB
Np1a n1 A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up, single fin
Np1b n1 B VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Np1c n1 C VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Np2 X CK n1 VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clock gate
Nn1a X A n1n VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ 3-stack pull-down, single fins (cell 3 runs at f/8 or slower)
Nn1b n1n B n2n VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ 3-stack pull-down
Nn1c n2n C VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ 3-stack pull-down
Np3 Y CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge of Y
Nn2 Y X n2 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ evaluate, 2 fins: Y falls before QB dips
Nn3 n2 CK VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ clocked foot
Np4 QB Y VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-up
Nn4 QB CK n3 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clocked output pull-down
Nn5 n3 Y VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-down
Np5 QB RB VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ reset: holds QB high while the clock is stopped low
CX X VSS {0.15f*cscale*wire}
CY Y VSS {0.15f*cscale*wire}
.ends divider_d3r

.subckt divider_d4r VDD VSS CK A B C D RB QB
Np1a n1 A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up, single fin
Np1b n1 B VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Np1c n1 C VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Np1d n1 D VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Np2 X CK n1 VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clock gate
Nn1a X A n1n VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ 4-stack pull-down, single fins (cell 2 runs at f/4 or slower)
Nn1b n1n B n2n VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ 4-stack pull-down
Nn1c n2n C n3n VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ 4-stack pull-down
Nn1d n3n D VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ 4-stack pull-down
Np3 Y CK VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ precharge of Y
Nn2 Y X n2 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ evaluate, 2 fins: Y falls before QB dips
Nn3 n2 CK VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ clocked foot
Np4 QB Y VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-up
Nn4 QB CK n3 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ clocked output pull-down
Nn5 n3 Y VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output pull-down
Np5 QB RB VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ reset: holds QB high while the clock is stopped low
CX X VSS {0.15f*cscale*wire}
CY Y VSS {0.15f*cscale*wire}
.ends divider_d4r

* ---- output stage: the retimer's last flop and the drivers of DIVR and DIVRB into the bbpd.
* A master-slave flop with a static slave latch gives two complementary nodes, s and sb, that the
* slave's gates write at the same instant, and equal inverter chains carry them to the pins.
.subckt divider_out VDD VSS CK0 D DIVR DIVRB

* clocks: ckb = not CK0, ck = CK0 delayed, ckc = ckb delayed
Nckbn ckb CK0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ single fin, so CK0 carries the load it always had
Nckbp ckb CK0 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nckn ck ckb VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ drives ten fins of gate
Nckp ck ckb VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nckcn ckc ck VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nckcp ckc ck VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n

* master latch, open while CK0 is high (IN low)
Ndin dn D VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ keeps the master off R1's dynamic output
Ndip dn D VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nmtn m ck dn VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nmtp m ckb dn VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nm1n mb m VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ mb and m2 write the slave: 2 fins against its cross pair
Nm1p mb m VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nm2n m2 mb VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nm2p m2 mb VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nmkn m ckb m2 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ keeper, closed while CK0 is low
Nmkp m ck m2 VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n

* slave latch, open while CK0 is low (IN high)
* The gates' nmos take ckc and their pmos ck, one inverter apart, so that the nmos passing the falling
* node opens no earlier than the pmos passing the rising one. On ckb the falling node led by 0.4 ps at
* tt and 0.9 ps at ss. The 3-fin pmos and the 4/4 drivers below trim the rest over corners.
Nsan s ckc m2 VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nsap s ck m2 VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n
Nsbn sb ckc mb VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nsbp sb ck mb VDD pmos_lvt l=20n nfin=3 asej=1377a adej=1377a psej=183n pdej=183n
Nxan sb s VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ cross pair, holds s and sb while the slave is closed
Nxap sb s VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nxbn s sb VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
Nxbp s sb VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n

* equal chains, each with one rising and one falling transition on either edge
Na1n o1 s VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Na1p o1 s VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nb1n o1b sb VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Nb1p o1b sb VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
Na2n DIVR o1 VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n $ the bbpd's 4/1 input inverter and 1 fF of wire
Na2p DIVR o1 VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nb2n DIVRB o1b VSS VSS nmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n
Nb2p DIVRB o1b VDD VDD pmos_lvt l=20n nfin=4 asej=1836a adej=1836a psej=244n pdej=244n

Cckb ckb VSS {0.15f*cscale*wire}
Cck ck VSS {0.15f*cscale*wire}
Cckc ckc VSS {0.15f*cscale*wire}
Cdn dn VSS {0.15f*cscale*wire}
Cm m VSS {0.15f*cscale*wire}
Cmb mb VSS {0.15f*cscale*wire}
Cm2 m2 VSS {0.15f*cscale*wire}
Cs s VSS {0.15f*cscale*wire}
Csb sb VSS {0.15f*cscale*wire}
Co1 o1 VSS {0.15f*cscale*wire}
Co1b o1b VSS {0.15f*cscale*wire}
.ends divider_out

* ---- the divider
.subckt divider VDD VSS IN M0 M1 M2 M3 M4 CNT RST DIV DIV4 DIVR DIVRB
* standard input stage (contract): the same inverter as the DCO's dummies
Nin_n CK0 IN VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ standard input stage, nfin 2 (contract)
Nin_p CK0 IN VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ standard input stage, nfin 2 (contract)
CCK0 CK0 VSS {0.15f*cscale*wire}

* control: CNTB = !CNT, M4B = !M4, RSTB = !RST; NPk = !(Mk & !CNT)
Nic_n CNTB CNT VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static control, single fin
Nic_p CNTB CNT VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static control, single fin
Nim_n M4B M4 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static control, single fin
Nim_p M4B M4 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static control, single fin
Nir_n RSTB RST VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ reset fans out to eleven 1-fin gates: a slow edge is fine
Nir_p RSTB RST VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static
Nnp0a NP0 M0 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND(M0, CNTB), static
Nnp0b NP0 CNTB VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static
Nnp0c NP0 M0 s0 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static
Nnp0d s0 CNTB VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static
Nnp1a NP1 M1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND(M1, CNTB), static
Nnp1b NP1 CNTB VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static
Nnp1c NP1 M1 s1 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static
Nnp1d s1 CNTB VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ static
CCNTB CNTB VSS {0.15f*cscale*wire}
CM4B M4B VSS {0.15f*cscale*wire}
CRSTB RSTB VSS {0.15f*cscale*wire}
CNP0 NP0 VSS {0.15f*cscale*wire}
CNP1 NP1 VSS {0.15f*cscale*wire}

* cell 0 (clock CK0 = !IN): A0' = !A0 & !B0 & !RST ; B0' = A0 & MC0, MC0 = E1 & p0 = NOR(QBE1, NP0)
XA0 VDD VSS CK0 QBA0 QBB0 RSTB QBA0 divider_d3
XB0 VDD VSS CK0 A0 MC0 QBB0 divider_d2
Na0n A0 QBA0 VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ A0 clocks cell 1 and R1 (13 fins of gate): 2 fins
Na0p A0 QBA0 VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ A0 driver, 2 fins
Nmc0a m0i QBE1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR(QBE1, NP0): settles within a cell-1 cycle
Nmc0b MC0 NP0 m0i VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR pull-up stack
Nmc0c MC0 QBE1 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR pull-down
Nmc0d MC0 NP0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR pull-down
CQBA0 QBA0 VSS {0.15f*cscale*wire}
CQBB0 QBB0 VSS {0.15f*cscale*wire}
CA0 A0 VSS {0.15f*cscale*wire}
CMC0 MC0 VSS {0.15f*cscale*wire}

* cell 1 (clock A0): A1' = !A1 & !B1 ; B1' = A1 & MC1, MC1 = E2 & p1 ; E1' = A1 & E2
XA1 VDD VSS A0 QBA1 QBB1 RSTB QBA1 divider_d2r
XB1 VDD VSS A0 A1 MC1 RSTB QBB1 divider_d2r
XE1 VDD VSS A0 A1 E2 RSTB QBE1 divider_d2r
Na1n A1 QBA1 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ A1 clocks cell 2 (f/4 or slower): single fin
Na1p A1 QBA1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ A1 driver
Nmc1a m1i QBE2 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR(QBE2, NP1)
Nmc1b MC1 NP1 m1i VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR pull-up stack
Nmc1c MC1 QBE2 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR pull-down
Nmc1d MC1 NP1 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NOR pull-down
CQBA1 QBA1 VSS {0.15f*cscale*wire}
CQBB1 QBB1 VSS {0.15f*cscale*wire}
CQBE1 QBE1 VSS {0.15f*cscale*wire}
CA1 A1 VSS {0.15f*cscale*wire}
CMC1 MC1 VSS {0.15f*cscale*wire}

* cell 2 (clock A1): modin2 = E3 | !M4 = NAND(QBE3, M4) ; B2' = A2 & M2 & CNTB & modin2 ; E2' = A2 & modin2
XA2 VDD VSS A1 QBA2 QBB2 RSTB QBA2 divider_d2r
XB2 VDD VSS A1 A2 M2 CNTB MOD2 RSTB QBB2 divider_d4r
XE2 VDD VSS A1 A2 MOD2 RSTB QBE2 divider_d2r
Na2n A2 QBA2 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ A2 clocks cell 3: single fin
Na2p A2 QBA2 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ A2 driver
Ne2n E2 QBE2 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ E2 = modin of cell 1: single fin
Ne2p E2 QBE2 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ E2 driver
Nmd2a MOD2 QBE3 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND(QBE3, M4): the extension gate
Nmd2b MOD2 M4 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ extension gate pull-up
Nmd2c MOD2 QBE3 md2 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ extension gate pull-down
Nmd2d md2 M4 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ extension gate pull-down
CQBA2 QBA2 VSS {0.15f*cscale*wire}
CQBB2 QBB2 VSS {0.15f*cscale*wire}
CQBE2 QBE2 VSS {0.15f*cscale*wire}
CA2 A2 VSS {0.15f*cscale*wire}
CE2 E2 VSS {0.15f*cscale*wire}
CMOD2 MOD2 VSS {0.15f*cscale*wire}

* cell 3 (clock A2, modin = 1): B3' = A3 & M3 & CNTB ; E3' = A3 (modout when the chain is four cells long)
XA3 VDD VSS A2 QBA3 QBB3 RSTB QBA3 divider_d2r
XB3 VDD VSS A2 A3 M3 CNTB RSTB QBB3 divider_d3r
XE3 VDD VSS A2 A3 RSTB QBE3 divider_d1r
Na3n A3 QBA3 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ A3 for cell 3's own gates: single fin
Na3p A3 QBA3 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ A3 driver
CQBA3 QBA3 VSS {0.15f*cscale*wire}
CQBB3 QBB3 VSS {0.15f*cscale*wire}
CQBE3 QBE3 VSS {0.15f*cscale*wire}
CA3 A3 VSS {0.15f*cscale*wire}

* output select: DIV = M4 ? A3 : B2 = AOI22(M4, QBA3, M4B, QBB2)
Ndv1 dv1 M4 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ AOI22 pull-up, single fins: DIV is slow (f/12..f/18)
Ndv2 dv1 QBA3 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ AOI22 pull-up
Ndv3 DIVI M4B dv1 VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ AOI22 pull-up
Ndv4 DIVI QBB2 dv1 VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ AOI22 pull-up
Ndv5 DIVI M4 dv2 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ AOI22 pull-down
Ndv6 dv2 QBA3 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ AOI22 pull-down
Ndv7 DIVI M4B dv3 VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ AOI22 pull-down
Ndv8 dv3 QBB2 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ AOI22 pull-down
CDIVI DIVI VSS {0.15f*cscale*wire}
* DIV port for the logic's slip monitor: two inverters (1 fF of wire and the logic's input)
Ndo1n divb DIVI VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ first buffer stage, single fin
Ndo1p divb DIVI VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ first buffer stage
Ndo2n DIV divb VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ drives 1 fF + the logic's input at f/16: single fin
Ndo2p DIV divb VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ output stage
Cdivb divb VSS {0.15f*cscale*wire}

* DIV4 = A1 & CNT for the logic's counter (quiet in normal mode)
Nd4a d4b A1 VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND(A1, CNT)
Nd4b d4b CNT VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-up
Nd4c d4b A1 d4s VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-down
Nd4d d4s CNT VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ NAND pull-down
Nd4n DIV4 d4b VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ drives 1 fF + the logic's input at up to 1.4 GHz: 2 fins
Nd4p DIV4 d4b VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ output stage, 2 fins
Cd4b d4b VSS {0.15f*cscale*wire}

* retimer: R1 on A0 falling (one input period after A0 rises, which launched DIV through up to three cells),
* R2 on CK0 falling (IN rising): R1 moves two clock-to-Q delays after CK0 rises, so R2's edge half an input
* period later sits mid-way in R1's data eye
* R1's clock is held low in reset. As a plain !A0 it stayed high, and a 1 held in R1 fought its reset
* PMOS, so a spurious DIVR edge followed the release.
Na0bn A0B A0 VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ R1's clock = NOR(A0, RST) (5 fins of gate): single fin
Na0bn2 A0B RST VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ reset holds R1's clock low
Na0bp a0p RST VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ series pull-up, 2 fins to keep R1's clock edge
Na0bp2 A0B A0 a0p VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ series pull-up
XR1 VDD VSS A0B DIVI RSTB QBR1 divider_d1r
CA0B A0B VSS {0.15f*cscale*wire}
Ca0p a0p VSS {0.15f*cscale*wire}
XOUT VDD VSS CK0 QBR1 DIVR DIVRB divider_out
CQBR1 QBR1 VSS {0.15f*cscale*wire}
.ends divider
