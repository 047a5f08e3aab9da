@HEAD@
* frontend: refrx trip points. A slow ramp up and down (0 -> VDD -> 0, 40 ns each way) through 50 ohm;
* refrx drives the BBPD's CK, 2 fF of logic clock input and wire, and 1 fF of wire between blocks.
VDDRX vddrx 0 {vdd}
VDDPD vddpd 0 {vdd}
VS src 0 pwl(0 0 1n 0 41n {vdd} 43n {vdd} 83n 0)
RS src in 50
CWIN in 0 {1f*cscale*wire}
XRX vddrx 0 in ck refrx
CWCK ck 0 {1f*cscale*wire}
CLOG ck 0 {2f*cscale}
XPD vddpd 0 ck d db up upb bbpd
VD sd 0 0
VDB sdb 0 {vdd}
RD sd d 50
RDB sdb db 50
CWD d 0 {1f*cscale*wire}
CWDB db 0 {1f*cscale*wire}
CBUP up 0 {2f*cscale}
CBUPB upb 0 {2f*cscale}
CWUP up 0 {1f*cscale*wire}
CWUPB upb 0 {1f*cscale*wire}
.option method=trap gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 1p 84n 0 0.5p
wrdata frontend_trip.dat v(in) v(ck)
echo AZQ_RUN_COMPLETE
.endc
.end
