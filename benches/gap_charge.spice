gap_charge: clock-gap and duty terms of both mixers as DC current in % of full scale (rows gap_*)
* caps, comp and both mixsw as drawn, lincomp on the clock lines. The mixer outputs reach the TIAs'
* virtual grounds through 0 V probes, and the post (meas/gap.py) reads each channel's DC
* differential current over whole LO cycles. Four states in one transient: code 0 at +FS/2,
* code 5 at +FS/2, code 5 with equal coils, code 0 with equal coils. An AC run first reads
* Csoc/Cin of this sample, and a short transient last holds EN low.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/caps.spice
.include ../cells/comp.spice
.include ../cells/mixsw.spice
.include ../cells/lincomp.spice
.include sensorhead.spice
.param vdd=1.8

* TANK LEVELS
* Mean node amplitude at codes 0 and 5 (architecture levels) and f_exc of the whole circuit at tt in
* range A (117.3 MHz, the ratiometric bench).
.param amp0=0.33 amp5=0.68 fexc=117.3meg
.param tstate=120n tramp=1n tmax=5p
* State boundaries fall on node peaks, where the coils' current crosses zero: a step there leaves
* no DC current in the coils, which would take ~5 L/R (0.12 us) to decay.
.param t1={floor(tstate*2*fexc+0.5)/(2*fexc)-tramp/2} t2={floor(2*tstate*2*fexc+0.5)/(2*fexc)-tramp/2} t3={floor(3*tstate*2*fexc+0.5)/(2*fexc)-tramp/2}
.csparam tstate={tstate}
.csparam tmax={tmax}
.csparam fexc={fexc}

* SUPPLY, ENABLE, RANGE A
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VEN ensrc 0 {vdd}
REN ensrc en 1k
RRG 0 rng 1k

* TANK STAND-IN
* The oscillator's tank capacitors and the sensor head's coils, driven by a floating differential
* source through 10 ohm in place of the pair. The tank's common mode then has the chip's coils and
* node capacitance (its resonance near 4 f_exc), which carries the charge that the mixers dump in
* each gap back into the sensor node X. With 0.5 pF a node and 1 kohm to ground in its place, the
* sensitivity to the gap difference read 0.5% of full scale per degree against the whole circuit's
* 5.0 (tt, code 0, 0.44 V); with the coils it reads 3.8.
VENV env 0 PWL(0 {amp0} {t1} {amp0} {t1+tramp} {amp5} {t3} {amp5} {t3+tramp} {amp0})
BLS ls m V = v(env)*cos(2*pi*{fexc}*time)
BLR lr m V = -v(env)*cos(2*pi*{fexc}*time)
VACS ls lsx dc 0 ac 0
IACM 0 m dc 0 ac 0
RLS lsx lsen 10
RLR lr lref 10
* The sensor coil is 102.5 nH (+FS/2 of range A) until a bench switch shorts 2.5 nH of it, as in
* the ratiometric bench. The split of the node amplitudes then comes from the coils and the node
* capacitance as in the chip: 1.0269 here at tt, 1.0270 in the whole circuit (ratiometric bench).
XLS lsen vdd 0 ctl coilsw la=100n lb=2.5n
VCTL ctl 0 PWL(0 0 {t2} 0 {t2+tramp} 1)
XLR lref vdd 0 coil lc=100n
XCT1 tail lsen sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT2 tail lsen sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT3 tail lsen sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT4 tail lsen sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT5 tail lref sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT6 tail lref sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT7 tail lref sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCT8 tail lref sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
CWB1 lsen vdd 112f  $ plate and routing estimates of the oscillator
CWB2 lref vdd 112f
CWR1 lsen vdd 15f
CWR2 lref vdd 15f
CWT tail 0 300f  $ pair well and DAC output
RTL tail 0 100k
VST state 0 PWL(0 0 {t1} 0 {t1+tramp} 1 {t2} 1 {t2+tramp} 2 {t3} 2 {t3+tramp} 3)

* BLOCKS
XCAPS lsen lref xs xr cp cn rng vdd 0 caps
XCOMP vdd 0 en cp cn lo lob comp
XMIXS xs lo lob sop son vdd 0 mixsw
XMIXR xr lob lo rop ron vdd 0 mixsw
XLIN lsen lref lo lob rop ron rng vdd 0 lincomp

* AC GROUNDS FOR THE CSOC/CIN RUN
* In operation the reference mixer holds XR, and the comparator's inputs hold CP and CN. With EN
* low they float and carry Cref's, and Ccomp's signal onto XS through the array's couplings (1.2 fF
* from XR to XS read 0.031% on Csoc/Cin), so they are held for the AC run and released after it.
CHR xr 0 1u
CHP cp 0 1u
CHN cn 0 1u

* TIA INPUTS
* The TIA's op-amp holds its inputs together. The commutated capacitors form R_sc between them
* (~4 kohm for the sensor mixer), so a virtual ground built of Rf to a held output shunts the
* channel current: it lost a third of the reference current. The TIAs themselves agreed with these
* sources within 0.02% of full scale but take ~0.4 us to settle.
VPS sop tsp 0
VPN son tsn 0
VPRS rop trp 0
VPRN ron trn 0
VTSP tsp 0 0.6
VTSN tsn 0 0.6
VTRP trp 0 0.6
VTRN trn 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let vsupv = @vsup[dc]

* CSOC/CIN OF THIS SAMPLE
* With EN low both switches are off and X floats, so V(X) = (Yin V(LSEN) + Ysoc V(LREF))/Ytot.
* One run drives the tank differentially, one in common mode, and the two give Ysoc/Yin.
alter ven dc = 0
alter @vacs[acmag] = 1
ac lin 1 $&fexc $&fexc
alter @vacs[acmag] = 0
alter @iacm[acmag] = 1m
ac lin 1 $&fexc $&fexc
alter @iacm[acmag] = 0
alter ven dc = $&vsupv
alter @chr[capacitance] = 1e-21
alter @chp[capacitance] = 1e-21
alter @chn[capacitance] = 1e-21
let det = ac1.v(lsen)*ac2.v(lref) - ac2.v(lsen)*ac1.v(lref)
let yin = (ac1.v(xs)*ac2.v(lref) - ac2.v(xs)*ac1.v(lref))/det
let ysoc = (ac1.v(lsen)*ac2.v(xs) - ac2.v(lsen)*ac1.v(xs))/det
let csoc_cin = real(mag(ysoc)/mag(yin))
let csoc_cin_err_pct = 100*(csoc_cin - 1)
echo "csoc_cin_err_pct = $&csoc_cin_err_pct"
set csoc_cin_v = "$&csoc_cin"
destroy all

* FOUR STATES
save v(vdd) v(lo) v(lob) v(lsen) v(lref) v(state) i(vps) i(vpn) i(vprs) i(vprn)
let tstop = 4*tstate
tran 5p $&tstop 0 $&tmax
let is = i(vps) - i(vpn)
let ir = i(vprs) - i(vprn)
let lo_v = v(lo)
let lob_v = v(lob)
let vdd_v = v(vdd)
let capratio = 0*time + $csoc_cin_v
wrdata gap_charge.dat is ir lo_v lob_v vdd_v v(lsen) v(lref) v(state) capratio
destroy all

* EN LOW
* The tank runs at the code-0 amplitude, and the mixer gates are read once the comparator has
* settled off.
alter ven dc = 0
tran 5p 40n 0 20p
meas tran lomax max v(lo) from=20n to=40n
meas tran lobmax max v(lob) from=20n to=40n
let lo_off_max_v = max(lomax, lobmax)
echo "lo_off_max_v = $&lo_off_max_v"
alter ven dc = $&vsupv
.endc
.end
