residual: ratio with equal coils, range A, codes 0 and 8 (row residual; project rows residual_code0)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/taildac.spice
.include ../cells/osc.spice
.include ../cells/caps.spice
.include ../cells/mixsw.spice
.include ../cells/lincomp.spice
.include ../cells/comp.spice
.include ../cells/opamp.spice
.include ../cells/tia.spice
.include ../cells/deveddy.spice
.include sensorhead.spice
.include pins.spice
.include top.spice
.include nodeset.spice
.param kickscale=1
.param t1=1.0u
* The default reltol resolves a 0.6 V output to 0.6 mV, which moved D by 0.3% of full scale;
* 1e-4 resolves D to ~0.1%, the post's settling test.
* Looser step control is no way to a faster run: trtol 20 and 70 moved D at code 0 by 0.1 and 0.8%
* (tt, circuit of commit 414c3bf).
.option reltol=1e-4 klu
* MCU PINS
XEN EN pin s0=1 s1=1 s2=1 s3=1
XRG RANGE pin
XB3 B3 pin s0=0 s1=1 s2=1 s3=1 t1={t1}
XB2 B2 pin
XB1 B1 pin
XB0 B0 pin
XLS LSEN VDD 0 coil lc=100n
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vs) v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.lo) v(xdut.tail) v(vdd) v(xb0.p) v(xb1.p) v(xb2.p) v(xb3.p) v(xrg.p) i(vsup) @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur] @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
tran 0.1n 1.7u 0 0.2n
let vos = v(vosp)-v(vosn)
let vor = v(vorp)-v(vorn)
let tank = v(lsen)-v(lref)
let lo = v(xdut.lo)
let pins = (v(xb0.p)+2*v(xb1.p)+4*v(xb2.p)+8*v(xb3.p)+16*v(xrg.p))/v(vs)
let steps = 0*v(vdd)
let iesd_sn = @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] - @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
let iesd_sp = @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
let iesd_rn = @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] - @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
let iesd_rp = @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
wrdata residual.dat vos vor v(vosp) v(vosn) v(vorp) v(vorn) tank v(lsen) v(lref) lo v(xdut.tail) v(vdd) steps pins i(vsup) iesd_sn iesd_sp iesd_rn iesd_rp
.endc
.end
