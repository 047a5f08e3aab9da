* frontend: refrx delay and bbpd decisions
@HEAD@

VDDRX vddrx 0 {vdd}
VDDPD vddpd 0 {vdd}
VDDL vddl 0 {vdd}

* reference: 250 MHz, 30 ps edges, 50 ohm
VS src 0 pulse({vdd} 0 1n 30p 30p 1.97n 4n)
RS src in 50
CWIN in 0 {1f*cscale*wire}
XRX vddrx 0 in ck refrx
CWCK ck 0 {1f*cscale*wire}
CLOG ck 0 {2f*cscale}

* divr and divrb: 25 ps edges, 50 ohm, placed against ck at the pins
XPD vddpd 0 ck d db up upb bbpd
VD sd 0 pwl(@DPWL@)
VDB sdb 0 pwl(@DBPWL@)
RD sd d 50
RDB sdb db 50
CWD d 0 {1f*cscale*wire}
CWDB db 0 {1f*cscale*wire}

* up and upb: proportional bank gates, wire, logic input
CBUP up 0 {2f*cscale}
CBUPB upb 0 {2f*cscale}
CWUP up 0 {1f*cscale*wire}
CWUPB upb 0 {1f*cscale*wire}
NLP1 lup up vddl vddl pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NLN1 lup up 0 0 nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NLP2 lupb upb vddl vddl pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NLN2 lupb upb 0 0 nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @TSTOP@ 0 @STEP@ uic
meas tran irx avg i(VDDRX) from=@PFROM@ to=@PTO@
meas tran ipd avg i(VDDPD) from=@PFROM@ to=@PTO@
wrdata frontend_pd.dat v(in) v(ck) v(d) v(db) v(up) v(upb)
echo AZQ_RUN_COMPLETE
.endc
.end
