* mixsw_ron: on-resistance of each mixer switch at the TIA common mode, both current directions
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mixsw.spice
.param vdd=1.8 vcm=0.6 itest=100u
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
VDD vdd 0 {vdd}

* X TO OP (LO high)
XPF xpf vdd 0 opf onf vdd 0 mixsw
VXPF xpf 0 {vcm}
VONPF onf 0 {vcm}
IPF 0 opf {itest}
XPR xpr vdd 0 opr onr vdd 0 mixsw
VXPR xpr 0 {vcm}
VONPR onr 0 {vcm}
IPR opr 0 {itest}

* X TO ON (LOB high)
XNF xnf 0 vdd opnf nnf vdd 0 mixsw
VXNF xnf 0 {vcm}
VOPNF opnf 0 {vcm}
INF 0 nnf {itest}
XNR xnr 0 vdd opnr nnr vdd 0 mixsw
VXNR xnr 0 {vcm}
VOPNR opnr 0 {vcm}
INR nnr 0 {itest}

.control
set num_threads=1
op
* the idle output's source carries the off switch's leakage only
let rpf = (v(opf)-v(xpf))/i(vxpf)
let rpr = (v(opr)-v(xpr))/i(vxpr)
let rnf = (v(nnf)-v(xnf))/i(vxnf)
let rnr = (v(nnr)-v(xnr))/i(vxnr)
let ron_op = max(rpf, rpr)
let ron_on = max(rnf, rnr)
let ron = max(ron_op, ron_on)
echo "ron_op_into_ohm = $&rpf"
echo "ron_op_out_ohm = $&rpr"
echo "ron_on_into_ohm = $&rnf"
echo "ron_on_out_ohm = $&rnr"
echo "ron_op_ohm = $&ron_op"
echo "ron_on_ohm = $&ron_on"
echo "ron_ohm = $&ron"
.endc
.end
