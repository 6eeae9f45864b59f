* Operating-point hints for the two op-amps, at their ss_cold values: with the 22680 um2 input
* pairs, gmin and source stepping miss the enabled state at ss_cold and at -40 C (tt hints did),
* and ngspice then falls back to a transient operating point. tt and ff_hot converge from these
* too. The slow direct Newton of some mismatch seeds needs more than the default 100 iterations.
* Benches that start enabled include this; the start-up bench, which starts latched, does not.
.option itl1=1000
.nodeset v(xdut.xtias.xoa.cms)=0.6 v(xdut.xtias.xoa.xcore.s)=1.33 v(xdut.xtias.xoa.xcore.sc)=1.33 v(xdut.xtias.xoa.xcore.sr)=1.33 v(xdut.xtias.xoa.xcore.g1a)=0.77
.nodeset v(xdut.xtias.xoa.xcore.g1b)=0.77 v(xdut.xtias.xoa.xcore.nza)=0.77 v(xdut.xtias.xoa.xcore.nzb)=0.77 v(xdut.xtias.xoa.xcore.mcd)=0.76 v(xdut.xtias.xoa.xcore.vnb)=1.05
.nodeset v(xdut.xtias.xoa.xcore.vnf)=1.01 v(xdut.xtias.xoa.xcore.vz)=0.95 v(xdut.xtias.xoa.xcore.vref)=0.59 v(xdut.xtias.xoa.xcore.dla)=0.21 v(xdut.xtias.xoa.xcore.dlb)=0.21
.nodeset v(xdut.xtias.xoa.xcore.dfa)=0.21 v(xdut.xtias.xoa.xcore.dfb)=0.21 v(xdut.xtias.xoa.xcore.dnb)=0.21 v(xdut.xtias.xoa.xcore.dnf)=0.21 v(xdut.xtias.xoa.xcore.dn1)=0.1
.nodeset v(xdut.xtiar.xoa.cms)=0.6 v(xdut.xtiar.xoa.xcore.s)=1.33 v(xdut.xtiar.xoa.xcore.sc)=1.33 v(xdut.xtiar.xoa.xcore.sr)=1.33 v(xdut.xtiar.xoa.xcore.g1a)=0.77
.nodeset v(xdut.xtiar.xoa.xcore.g1b)=0.77 v(xdut.xtiar.xoa.xcore.nza)=0.77 v(xdut.xtiar.xoa.xcore.nzb)=0.77 v(xdut.xtiar.xoa.xcore.mcd)=0.76 v(xdut.xtiar.xoa.xcore.vnb)=1.05
.nodeset v(xdut.xtiar.xoa.xcore.vnf)=1.01 v(xdut.xtiar.xoa.xcore.vz)=0.95 v(xdut.xtiar.xoa.xcore.vref)=0.59 v(xdut.xtiar.xoa.xcore.dla)=0.21 v(xdut.xtiar.xoa.xcore.dlb)=0.21
.nodeset v(xdut.xtiar.xoa.xcore.dfa)=0.21 v(xdut.xtiar.xoa.xcore.dfb)=0.21 v(xdut.xtiar.xoa.xcore.dnb)=0.21 v(xdut.xtiar.xoa.xcore.dnf)=0.21 v(xdut.xtiar.xoa.xcore.dn1)=0.1
.nodeset v(vosp)=0.6 v(vosn)=0.6 v(vorp)=0.6 v(vorn)=0.6
.nodeset v(xdut.sop)=0.6 v(xdut.son)=0.6 v(xdut.rop)=0.6 v(xdut.ron)=0.6
* TAIL and the DAC's output at code 0, ss_cold
.nodeset v(xdut.tail)=1.22 v(xdut.idac)=0.34
* The bias block's and the DAC's own bias nodes, which no code changes (ss_cold)
.nodeset v(xdut.xbias.nb_da)=0.205 v(xdut.xbias.nb_db)=0.205 v(xdut.xbias.nb_tr)=0.208 v(xdut.xbias.nb_ts)=0.208 v(xdut.xbias.nr)=0.208 v(xdut.xbias.xn)=0.78
.nodeset v(xdut.xdac.nb_b)=1.48 v(xdut.xdac.nb_bf)=1.49 v(xdut.xdac.nr)=1.455 v(xdut.xdac.x)=0.43 v(xdut.iotr)=0.86 v(xdut.iots)=0.86
