* The six-diode stack to VSS sits in isolated p-wells, off at the most negative node peak
* (-1.6 V at ff, 85 C, code 15).

* ESD at the die pad: the kit's n+/p-well and p+/n-well junction diodes with their series
* resistance set to zero (rs_int=0): the models carry a sub-nano-ohm series resistor whose inner
* node stalls ngspice's time step, and the kit's _esd variants put a 1.1 ohm resistor before a
* ~200 fF junction, a 0.2 ps pole that does the same on a whole-circuit run.
* The sidewall is folded into the area (perim=0): its grading parameter php = 0.2 V puts the
* model's forward-bias capacitance knee (fc x php = 0.1 V a diode) at a node voltage of -0.6 V for
* six stacked diodes, where ngspice's time step collapsed.
* pw2nd_05v5 units of 155 um2: 1.35 fF/um2 -> ~210 fF each, six in series ~35 fF at 0 V;
* pd2nw_05v5 of 82 um2 to VDD: 0.74 fF/um2 -> ~60 fF at 0 V, ~40 fF reverse biased by the supply.
* About 100 fF in all at 0 V.
.subckt padesd PAD VDD VSS
XD1 e1 PAD sky130_fd_pr__diode_pw2nd_05v5 area=155 perim=0 rs_int=0
XD2 e2 e1 sky130_fd_pr__diode_pw2nd_05v5 area=155 perim=0 rs_int=0
XD3 e3 e2 sky130_fd_pr__diode_pw2nd_05v5 area=155 perim=0 rs_int=0
XD4 e4 e3 sky130_fd_pr__diode_pw2nd_05v5 area=155 perim=0 rs_int=0
XD5 e5 e4 sky130_fd_pr__diode_pw2nd_05v5 area=155 perim=0 rs_int=0
XD6 VSS e5 sky130_fd_pr__diode_pw2nd_05v5 area=155 perim=0 rs_int=0
* 1 Gohm across each stacked diode: the stack's inner nodes have no DC path but the junctions'
* femtoamp leakage, which stalls ngspice's time step on a whole-circuit run. 1 nA at 1 V, against
* the 1 uA target for the printed diode current.
RL1 e1 PAD 1g
RL2 e2 e1 1g
RL3 e3 e2 1g
RL4 e4 e3 1g
RL5 e5 e4 1g
RL6 VSS e5 1g
XDP PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=82 perim=0 rs_int=0
.ends padesd

* Bond wire: 1.5 nH with 200 ohm across it. The wire, the 0.3 pF pin and the ~1 pF die node ring
* near 4 GHz; skin effect and radiation damp that ring on the bench, and 200 ohm across the wire
* stands for them (Q ~5 at 4 GHz) while adding under 0.01 ohm of series loss at 126 MHz, where the
* wire is 1.2 ohm of reactance. Undamped, the ring stalls ngspice's time step.

* One coil with its package: PAD is the die pad.
.subckt coil PAD VDD VSS lc=100n
.param rc = {2*3.14159265*126e6*lc/20}
LC c1 VSS {lc}
RC cp c1 {rc}
CPIN cp VSS 0.3p
LB cp PAD 1.5n
RB cp PAD 200
XESD PAD VDD VSS padesd
.ends coil

* The sensor coil with four inserted segments of fs/2 each, shorted one at a time by CTL1..CTL4
* (bench switches standing for the target's movement): with none shorted the coil is l0 + fs, with
* all four shorted l0 - fs. Each segment carries its own share of the Q = 20 series loss.
.subckt coilstep PAD VDD VSS CTL1 CTL2 CTL3 CTL4 l0=100n fs=5n
.param lb = {l0-fs}
.param ls = {fs/2}
.param rb = {2*3.14159265*126e6*lb/20}
.param rs = {2*3.14159265*126e6*ls/20}
LC c1 VSS {lb}
RC s1 c1 {rb}
LS1 s1a s1 {ls}
RS1 s2 s1a {rs}
SS1 s2 s1 CTL1 VSS segsw
LS2 s2a s2 {ls}
RS2 s3 s2a {rs}
SS2 s3 s2 CTL2 VSS segsw
LS3 s3a s3 {ls}
RS3 s4 s3a {rs}
SS3 s4 s3 CTL3 VSS segsw
LS4 s4a s4 {ls}
RS4 cp s4a {rs}
SS4 cp s4 CTL4 VSS segsw
CPIN cp VSS 0.3p
LB cp PAD 1.5n
RB cp PAD 200
XESD PAD VDD VSS padesd
.model segsw sw vt=0.5 vh=0.1 ron=1m roff=1e9
.ends coilstep

* A coil of la + lb whose lb part is shorted by CTL (a bench switch standing for the target's
* movement): la + lb before, la after. Each part carries its own share of the Q = 20 series loss.
.subckt coilsw PAD VDD VSS CTL la=100n lb=10n
.param ra = {2*3.14159265*126e6*la/20}
.param rb = {2*3.14159265*126e6*lb/20}
LC c1 VSS {la}
RC s1 c1 {ra}
LS1 s1a s1 {lb}
RS1 cp s1a {rb}
SS1 cp s1 CTL VSS segsw
CPIN cp VSS 0.3p
LB cp PAD 1.5n
RB cp PAD 200
XESD PAD VDD VSS padesd
.model segsw sw vt=0.5 vh=0.1 ron=1m roff=1e9
.ends coilsw
