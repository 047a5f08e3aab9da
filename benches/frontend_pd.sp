* frontend: refrx delay and bbpd decisions on the divider's own outputs
@HEAD@

VDDRX vddrx 0 {vdd}
VDDPD vddpd 0 {vdd}
VDDDIV vdddiv 0 {vdd}
VDDL vddl 0 {vdd}

* reference: 30 ps edges through 50 ohm, its falling edges placed against DIVR
VS src 0 pwl(@REFPWL@)
RS src in 50
CWIN in 0 {1f*cscale*wire}
XRX vddrx 0 in ck refrx
CWCK ck 0 {1f*cscale*wire}
CLOG ck 0 {2f*cscale}

* ring phase P1 at 4 GHz, in bursts about each launch, into the divider's input stage and cell 0's clock pins
VP1 p1 0 pwl(@RINGPWL@)
CWP1 p1 0 {1f*cscale*wire}
NIN1 ck0 p1 0 0 nmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NIN2 ck0 p1 vdddiv vdddiv pmos_lvt l=20n nfin=2 asej=918a adej=918a psej=122n pdej=122n
NCL1 0 ck0 0 0 nmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
NCL2 vdddiv ck0 vdddiv vdddiv pmos_lvt l=20n nfin=6 asej=2754a adej=2754a psej=366n pdej=366n
CWCK0 ck0 0 {0.15f*cscale*wire}

* the first retimer flop's output: 8 input cycles high, 8 low, moving after IN falls
VR1 r1s 0 pulse(0 {vdd} @R1DELAY@ 20p 20p 1.98n 4n)
NR1N qbr1 r1s 0 0 nmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
NR1P qbr1 r1s vdddiv vdddiv pmos_lvt l=20n nfin=1 asej=459a adej=459a psej=61n pdej=61n
CWQ qbr1 0 {0.15f*cscale*wire}

* divider output stage into the bbpd through 1 fF of wire each
XOUT vdddiv 0 ck0 qbr1 d db divider_out
CWD d 0 {1f*cscale*wire}
CWDB db 0 {1f*cscale*wire}
XPD vddpd 0 ck d db up upb bbpd

* up and upb: the DCO's own loads (replica of the eight proportional cells and its bias device), wire, logic input
XUPL up ubias 0 dco_replica
NUPL ubias up vddpd vddpd pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
XUPBL upb ubbias 0 dco_replica
NUPBL ubbias upb vddpd vddpd pmos_lvt l=20n nfin=8 asej=3672a adej=3672a psej=488n pdej=488n
CWUB ubias 0 {0.15f*cscale*wire}
CWUBB ubbias 0 {0.15f*cscale*wire}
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
