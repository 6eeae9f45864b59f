comp_gap: the clock's two break-before-make gaps and the LO and LOB duties on the real loads
* caps + comp + both mixsw (the reference one swapped) + lincomp, as in the top cell. Tank
* stand-in: anti-phase 126 MHz sines through 10 ohm at 0.33 and 0.68 V a node (codes 0 and 5).
* Mixer and lincomp outputs held at the TIAs' 0.6 V. One transient per amplitude, 5 ps steps,
* 300 ns to settle and 16 cycles written for meas.comp_gap.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/caps.spice
.include ../cells/comp.spice
.include ../cells/mixsw.spice
.include ../cells/lincomp.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k
RRG 0 RANGE 1k

VLS lss 0 sin(0 0.33 126e6 0 0 0)
VLR lrs 0 sin(0 -0.33 126e6 0 0 0)
RLS lss LSEN 10
RLR lrs LREF 10

XCAPS LSEN LREF XS XR CP CN RANGE vdd 0 caps
XDUT vdd 0 en CP CN lo lob comp
XMIXS XS lo lob SOP SON vdd 0 mixsw
XMIXR XR lob lo ROP RON vdd 0 mixsw
XLIN LSEN LREF lo lob ROP RON RANGE vdd 0 lincomp
VTS SOP 0 0.6
VTN SON 0 0.6
VRS ROP 0 0.6
VRN RON 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(lo) v(lob) v(vdd) v(lsen) v(lref)

* CODE 0
tran 5p 427n 300n 5p
wrdata gap_033.dat v(lo) v(lob) v(vdd) v(lsen) v(lref)
destroy all

* CODE 5
alter @VLS[sin] = [ 0 0.68 126e6 0 0 0 ]
alter @VLR[sin] = [ 0 -0.68 126e6 0 0 0 ]
tran 5p 427n 300n 5p
wrdata gap_068.dat v(lo) v(lob) v(vdd) v(lsen) v(lref)
.endc
.end
