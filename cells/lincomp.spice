.subckt lincomp LSEN LREF LO LOB ROP RON RANGE VDD VSS

* CURVATURE CAPACITORS
* They add k |V_s| to the reference current, k = 0.09 of Cref in each range, commutated with the
* sensor mixer's polarity. The split of the tank amplitude between the coils bends D upwards with
* dL (node capacitance, R10), and a denominator of |V_r| (1 + k rho) bends it back by the same
* amount (range-B INL at tt 0.67% uncompensated, 0.06% with k = 0.07). It also takes the node
* loading's +7 to +11% out of the gain.
XCKB LSEN YB sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97  $ 9.0 fF for Cref 100 fF: the bend left at tt and at ff_hot equal and opposite
XCKA LSEN YA sky130_fd_pr__cap_mim_m3_1 w=0.91 l=0.91  $ 2.25 fF for Cref 25 fF

* BALANCE
* A copy of both on LREF, plates to VSS: 11 fF more on LSEN alone moved D by ~1.4% of range-A
* full scale at every step.
XBB LREF VSS sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97
XBA LREF VSS sky130_fd_pr__cap_mim_m3_1 w=0.91 l=0.91

* RANGE SWITCHES
* The idle capacitor's plate goes to VSS, so LSEN's load is the same in both ranges.
XSWB YB RANGE XK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ ~3 kohm against 150 kohm of XCKB: 1 deg
XSHB YB RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSWA YA RB XK VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSHA YA RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
CWB YB VSS 2f  $ wire estimate
CWA YA VSS 2f  $ wire estimate
.ends lincomp
