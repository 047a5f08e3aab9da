@HEAD@
* frontend: refrx delay and BBPD decisions. REFIN is a 250 MHz 0/VDD clock with 30 ps edges through
* 50 ohm, falling first at 1 ns (REFCK rises about then). D/DB are a complementary clock with 25 ps
* edges through 50 ohm whose rising edge is placed at chosen offsets from REFCK's rising edge.
* Loads: REFCK 2 fF of logic clock and wire plus 1 fF between blocks; UP/UPB each 2 fF of the DCO's
* proportional bank gates, 1 fF of wire and the logic's input inverter.
VDDRX vddrx 0 {vdd}
VDDPD vddpd 0 {vdd}
VS src 0 pulse({vdd} 0 1n 30p 30p 1.97n 4n)
RS src in 50
CWIN in 0 {1f*cscale*wire}
XRX vddrx 0 in ck refrx
CWCK ck 0 {1f*cscale*wire}
CLOG ck 0 {2f*cscale}
XPD vddpd 0 ck d db up upb bbpd
VD sd 0 pwl(@DPWL@)
VDB sdb 0 pwl(@DBPWL@)
RD sd d 50
RDB sdb db 50
CWD d 0 {1f*cscale*wire}
CWDB db 0 {1f*cscale*wire}
CBUP up 0 {2f*cscale}
CBUPB upb 0 {2f*cscale}
CWUP up 0 {1f*cscale*wire}
CWUPB upb 0 {1f*cscale*wire}
VDDL vddl 0 {vdd}
NLP1 lup up vddl vddl pmos_lvt l=20n nfin=2
NLN1 lup up 0 0 nmos_lvt l=20n nfin=2
NLP2 lupb upb vddl vddl pmos_lvt l=20n nfin=2
NLN2 lupb upb 0 0 nmos_lvt l=20n nfin=2
.option method=trap gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 1p
meas tran irx avg i(VDDRX) from=@PFROM@ to=@PTO@
meas tran ipd avg i(VDDPD) from=@PFROM@ to=@PTO@
wrdata frontend_pd.dat v(in) v(ck) v(d) v(db) v(up) v(upb)
echo AZQ_RUN_COMPLETE
.endc
.end
