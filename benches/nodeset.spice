* Operating-point hints for the two op-amps (tt block values): with the 22680 um2 input pairs,
* gmin and source stepping can miss the enabled state, and ngspice then falls back to a transient
* operating point that never ends (one seed of the residual bench). Benches that start enabled
* include this; the start-up bench, which starts latched, does not.
.nodeset v(xdut.xtias.xoa.xcore.s)=1.17 v(xdut.xtias.xoa.xcore.g1a)=0.72 v(xdut.xtias.xoa.xcore.g1b)=0.72 v(xdut.xtias.xoa.xcore.vnb)=1.02 v(xdut.xtias.xoa.xcore.vnf)=0.96
.nodeset v(xdut.xtias.xoa.xcore.vz)=0.95 v(xdut.xtias.xoa.xcore.vref)=0.59 v(xdut.xtias.xoa.xcore.sc)=1.13 v(xdut.xtias.xoa.xcore.sr)=1.17 v(xdut.xtias.xoa.xcore.mcd)=0.71
.nodeset v(xdut.xtiar.xoa.xcore.s)=1.17 v(xdut.xtiar.xoa.xcore.g1a)=0.72 v(xdut.xtiar.xoa.xcore.g1b)=0.72 v(xdut.xtiar.xoa.xcore.vnb)=1.02 v(xdut.xtiar.xoa.xcore.vnf)=0.96
.nodeset v(xdut.xtiar.xoa.xcore.vz)=0.95 v(xdut.xtiar.xoa.xcore.vref)=0.59 v(xdut.xtiar.xoa.xcore.sc)=1.13 v(xdut.xtiar.xoa.xcore.sr)=1.17 v(xdut.xtiar.xoa.xcore.mcd)=0.71
.nodeset v(vosp)=0.6 v(vosn)=0.6 v(vorp)=0.6 v(vorn)=0.6
.nodeset v(xdut.sop)=0.6 v(xdut.son)=0.6 v(xdut.rop)=0.6 v(xdut.ron)=0.6
