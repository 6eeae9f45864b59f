* tia: RC-feedback transimpedance amplifier on the fully differential op-amp (cells/opamp.spice).
* A DC current into INP (out of INN) gives V(OUTP,OUTN) = +2 Rf I (Rf 10 k: 20 k differential).
* Input CM = output CM = 0.6 V (set by the op-amp's CMFB; no DC through Rf).
* Figures from benches/stab.spice (tt / ss 1.7 V -40 C / ff 1.9 V 85 C): closed-loop pole
* 2.99 / 2.26 / 4.25 MHz (the poly and MIM corners alone move 1/(2 pi Rf Cf) by -18% / +29%).

* feedback and input network: its own subcircuit, so the stability bench can break the loops at the
* op-amp core outputs and keep this very network
.subckt tia_fb VSS INP INN OUTP OUTN
* Rf 10.0 k: res_high_po w=1.41 (230 ohm/um + 221 ohm head); wide for matching (2.1%/sqrt(um2):
* 0.26% a resistor) and low 1/f; +-0.28 V a side at full scale
XRFP OUTP INN VSS sky130_fd_pr__res_high_po w=1.41 l=42.15
XRFN OUTN INP VSS sky130_fd_pr__res_high_po w=1.41 l=42.15
* Cf 6.3 pF: four 27.9 um MIM squares (1.57 pF each) a side; 1/(2 pi Rf Cf) = 2.53 MHz. The loop
* (|T(3 MHz)| ~2.8 at ~-114 deg, set by the large input capacitance) lifts the closed-loop pole by
* ~18%: the TIA's measured pole is 2.99 MHz at tt
XCFP OUTP INN sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9 m=4
XCFN OUTN INP sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9 m=4
* input capacitors, MIM (bias-independent, no supply coupling): 11.9 pF to VSS on each input (the
* mixers' 126 MHz CM current, up to 100 uA peak). The pair's gate (~42 pF a side) carries the DM at
* 252 MHz and up, so no capacitor across the inputs. The mixer sees ~22 ohm at 126 MHz at one
* input, ~23 ohm CM, and ~10 ohm DM a side at 252 MHz: a few mV of ripple, far from slewing the
* op-amp. Every pF at the inputs lowers the loop gain at the 3 MHz pole, but removing the 11.9 pF
* too moves the DM crossing up into the op-amp's phase lag (gain margin under 7 dB).
XCGP INP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=7
XCGN INN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=7
.ends tia_fb

.subckt tia VDD VSS IREF INP INN OUTP OUTN
XOA VDD VSS IREF INP INN OUTP OUTN opamp
XFB VSS INP INN OUTP OUTN tia_fb
.ends tia
