@HEAD@
* outputs: obuf at 4 GHz. A ring-like input: a 4 GHz pulse with 25 ps edges through 50 ohm and two of
* our inverters (nfin 2/2). OUT drives the 20 fF spine. The trim code T steps through 0..31, each held
* for @HOLD@ cycles; T4..T0 come from PWL sources through two inverters each.
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}
VS src 0 pulse(0 {vdd} 0 25p 25p 100p 250p)
RS src s0 50
NA1P s1 s0 vddb vddb pmos_lvt l=20n nfin=2
NA1N s1 s0 0 0 nmos_lvt l=20n nfin=2
NA2P in s1 vddb vddb pmos_lvt l=20n nfin=2
NA2N in s1 0 0 nmos_lvt l=20n nfin=2
CWI in 0 {1f*cscale*wire}
@TBITS@
XOB vddo 0 in t0 t1 t2 t3 t4 out obuf
CL out 0 {20f*cscale*wire}
.option method=trap gminsteps=0
.control
set wr_singlescale
set wr_vecnames
tran 0.5p @TSTOP@ 0 0.5p
@POWER@
wrdata outputs_obuf.dat v(in) v(out)
echo AZQ_RUN_COMPLETE
.endc
.end
