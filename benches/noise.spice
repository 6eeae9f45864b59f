noise: sensor-channel input current noise at 1 kHz, an estimate from .noise (row noise)
* Bias + caps + sensor mixsw + sensor tia, every block transistors. ngspice has no periodic noise
* analysis and its devices are silent in transient, so this is an ESTIMATE (architecture,
* Definitions: Noise estimate): .noise with the mixer frozen in one phase (LO high), the tank
* nodes at AC ground through the coils, and the commutated capacitors at baseband as a noiseless
* resistor R_sc between the TIA's inputs (a bench VCCS). i_n = output noise at 1 kHz over the
* transimpedance |Z_T(1 kHz)| from a differential current into the TIA inputs.
* R_sc comes from a transient first, with the mixer switching at f_exc from a bench clock (50 ps
* edges through 50 ohm): a known offset between the mixer's two outputs (+-2 mV, a bench source in
* series with OP) moves the output by dV; R_sc = Z_T(1 kHz) x 4 mV / dV.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/caps.spice
.include ../cells/mixsw.spice
.include ../cells/opamp.spice
.include ../cells/tia.spice
.include pins.spice
.param fexc=118meg
* supply, bias current, enable
VSUP VS 0 {vdd}
RSUP VS VDD 1
XIB IBIAS ibias
XEN EN pin s0=1 s1=1 s2=1 s3=1
XRG RANGE pin
XBIAS VDD 0 EN IBIAS IDAC IOTS IOTR bias
* the DAC's and the reference op-amp's bias outputs are loaded as in the chip: a pMOS diode each
XLD1 IDAC IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XLD2 IOTR IOTR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=8 ad=2.32 as=2.9 pd=10.32 ps=12.9
* tank nodes: the coils hold them at 0 V (AC ground at baseband)
LS LSEN 0 100n
LR LREF 0 100n
XCAPS LSEN LREF XS XR CP CN RANGE VDD 0 caps
* the comparator's inputs sit near mid-supply on its low-impedance stage; a bench 1 kohm there
RCP CP 0 1k
RCN CN 0 1k
* sensor mixer; OP reaches the TIA through the offset source VOFS (0 in .noise)
VCLK CK 0 PULSE({vdd} 0 0.5n 50p 50p {0.5/fexc-50p} {1/fexc})
VCLKB CKB 0 PULSE(0 {vdd} 0.5n 50p 50p {0.5/fexc-50p} {1/fexc})
RCK CK LO 50
RCKB CKB LOB 50
XMIX XS LO LOB MOP SON VDD 0 mixsw
VOFS MOP SOP PWL(0 0 0.6u 0 0.601u 2m 1.2u 2m 1.201u -2m)
XTIA VDD 0 IOTS SOP SON VOSP VOSN tia
CL1 VOSP 0 4p
CL2 VOSN 0 4p
* R_sc as a noiseless resistor (VCCS), value set from the transient below
GRSC SOP SON SOP SON 1.2e-4
* differential test current for Z_T and the input-referred noise
IIN SON SOP dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* 1. transimpedance at 1 kHz (mixer frozen: LO high at the operating point)
ac lin 1 1k 1k
let zt = abs(v(vosp)-v(vosn))
let zt0 = mean(zt)
set ztv = "$&zt0"
* 2. transient: R_sc from the offset step
save v(vosp) v(vosn)
tran 0.1n 1.8u 0 0.2n
let vd = v(vosp)-v(vosn)
meas tran vp avg vd from=1.0u to=1.2u
meas tran vm avg vd from=1.6u to=1.8u
let dv = abs(vp - vm)
let rsc = $ztv*4e-3/dv
let rsc_kohm = rsc/1e3
echo "rsc_kohm = $&rsc_kohm"
let g = 1/rsc
alter @grsc[gain] = g
save all
* 3. noise at 1 kHz: input-referred to the differential test current
noise v(vosp,vosn) iin dec 10 100 10k
setplot noise1
let in1k = inoise_spectrum[10]
let f1k = frequency[10]
let in_pa = in1k*1e12
let zt_kohm = $ztv/1e3
echo "zt_kohm = $&zt_kohm"
echo "noise_freq_hz = $&f1k"
echo "in_pa = $&in_pa"
.endc
.end
