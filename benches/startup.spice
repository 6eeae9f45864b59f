startup: oscillation start-up after EN rises, code 0, range A (row startup; project row tia_recovery)
* The TIAs start latched: inputs and outputs at VDD with the op-amps unbiased, first stages low.
* Their start-up devices must leave that state (second review of the plan, case 1).
* ngspice's devices are silent in transient, so a seeded current across the tank in 1 ns steps
* stands for the tank's thermal noise: sigma 64 nA is sqrt(4kT/R_p,diff) = 2.9 pA/rtHz at
* 2 kohm over the 500 MHz that 1 ns steps carry.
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
* KLU, the sparse solver, is ~20% faster on this circuit.
.option klu
.param kickscale=0
.param ten=50n
XEN EN pin s0=0 s1=1 s2=1 s3=1 t1={ten}
XRG RANGE pin
XB3 B3 pin
XB2 B2 pin
XB1 B1 pin
XB0 B0 pin
XLS LSEN VDD 0 coil lc=100n
INOISE LSEN LREF dc 0 trrandom(2 1n 0 64n 0)
.ic v(vosp)={vdd} v(vosn)={vdd} v(vorp)={vdd} v(vorn)={vdd}
.ic v(xdut.sop)={vdd} v(xdut.son)={vdd} v(xdut.rop)={vdd} v(xdut.ron)={vdd}
.ic v(xdut.xs)={vdd} v(xdut.xr)={vdd}
.ic v(xdut.xtias.xoa.xcore.g1a)=0 v(xdut.xtias.xoa.xcore.g1b)=0
.ic v(xdut.xtiar.xoa.xcore.g1a)=0 v(xdut.xtiar.xoa.xcore.g1b)=0
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vosp) v(vosn) v(vorp) v(vorn) v(lsen) v(lref) v(xdut.tail) v(vdd) v(en) i(l.xls.lc) i(l.xlr.lc) @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur] @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur] @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
tran 0.1n 2.0u 0 0.2n
let tank = v(lsen)-v(lref)
let icoils = i(l.xls.lc)+i(l.xlr.lc)
let iesd_sn = @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] - @d.xls.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
let iesd_sp = @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xls.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
let iesd_rn = @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[id] - @d.xlr.xesd.xd1.dsky130_fd_pr__diode_pw2nd_05v5[capcur]
let iesd_rp = @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[id] - @d.xlr.xesd.xdp.dsky130_fd_pr__diode_pd2nw_05v5[capcur]
wrdata startup.dat tank v(vosp) v(vosn) v(vorp) v(vorn) v(vdd) v(en) icoils v(xdut.tail) iesd_sn iesd_sp iesd_rn iesd_rp
.endc
.end
