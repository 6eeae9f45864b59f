caps_match: Csoc/Cin and the tank-node loads of the capacitor array at 126 MHz
* Four copies of the array in one AC run, so that no figure is carried from run to run (ngspice
* keeps only five digits when it does): range A (RANGE low) and range B (RANGE high), each with
* LSEN driven and LREF at AC ground, then the other way round. The tank nodes sit at VDD as in the
* oscillator; XS, XR, CP and CN are held at the mixer's and comparator's 0.6 V through zero-volt
* sources that read their currents.

* SUPPLY AND COMMON MODE
VDD VDD 0 {vdd}
VRA RA 0 0
VRB RB 0 {vdd}
VCM MID 0 0.6

* RANGE A, LSEN DRIVEN
X1 LS1 LR1 XS1 XR1 CP1 CN1 RA VDD 0 caps
VLS1 LS1 0 dc {vdd} ac 1
VLR1 LR1 0 {vdd}
VXS1 MID XS1 0
VXR1 MID XR1 0
VCP1 MID CP1 0
VCN1 MID CN1 0

* RANGE A, LREF DRIVEN
X2 LS2 LR2 XS2 XR2 CP2 CN2 RA VDD 0 caps
VLS2 LS2 0 {vdd}
VLR2 LR2 0 dc {vdd} ac 1
VXS2 MID XS2 0
VXR2 MID XR2 0
VCP2 MID CP2 0
VCN2 MID CN2 0

* RANGE B, LSEN DRIVEN
X3 LS3 LR3 XS3 XR3 CP3 CN3 RB VDD 0 caps
VLS3 LS3 0 dc {vdd} ac 1
VLR3 LR3 0 {vdd}
VXS3 MID XS3 0
VXR3 MID XR3 0
VCP3 MID CP3 0
VCN3 MID CN3 0

* RANGE B, LREF DRIVEN
X4 LS4 LR4 XS4 XR4 CP4 CN4 RB VDD 0 caps
VLS4 LS4 0 {vdd}
VLR4 LR4 0 dc {vdd} ac 1
VXS4 MID XS4 0
VXR4 MID XR4 0
VCP4 MID CP4 0
VCN4 MID CN4 0

.control
ac lin 1 126meg 126meg
let w = 2*pi*126e6

* CAPACITANCES (fF)
let cin_a = 1e15*abs(imag(i(vxs1)))/w
let csoc_a = 1e15*abs(imag(i(vxs2)))/w
let cin_b = 1e15*abs(imag(i(vxs3)))/w
let csoc_b = 1e15*abs(imag(i(vxs4)))/w
let load_lsen_a_ff = 1e15*abs(imag(i(vls1)))/w
let load_lref_a_ff = 1e15*abs(imag(i(vlr2)))/w
let load_lsen_b_ff = 1e15*abs(imag(i(vls3)))/w
let load_lref_b_ff = 1e15*abs(imag(i(vlr4)))/w
let cref_a_ff = 1e15*abs(imag(i(vxr2)))/w
let cref_b_ff = 1e15*abs(imag(i(vxr4)))/w
let ccomp_p_ff = 1e15*abs(imag(i(vcp1)))/w
let ccomp_n_ff = 1e15*abs(imag(i(vcn2)))/w

* FIGURES
let csoc_cin_err_a_pct = 100*(csoc_a/cin_a - 1)
let csoc_cin_err_b_pct = 100*(csoc_b/cin_b - 1)
let csoc_cin_err_pct = csoc_cin_err_a_pct
if abs(csoc_cin_err_b_pct) > abs(csoc_cin_err_a_pct)
  let csoc_cin_err_pct = csoc_cin_err_b_pct
end
let load_diff_a_ff = load_lsen_a_ff - load_lref_a_ff
let load_diff_b_ff = load_lsen_b_ff - load_lref_b_ff
let load_diff_ff = load_diff_a_ff
if abs(load_diff_b_ff) > abs(load_diff_a_ff)
  let load_diff_ff = load_diff_b_ff
end
let cin_ff = cin_a
let csoc_ff = csoc_a
print csoc_cin_err_pct csoc_cin_err_a_pct csoc_cin_err_b_pct
print load_diff_ff load_diff_a_ff load_diff_b_ff
print cin_ff csoc_ff load_lsen_a_ff load_lref_a_ff load_lsen_b_ff load_lref_b_ff
print cref_a_ff cref_b_ff ccomp_p_ff ccomp_n_ff
.endc
.end
