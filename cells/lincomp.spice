.subckt lincomp LSEN LO LOB ROP RON RANGE VDD VSS

* CURVATURE CAPACITOR
* Range B adds k |V_s| to the reference current, k ~0.07 of Cref, commutated with the sensor
* mixer's polarity. The split of the tank amplitude between the coils bends D upwards with dL
* (node capacitance, R10), and a denominator of |V_r| (1 + k rho) bends it back by the same
* amount: range-B INL 0.67% -> 0.06% at tt. Range A's bend is 16 times smaller and is left alone.
XCK LSEN YK sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72  $ 7.0 fF, k = 0.07: between the bends at ss_cold and ff_hot

* RANGE SWITCHES
XSWK YK RANGE XK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ ~3 kohm against 190 kohm of XCK: 1 deg
XSHK YK RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ range A: plate to VSS, LSEN load unchanged
XINP RB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN RB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* MIXER
* LO high connects XK to ROP, the sensor mixer's polarity (the reference mixer has LOB there).
* The current is ~5 uA, so W = 2 um (~0.8 kohm) is plenty and adds ~6 fF to each clock line.
XMP XK LO ROP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN XK LOB RON VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP ROP LOB ROP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummies, as in mixsw
XDN RON LO RON VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATES
CWK XK VSS 3f  $ wire estimate
CWY YK VSS 2f  $ wire estimate
.ends lincomp
