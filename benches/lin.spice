.param tstep=0.7u tfirst=1.0u
* The default reltol resolves a 0.6 V output to 0.6 mV, which moved D by 0.3% of full scale;
* 1e-4 resolves D to ~0.1%, the post's settling test.
.option reltol=1e-4 klu
* MCU PINS
XEN EN pin s0=1 s1=1 s2=1 s3=1
XRG RANGE pin s0={rng} s1={rng} s2={rng} s3={rng}
XB3 B3 pin s0=1 s1=1 s2=1 s3=1
XB2 B2 pin
XB1 B1 pin
XB0 B0 pin
* COIL STEPS
XLS LSEN VDD 0 C1 C2 C3 C4 coilstep l0=100n fs={fs}
VC1 C1 0 PWL(0 0 {tfirst} 0 {tfirst+1n} 1)
VC2 C2 0 PWL(0 0 {tfirst+tstep} 0 {tfirst+tstep+1n} 1)
VC3 C3 0 PWL(0 0 {tfirst+2*tstep} 0 {tfirst+2*tstep+1n} 1)
VC4 C4 0 PWL(0 0 {tfirst+3*tstep} 0 {tfirst+3*tstep+1n} 1)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vs) v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.lo) v(xdut.tail) v(vdd) v(c1) v(c2) v(c3) v(c4) v(xb0.p) v(xb1.p) v(xb2.p) v(xb3.p) v(xrg.p) i(vsup) @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur] @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
tran 0.1n 3.8u 0 0.2n
let vos = v(vosp)-v(vosn)
let vor = v(vorp)-v(vorn)
let tank = v(lsen)-v(lref)
let lo = v(xdut.lo)
let steps = v(c1)+v(c2)+v(c3)+v(c4)
let pins = (v(xb0.p)+2*v(xb1.p)+4*v(xb2.p)+8*v(xb3.p)+16*v(xrg.p))/v(vs)
let iesd_sn = @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] - @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
let iesd_sp = @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
let iesd_rn = @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] - @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
let iesd_rp = @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
wrdata lin.dat vos vor v(vosp) v(vosn) v(vorp) v(vorn) tank v(lsen) v(lref) lo v(xdut.tail) v(vdd) steps pins i(vsup) iesd_sn iesd_sp iesd_rn iesd_rp
.endc

