ratiometric: ratio change from code 0 to code 5 at +FS/2, range B then A (row ratiometric)
* Range B comes first: a bench switch can short part of the coil without a spike, but can't
* insert it. The sensor coil is 110 nH (+FS/2 of range B), then 102.5 nH (+FS/2 of range A).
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
.param t1=1.0u t2=1.7u t3=2.7u
* The default reltol resolves a 0.6 V output to 0.6 mV, which moved D by 0.3% of full scale;
* 1e-4 resolves D to ~0.1%, the post's settling test.
.option reltol=1e-4 klu
* MCU PINS
XEN EN pin s0=1 s1=1 s2=1 s3=1
XRG RANGE pin s0=1 s1=1 s2=0 s3=0 t1={t1} t2={t2} t3={t3}
XB3 B3 pin
XB2 B2 pin s0=0 s1=1 s2=0 s3=1 t1={t1} t2={t2} t3={t3}
XB1 B1 pin
XB0 B0 pin s0=0 s1=1 s2=0 s3=1 t1={t1} t2={t2} t3={t3}
XLS LSEN VDD 0 CTL coilsw la=102.5n lb=7.5n
VCTL CTL 0 PWL(0 0 {t2} 0 {t2+1n} 1)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vs) v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.lo) v(xdut.tail) v(vdd) v(xb0.p) v(xb1.p) v(xb2.p) v(xb3.p) v(xrg.p) i(vsup) @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur] @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur] v(ctl)
tran 0.1n 3.4u 0 0.2n
let vos = v(vosp)-v(vosn)
let vor = v(vorp)-v(vorn)
let tank = v(lsen)-v(lref)
let lo = v(xdut.lo)
let pins = (v(xb0.p)+2*v(xb1.p)+4*v(xb2.p)+8*v(xb3.p)+16*v(xrg.p))/v(vs)
let steps = v(ctl)
let iesd_sn = @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] - @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
let iesd_sp = @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
let iesd_rn = @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] - @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
let iesd_rp = @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
wrdata ratiometric.dat vos vor v(vosp) v(vosn) v(vorp) v(vorn) tank v(lsen) v(lref) lo v(xdut.tail) v(vdd) steps pins i(vsup) iesd_sn iesd_sp iesd_rn iesd_rp
.endc
.end
