* frontend: refrx trip points
@HEAD@

VDDRX vddrx 0 {vdd}
VDDPD vddpd 0 {vdd}

* ramps up and down through 50 ohm at VDD in 40 ns across the trip points, 1 ns outside them: the
* receiver's delay moves a trip point by under 0.5 mV
VS src 0 pwl(@RAMP@)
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

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @TSTOP@ 0 1p uic
wrdata frontend_trip.dat v(in) v(ck)
echo AZQ_RUN_COMPLETE
.endc
.end
