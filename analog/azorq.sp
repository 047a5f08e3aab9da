* Azorq loop top: the six analog blocks wired as in the Azorq architecture (block diagram),
* with the wire loads of the specification: 1 fF on every net between blocks, 20 fF of spine on
* each phase output, all written {C*cscale*wire}. Every digital input that the logic drives enters
* through two inverters of ours (azorq_lbuf), never straight onto an analog node. The duty trims
* T<phase><bit> go to the output buffers directly: nothing in the logic drives them yet, and a
* bench ties them to a rail; they take azorq_lbuf when the duty SAR drives them.
* Included by benches (it holds blocks of ours, so it is not a signoff cell of its own).

* Logic-input buffer: two inverters; the first is minimal (light load on the bridge), the second
* drives up to 8 bank-switch gates plus 1 fF of wire within a fraction of a reference cycle.
.subckt azorq_lbuf VDD VSS A Y
Nn1 YB A VSS VSS nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ minimal first stage
Np1 YB A VDD VDD pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n $ minimal first stage
Nn2 Y YB VSS VSS nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ drives the bank gates of 8 nodes
Np2 Y YB VDD VDD pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n $ drives the bank gates of 8 nodes
Cyb YB VSS {0.15f*cscale*wire} $ local net
.ends azorq_lbuf

.subckt azorq VDD VSS REFIN EN R0 R1 C0 C1 C2 C3 C4 F0
+ F1 F2 F3 F4 F5 F6 M0 M1 M2 M3 M4 CNT
+ RST SEL0 SEL1 CHOP DCLK TA0 TA1 TA2 TA3 TA4 TB0 TB1
+ TB2 TB3 TB4 TC0 TC1 TC2 TC3 TC4 TD0 TD1 TD2 TD3
+ TD4 REFCK UP DIV DIV4 CK0 CK90 CK180 CK270 DCDOUT
* logic inputs, buffered: net X becomes XI inside the top
XbEN VDD VSS EN ENI azorq_lbuf
CwEN ENI VSS {1f*cscale*wire}
XbR0 VDD VSS R0 R0I azorq_lbuf
CwR0 R0I VSS {1f*cscale*wire}
XbR1 VDD VSS R1 R1I azorq_lbuf
CwR1 R1I VSS {1f*cscale*wire}
XbC0 VDD VSS C0 C0I azorq_lbuf
CwC0 C0I VSS {1f*cscale*wire}
XbC1 VDD VSS C1 C1I azorq_lbuf
CwC1 C1I VSS {1f*cscale*wire}
XbC2 VDD VSS C2 C2I azorq_lbuf
CwC2 C2I VSS {1f*cscale*wire}
XbC3 VDD VSS C3 C3I azorq_lbuf
CwC3 C3I VSS {1f*cscale*wire}
XbC4 VDD VSS C4 C4I azorq_lbuf
CwC4 C4I VSS {1f*cscale*wire}
XbF0 VDD VSS F0 F0I azorq_lbuf
CwF0 F0I VSS {1f*cscale*wire}
XbF1 VDD VSS F1 F1I azorq_lbuf
CwF1 F1I VSS {1f*cscale*wire}
XbF2 VDD VSS F2 F2I azorq_lbuf
CwF2 F2I VSS {1f*cscale*wire}
XbF3 VDD VSS F3 F3I azorq_lbuf
CwF3 F3I VSS {1f*cscale*wire}
XbF4 VDD VSS F4 F4I azorq_lbuf
CwF4 F4I VSS {1f*cscale*wire}
XbF5 VDD VSS F5 F5I azorq_lbuf
CwF5 F5I VSS {1f*cscale*wire}
XbF6 VDD VSS F6 F6I azorq_lbuf
CwF6 F6I VSS {1f*cscale*wire}
XbM0 VDD VSS M0 M0I azorq_lbuf
CwM0 M0I VSS {1f*cscale*wire}
XbM1 VDD VSS M1 M1I azorq_lbuf
CwM1 M1I VSS {1f*cscale*wire}
XbM2 VDD VSS M2 M2I azorq_lbuf
CwM2 M2I VSS {1f*cscale*wire}
XbM3 VDD VSS M3 M3I azorq_lbuf
CwM3 M3I VSS {1f*cscale*wire}
XbM4 VDD VSS M4 M4I azorq_lbuf
CwM4 M4I VSS {1f*cscale*wire}
XbCNT VDD VSS CNT CNTI azorq_lbuf
CwCNT CNTI VSS {1f*cscale*wire}
XbRST VDD VSS RST RSTI azorq_lbuf
CwRST RSTI VSS {1f*cscale*wire}
XbSEL0 VDD VSS SEL0 SEL0I azorq_lbuf
CwSEL0 SEL0I VSS {1f*cscale*wire}
XbSEL1 VDD VSS SEL1 SEL1I azorq_lbuf
CwSEL1 SEL1I VSS {1f*cscale*wire}
XbCHOP VDD VSS CHOP CHOPI azorq_lbuf
CwCHOP CHOPI VSS {1f*cscale*wire}
XbDCLK VDD VSS DCLK DCLKI azorq_lbuf
CwDCLK DCLKI VSS {1f*cscale*wire}
* reference receiver: REFIN comes through the bench's 50 ohm source
Xrefrx VDD VSS REFIN REFCK refrx
* bang-bang phase detector: REFCK samples DIVR against DIVRB
Xbbpd VDD VSS REFCK DIVR DIVRB UP UPB bbpd
* DCO: 4-stage pseudo-differential ring, P0/P2/P4/P6 to the buffers, P1 to the divider
Xdco VDD VSS ENI R0I R1I C0I C1I C2I C3I C4I F0I F1I F2I F3I F4I F5I F6I UP UPB P0 P1 P2 P3 P4 P5 P6 P7 dco
* divider with counting mode and retimer
Xdiv VDD VSS P1 M0I M1I M2I M3I M4I CNTI RSTI DIV DIV4 DIVR DIVRB divider
* output buffers into the spine: CK0, CK90, CK180, CK270
Xobufa VDD VSS P0 TA0 TA1 TA2 TA3 TA4 CK0 obuf
Xobufb VDD VSS P2 TB0 TB1 TB2 TB3 TB4 CK90 obuf
Xobufc VDD VSS P4 TC0 TC1 TC2 TC3 TC4 CK180 obuf
Xobufd VDD VSS P6 TD0 TD1 TD2 TD3 TD4 CK270 obuf
* duty-cycle detector on the spine
Xdcd VDD VSS CK0 CK90 CK180 CK270 SEL0I SEL1I CHOPI DCLKI DCDOUT dcd
* wires between blocks
CwREFIN REFIN VSS {1f*cscale*wire}
CwREFCK REFCK VSS {1f*cscale*wire}
CwDIVR DIVR VSS {1f*cscale*wire}
CwDIVRB DIVRB VSS {1f*cscale*wire}
CwUP UP VSS {1f*cscale*wire}
CwUPB UPB VSS {1f*cscale*wire}
CwDIV DIV VSS {1f*cscale*wire}
CwDIV4 DIV4 VSS {1f*cscale*wire}
CwDCDOUT DCDOUT VSS {1f*cscale*wire}
CwP0 P0 VSS {1f*cscale*wire}
CwP1 P1 VSS {1f*cscale*wire}
CwP2 P2 VSS {1f*cscale*wire}
CwP3 P3 VSS {1f*cscale*wire}
CwP4 P4 VSS {1f*cscale*wire}
CwP5 P5 VSS {1f*cscale*wire}
CwP6 P6 VSS {1f*cscale*wire}
CwP7 P7 VSS {1f*cscale*wire}
CwCK0 CK0 VSS {1f*cscale*wire}
CsCK0 CK0 VSS {20f*cscale*wire} $ spine to the lanes' samplers
CwCK90 CK90 VSS {1f*cscale*wire}
CsCK90 CK90 VSS {20f*cscale*wire} $ spine to the lanes' samplers
CwCK180 CK180 VSS {1f*cscale*wire}
CsCK180 CK180 VSS {20f*cscale*wire} $ spine to the lanes' samplers
CwCK270 CK270 VSS {1f*cscale*wire}
CsCK270 CK270 VSS {20f*cscale*wire} $ spine to the lanes' samplers
.ends azorq
