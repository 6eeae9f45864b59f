comp_start: start-up of the self-biased comparator on a slow supply ramp (row comp_startup)
* caps + comp + both mixsw, every block transistors. Supply 0 -> {vdd} in 10 us through 1 ohm, EN
* tied to the supply through 1 kohm. t_us: from the supply reaching 90% of {vdd} to the end of the first run of
* 10 consecutive LO cycles that each go below 10% and above 90% of {vdd}. Nothing is printed if LO
* never makes such a run.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/caps.spice
.include ../cells/comp.spice
.include ../cells/mixsw.spice

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
Ren vdd en 1k

* Tank stand-in: anti-phase 126 MHz sources at the lowest code's 0.33 V a node, through 10 ohm
* (the tank's low impedance at resonance).
VLS lss 0 sin(0 0.33 126e6 0 0 0)
VLR lrs 0 sin(0 -0.33 126e6 0 0 0)
RLS lss LSEN 10
RLR lrs LREF 10
* The capacitor array (Ccomp 8 + 8 units into CP and CN; Cin, Csoc, Cref on XS, XR), RANGE low.
RRG 0 RANGE 1k
XCAPS LSEN LREF XS XR CP CN RANGE vdd 0 caps
XDUT vdd 0 en CP CN lo lob comp
* Both mixers on LO and LOB (the reference one swapped), their outputs held at the TIAs' 0.6 V
* common mode by bench sources.
XMIXS XS lo lob SOP SON vdd 0 mixsw
XMIXR XR lob lo ROP RON vdd 0 mixsw
VTS SOP 0 0.6
VTN SON 0 0.6
VRS ROP 0 0.6
VRN RON 0 0.6

.control
set num_threads=1
save v(vdd) v(lo)
let vfin = @Vsup[pwl][3]
* 200 ps steps read t_us within 3 ps of 100 ps steps at every corner, with 40% fewer time points
* (circuit of e185c0e).
tran 0.2n 11.6u 0 200p uic
let vlo10 = 0.1*vfin
let vhi90 = 0.9*vfin
let vmid = 0.5*vfin
meas tran t90 when v(vdd)=$&vhi90 rise=1
let tend = 11.6u
let good = 0
let tdone = -1
let nit = 0
let tk = -1
meas tran tk when v(lo)=$&vmid rise=1 td=$&t90
let tprev = tk + 10p
while (tk > 0) & (tprev < tend - 20n) & (nit < 400)
  let tn = -1
  meas tran tn when v(lo)=$&vmid rise=1 td=$&tprev
  if tn <= tprev
    break
  end
  meas tran lmin min v(lo) from=$&tprev to=$&tn
  meas tran lmax max v(lo) from=$&tprev to=$&tn
  if (lmin < vlo10) & (lmax > vhi90)
    let good = good + 1
  else
    let good = 0
  end
  if good >= 10
    let tdone = tn
    break
  end
  let tprev = tn + 10p
  let nit = nit + 1
end
if tdone > 0
  let t_us = (tdone - t90)*1e6
  echo "t_us = $&t_us"
end
.endc
.end
