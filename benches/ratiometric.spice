ratiometric: ratio change from code 0 to code 5 at +FS/2, range B then A (row ratiometric)
* Whole circuit, every block transistors. The sensor coil sits at +FS/2 of each range: 110 nH in
* range B (FS 20 nH), then 102.5 nH in range A (FS 5 nH), the 7.5 nH part shorted as the range
* changes (range B first: a bench switch can short inductance without a spike, not insert it).
* Codes 0 then 5 (nearest twice code 0's tail current) in each range, stepped within one run by
* the pin drivers (design review R13). The post script (python3 -m meas.post ratiometric) prints
* D at each state and dratio_pct, the larger of the two ranges' |D(code 5) - D(code 0)| in % of FS.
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
.param kickscale=1
.param t1=0.8u t2=1.5u t3=2.2u
* Precision: ngspice's default relative tolerance resolves a 0.6 V output to 0.6 mV, which moved D
* by 0.3% of full scale; at reltol = 1e-4 D is resolved to about 0.1% (the post's settling test). KLU, the sparse solver, is ~20% faster on this circuit.
.option reltol=1e-4 klu
* MCU pins: enabled; range B then A (from t2); code 0, 5 (t1), 0 (t2), 5 (t3): B2 and B0.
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
tran 0.1n 2.9u 0 0.2n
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
