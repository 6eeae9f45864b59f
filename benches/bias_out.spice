* bias_out: the bias block's three sinks against their pin voltage
* IBIAS = 10 uA || 10 Mohm || 1 pF; EN through 1 kohm. All three outputs are held at one swept voltage
* (each through its own ammeter). DC sweep 0.2 V .. VDD-0.2 V with EN=1: prints each output's current
* at 0.3 V, 0.8 V and VDD-0.3 V and its worst error over 0.3 V .. VDD-0.3 V against its nominal value
* (IDAC 20 uA, IOTS and IOTR 10 uA). Then a transient: EN=0 for 2 us (pins at 0.8 V) then EN=1:
* IBIAS pin voltage and output currents with EN=0, and the outputs' turn-on time (to 99 %).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice

.param vdd=1.8
.csparam vddc={vdd}

VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VIB vdd vdd_b 0

IIB 0 ibias 10u
RIB ibias 0 10meg
CIB ibias 0 1p

VEN en_s 0 PWL(0 0 2u 0 2.001u 1.8)
REN en_s en 1k

VP p 0 0.8
VMD p idac 0
VMS p iots 0
VMR p iotr 0

XB vdd_b 0 en ibias idac iots iotr bias

.control
set num_threads=1
echo "vdd_v = $&vddc"
save i(vmd) i(vms) i(vmr) i(vib) v(ibias)
* --- transient first: EN=0 then EN=1, pins at 0.8 V ---
tran 2n 4u
meas tran vib_off avg v(ibias) from=1.5u to=2u
meas tran idac_off avg i(vmd) from=1.5u to=2u
meas tran iots_off avg i(vms) from=1.5u to=2u
meas tran iotr_off avg i(vmr) from=1.5u to=2u
meas tran idd_off avg i(vib) from=1.5u to=2u
meas tran idac_fin avg i(vmd) from=3.8u to=4u
let lvl = 0.99*idac_fin
meas tran t99 when i(vmd)=lvl rise=1 from=2u to=4u
let ibias_off_mv = vib_off*1e3
let off_out_na = (idac_off + iots_off + iotr_off)*1e9
let off_vdd_na = idd_off*1e9
let t_on_ns = (t99 - 2u)*1e9
echo "ibias_off_mv = $&ibias_off_mv"
echo "off_out_na = $&off_out_na"
echo "off_vdd_na = $&off_vdd_na"
echo "t_on_ns = $&t_on_ns"
* --- DC sweep of the pin voltage, EN=1 ---
alter ven dc=1.8
let vstop = vddc - 0.2
dc vp 0.2 $&vstop 0.005
let vhi = vddc - 0.3
meas dc vibias find v(ibias) at=0.8
meas dc idd find i(vib) at=0.8
let vibias_v = vibias
let bias_supply_ua = idd*1e6
echo "vibias_v = $&vibias_v"
meas dc d08 find i(vmd) at=0.8
meas dc d03 find i(vmd) at=0.3
meas dc dhi find i(vmd) at=$&vhi
meas dc dmax max i(vmd) from=0.3 to=$&vhi
meas dc dmin min i(vmd) from=0.3 to=$&vhi
meas dc s08 find i(vms) at=0.8
meas dc s03 find i(vms) at=0.3
meas dc shi find i(vms) at=$&vhi
meas dc smax max i(vms) from=0.3 to=$&vhi
meas dc smin min i(vms) from=0.3 to=$&vhi
meas dc r08 find i(vmr) at=0.8
meas dc r03 find i(vmr) at=0.3
meas dc rhi find i(vmr) at=$&vhi
meas dc rmax max i(vmr) from=0.3 to=$&vhi
meas dc rmin min i(vmr) from=0.3 to=$&vhi
let bias_supply_ua = (idd + d08 + s08 + r08)*1e6
echo "bias_supply_ua = $&bias_supply_ua"
let idac_ua = d08*1e6
let idac_lo_ua = d03*1e6
let idac_hi_ua = dhi*1e6
let e1 = (dmax/20u - 1)*100
let e2 = (dmin/20u - 1)*100
let idac_err_pct = e1
if abs(e2) > abs(e1)
  let idac_err_pct = e2
end
echo "idac_ua = $&idac_ua"
echo "idac_lo_ua = $&idac_lo_ua"
echo "idac_hi_ua = $&idac_hi_ua"
echo "idac_err_pct = $&idac_err_pct"
let iots_ua = s08*1e6
let iots_lo_ua = s03*1e6
let iots_hi_ua = shi*1e6
let e1 = (smax/10u - 1)*100
let e2 = (smin/10u - 1)*100
let iots_err_pct = e1
if abs(e2) > abs(e1)
  let iots_err_pct = e2
end
echo "iots_ua = $&iots_ua"
echo "iots_lo_ua = $&iots_lo_ua"
echo "iots_hi_ua = $&iots_hi_ua"
echo "iots_err_pct = $&iots_err_pct"
let iotr_ua = r08*1e6
let iotr_lo_ua = r03*1e6
let iotr_hi_ua = rhi*1e6
let e1 = (rmax/10u - 1)*100
let e2 = (rmin/10u - 1)*100
let iotr_err_pct = e1
if abs(e2) > abs(e1)
  let iotr_err_pct = e2
end
echo "iotr_ua = $&iotr_ua"
echo "iotr_lo_ua = $&iotr_lo_ua"
echo "iotr_hi_ua = $&iotr_hi_ua"
echo "iotr_err_pct = $&iotr_err_pct"
.endc
.end
