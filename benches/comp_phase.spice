* comp_phase: quadrature-clock phase, duty, CP/CN range and supply current of comp
* LSEN/LREF: anti-phase sines, DC 0, through 10 ohm with the tank node's 0.9 pF; 8+8 MIM units
* of 25 fF into CP/CN; 250 fF on LO and LOB. Cases: amplitude 0.33 and 1.3 V per node at 115 and
* 130 MHz, one transient each (alter), plus EN=0 (off current, LO/LOB held low).
* Phase: LO rise after the trough of V(LSEN,LREF) and LO fall after its peak (50% of supply),
* worst edge of 12 cycles after 24 settling cycles; trough = falling zero crossing + T/4.
* phase_deg is the largest |error| of any edge and case; phase_early_deg and phase_late_deg give the
* signed extremes (negative: LO edge before the trough or peak).
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comp.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Ven ensrc 0 {vdd}
Ren ensrc en 1k

VLS lss 0 sin(0 0.33 115e6 0 0 0)
VLR lrs 0 sin(0 -0.33 115e6 0 0 0)
RLS lss lsen 10
RLR lrs lref 10
CLS lsen 0 0.9p
CLR lref 0 0.9p

XCP1 lsen cp sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCP2 lsen cp sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCP3 lsen cp sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCP4 lsen cp sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCP5 lsen cp sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCP6 lsen cp sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCP7 lsen cp sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCP8 lsen cp sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCN1 lref cn sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCN2 lref cn sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCN3 lref cn sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCN4 lref cn sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCN5 lref cn sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCN6 lref cn sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCN7 lref cn sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386
XCN8 lref cn sky130_fd_pr__cap_mim_m3_1 w=3.386 l=3.386

XDUT vdd 0 en cp cn lo lob comp
CLO lo 0 250f
CLOB lob 0 250f

.control
set num_threads=1
option noinit
save v(lsen) v(lref) v(cp) v(cn) v(lo) v(lob) v(vdd) i(Vsup)
let vsupv = @Vsup[dc]
let vdd_v = 0
let worst_ph = -1e9
let ph_lo = 1e9
let ph_hi = -1e9
let worst_dev = 0
let duty_wc = 50
let cpmin = 1e9
let cpmax = -1e9
let cnmin = 1e9
let cnmax = -1e9
let iddmax = 0
let ncase = 0
let amps = vector(2)
let amps[0] = 0.33
let amps[1] = 1.3
let freqs = vector(2)
let freqs[0] = 115e6
let freqs[1] = 130e6

* --- EN = 0: off current and LO/LOB held low (tank running, 1.3 V, 130 MHz)
alter Ven dc = 0
alter @VLS[sin] = [ 0 1.3 130e6 0 0 0 ]
alter @VLR[sin] = [ 0 -1.3 130e6 0 0 0 ]
tran 20p 60n 0 20p
meas tran ioff avg i(Vsup) from=40n to=60n
meas tran lomax max v(lo) from=40n to=60n
meas tran lobmax max v(lob) from=40n to=60n
let idd_off_ua = -ioff*1e6
print idd_off_ua
echo "idd_off_ua = $&idd_off_ua"
let lo_off_max_v = max(lomax, lobmax)
echo "lo_off_max_v = $&lo_off_max_v"
alter Ven dc = $&vsupv
destroy all

let ia = 0
while ia < 2
  let jf = 0
  while jf < 2
    let a = amps[ia]
    let f = freqs[jf]
    let per = 1/f
    let tset = 24*per
    let tstop = 37*per
    let am = -a
    alter @VLS[sin] = [ 0 $&a $&f 0 0 0 ]
    alter @VLR[sin] = [ 0 $&am $&f 0 0 0 ]
* 20 ps steps read the phase within 0.06 deg and the duty within 0.01% of 5 ps steps at
* every corner, in a quarter of the time (circuit of e185c0e).
    tran 20p $&tstop 0 20p
    let vdd_v = vsupv
    let vh = vdd_v/2
    let vd = v(lsen) - v(lref)
    let ph_case = -1e9
    let phmin_case = 1e9
    let phmax_case = -1e9
    let dsum = 0
    let k = 1
    while k <= 12
      meas tran tfz when vd=0 fall=$&k td=$&tset
      meas tran trz when vd=0 rise=1 td=$&tfz
      let ttr = tfz + per/4
      let tpk = trz + per/4
      meas tran tlr when v(lo)=$&vh rise=1 td=$&tfz
      meas tran tlf when v(lo)=$&vh fall=1 td=$&trz
      let phr = (tlr - ttr)/per*360
      let phf = (tlf - tpk)/per*360
      if abs(phr) > ph_case
        let ph_case = abs(phr)
      end
      if abs(phf) > ph_case
        let ph_case = abs(phf)
      end
      if min(phr, phf) < phmin_case
        let phmin_case = min(phr, phf)
      end
      if max(phr, phf) > phmax_case
        let phmax_case = max(phr, phf)
      end
      let dsum = dsum + (tlf - tlr)/per
      let k = k + 1
    end
    let duty = dsum/12*100
    meas tran cpmn min v(cp) from=$&tset to=$&tstop
    meas tran cpmx max v(cp) from=$&tset to=$&tstop
    meas tran cnmn min v(cn) from=$&tset to=$&tstop
    meas tran cnmx max v(cn) from=$&tset to=$&tstop
    let t2 = tset + 12*per
    meas tran iavg avg i(Vsup) from=$&tset to=$&t2
    let idd = -iavg*1000
    let am_mv = a*1000
    let fm = f/1e6
    echo "case A=$&am_mv mV f=$&fm MHz: |phase| max $&ph_case deg (edges $&phmin_case to $&phmax_case), duty $&duty %, idd $&idd mA"
    let tag = 0
    if ph_case > worst_ph
      let worst_ph = ph_case
    end
    if phmin_case < ph_lo
      let ph_lo = phmin_case
    end
    if phmax_case > ph_hi
      let ph_hi = phmax_case
    end
    if abs(duty - 50) > abs(duty_wc - 50)
      let duty_wc = duty
    end
    if cpmn < cpmin
      let cpmin = cpmn
    end
    if cpmx > cpmax
      let cpmax = cpmx
    end
    if cnmn < cnmin
      let cnmin = cnmn
    end
    if cnmx > cnmax
      let cnmax = cnmx
    end
    if idd > iddmax
      let iddmax = idd
    end
    let ncase = ncase + 1
    destroy all
    let jf = jf + 1
  end
  let ia = ia + 1
end
if ncase = 4
  echo "phase_deg = $&worst_ph"
  echo "phase_early_deg = $&ph_lo"
  echo "phase_late_deg = $&ph_hi"
  echo "duty_pct = $&duty_wc"
  echo "cp_min_v = $&cpmin"
  echo "cp_max_v = $&cpmax"
  echo "cn_min_v = $&cnmin"
  echo "cn_max_v = $&cnmax"
  echo "idd_ma = $&iddmax"
end
.endc
.end
