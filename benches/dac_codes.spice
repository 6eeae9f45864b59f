* dac_codes: bias + taildac as on the chip; all 16 tail codes in one transient
* IBIAS = 10 uA || 10 Mohm || 1 pF; EN and B3..B0 through 1 kohm with 1 ns edges; supply through 1 ohm.
* Timeline: 0..3 us EN=0 (off currents); EN rises at 3 us (code 0); 7.0 us a 4 ns TAIL ramp 0.8 -> 1.2 V
* (TAIL capacitance, code 0); from 8 us one 2.4 us block a code, code 0..15 counted up by the B pins;
* at 46.4 us code 15 again and at 47.0 us the same TAIL ramp (TAIL capacitance, code 15).
* In a block V(TAIL) = 0.8 V (code settles, read at +1.05..1.15 us), 0.6 V (read +1.48..1.58),
* VDD-0.35 V (read +1.88..1.98), 1.1 V (read +2.28..2.38).
* Prints per code: cNN_ua (current at 0.8 V), cNN_err_pct (worst of the four levels against
* 520 uA + code x 109.3 uA), cNN_sat_pct (I(VDD-0.35)/I(0.8) - 1); then the worst of each, the bias
* supply current (its VDD pin plus the three mirrored outputs), the IDAC pin voltage, the EN=0 supply
* current of both cells, the DAC turn-on time and the TAIL capacitance (codes 0 and 15).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/taildac.spice

.param vdd=1.8
.param T=2.4u
.param t0=8u
.csparam vddc={vdd}

* supply through 1 ohm, one ammeter a cell
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VIB vdd vdd_b 0
VIT vdd vdd_t 0

* MCU reference current into IBIAS
IIB 0 ibias 10u
RIB ibias 0 10meg
CIB ibias 0 1p

* logic pins through 1 kohm, 1 ns edges; code = 8 B3 + 4 B2 + 2 B1 + B0 counts up from t0
VEN en_s 0 PWL(0 0 3u 0 3.001u 1.8)
REN en_s en 1k
VB0 b0_p 0 PULSE(0 1.8 {t0+T} 1n 1n {T-1n} {2*T})
VB1 b1_p 0 PULSE(0 1.8 {t0+2*T} 1n 1n {2*T-1n} {4*T})
VB2 b2_p 0 PULSE(0 1.8 {t0+4*T} 1n 1n {4*T-1n} {8*T})
VB3 b3_p 0 PULSE(0 1.8 {t0+8*T} 1n 1n {8*T-1n} {16*T})
* after the sweep (t0+16T) every pin is lifted to 1.8 V: code 15 again, for its TAIL capacitance
VB0X b0_s b0_p PWL(0 0 {t0+16*T} 0 {t0+16*T+1n} 1.8)
VB1X b1_s b1_p PWL(0 0 {t0+16*T} 0 {t0+16*T+1n} 1.8)
VB2X b2_s b2_p PWL(0 0 {t0+16*T} 0 {t0+16*T+1n} 1.8)
VB3X b3_s b3_p PWL(0 0 {t0+16*T} 0 {t0+16*T+1n} 1.8)
RB0 b0_s b0 1k
RB1 b1_s b1 1k
RB2 b2_s b2 1k
RB3 b3_s b3 1k

* op-amp IREF pins held at 1.0 V (inside their 0.7..1.2 V range)
VOTS iots 0 1.0
VOTR iotr 0 1.0

XB vdd_b 0 en ibias idac_b iots iotr bias
VMD idac_t idac_b 0
XT vdd_t 0 en b0 b1 b2 b3 idac_t tail taildac

* TAIL: 0.8 V base plus stacked steps (series sources, current read in VTA)
VTA tail na PULSE(0 -0.2 {t0+1.2u} 10n 10n 390n {T})
VTB na nb PULSE(0 {vdd-1.15} {t0+1.6u} 10n 10n 390n {T})
VTC nb nc PULSE(0 0.3 {t0+2.0u} 10n 10n 390n {T})
VTD nc nd PWL(0 0 7u 0 7.004u 0.4 7.304u 0.4 7.308u 0 {t0+16*T+0.6u} 0 {t0+16*T+0.604u} 0.4
+ {t0+16*T+0.904u} 0.4 {t0+16*T+0.908u} 0)
VT0 nd 0 0.8

.control
set num_threads=1
echo "vdd_v = $&vddc"
save i(vta) i(vib) i(vit) i(vmd) i(vots) i(votr) v(idac_t)
tran 2n 47.4u
let itail = i(vta)
let ib_tot = i(vib) - i(vots) - i(votr) + i(vmd)
* EN=0: both cells' supply pins, and the bias outputs
meas tran off_b avg i(vib) from=2u to=3u
meas tran off_t avg i(vit) from=2u to=3u
meas tran off_o avg ib_tot from=2u to=3u
let off_ua = (off_t + off_o)*1e6
let off_bias_ua = off_o*1e6
let off_dac_ua = off_t*1e6
echo "off_ua = $&off_ua"
echo "off_bias_ua = $&off_bias_ua"
echo "off_dac_ua = $&off_dac_ua"
* bias supply (its VDD pin + the three mirrored outputs) and the DAC reference
meas tran ib_on avg ib_tot from=7.5u to=7.9u
meas tran idac avg i(vmd) from=7.5u to=7.9u
meas tran iots_on avg i(vots) from=7.5u to=7.9u
let bias_ua = ib_on*1e6
let idac_ua = idac*1e6
let iots_ua = -iots_on*1e6
echo "bias_ua = $&bias_ua"
echo "idac_ua = $&idac_ua"
echo "iots_ua = $&iots_ua"
* IDAC pin voltage (the DAC's cascode-gate node; the bias sink needs >= 0.3 V)
meas tran vidac avg v(idac_t) from=7.5u to=7.9u
let idac_v = vidac
echo "idac_v = $&idac_v"
* DAC turn-on: EN rises at 3 us; first time I(TAIL) enters +-1 % of its settled code-0 value
meas tran i0fin avg itail from=6.8u to=6.95u
let lo99 = 0.99*i0fin
meas tran t99 when itail=lo99 rise=1 from=3u to=6.95u
meas tran i0max max itail from=3u to=6.95u
let t_on_us = (t99 - 3u)*1e6
let over_pct = (i0max/i0fin - 1)*100
echo "t_on_us = $&t_on_us"
echo "on_overshoot_pct = $&over_pct"
* TAIL capacitance at code 0: 0.4 V in 4 ns (1e8 V/s), current above the DC baseline
meas tran ic_pre avg itail from=6.9u to=6.995u
meas tran ic_post avg itail from=7.2u to=7.3u
meas tran ic_ramp avg itail from=7.0005u to=7.0035u
let c_tail_pf = -(ic_ramp - (ic_pre + ic_post)/2)/1e8*1e12
echo "c_tail_pf = $&c_tail_pf"
meas tran ic_pre15 avg itail from=46.9u to=46.995u
meas tran ic_post15 avg itail from=47.2u to=47.3u
meas tran ic_ramp15 avg itail from=47.0005u to=47.0035u
let c_tail15_pf = -(ic_ramp15 - (ic_pre15 + ic_post15)/2)/1e8*1e12
echo "c_tail15_pf = $&c_tail15_pf"
* the 16 codes
let worst_err = 0
let worst_sat = 0
let c = 0
while c < 16
  let ts = 8u + c*2.4u
  let w1 = ts + 1.05u
  let w2 = ts + 1.15u
  meas tran i08 avg itail from=$&w1 to=$&w2
  let w1 = ts + 1.48u
  let w2 = ts + 1.58u
  meas tran i06 avg itail from=$&w1 to=$&w2
  let w1 = ts + 1.88u
  let w2 = ts + 1.98u
  meas tran ihi avg itail from=$&w1 to=$&w2
  let w1 = ts + 2.28u
  let w2 = ts + 2.38u
  meas tran i11 avg itail from=$&w1 to=$&w2
  let ic = 520u + c*109.3u
  let e08 = (i08/ic - 1)*100
  let e06 = (i06/ic - 1)*100
  let ehi = (ihi/ic - 1)*100
  let e11 = (i11/ic - 1)*100
  let err = e08
  if abs(e06) > abs(err)
    let err = e06
  end
  if abs(ehi) > abs(err)
    let err = ehi
  end
  if abs(e11) > abs(err)
    let err = e11
  end
  let sat = (ihi/i08 - 1)*100
  let iua = i08*1e6
  if abs(err) > abs(worst_err)
    let worst_err = err
  end
  if sat < worst_sat
    let worst_sat = sat
  end
  set ci = "$&c"
  if c < 10
    set ci = "0$&c"
  end
  echo "c$ci[0]_ua = $&iua"
  echo "c$ci[0]_err_pct = $&err"
  echo "c$ci[0]_sat_pct = $&sat"
  let c = c + 1
end
echo "err_pct = $&worst_err"
echo "sat_pct = $&worst_sat"
.endc
.end
