* The loops are broken at the op-amp core outputs (before the CM sense, the feedback network and
* the loads), so one probe breaks the DM loop (through Rf||Cf) and the CM loop (through the CMFB).
* T = (Tv Ti - 1)/(Tv + Ti + 2); Tv = -v(return)/v(forward) under voltage injection,
* Ti = -i(return)/i(forward) under current injection; DM and CM by the sign of the N-side source.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/opamp.spice
.include ../cells/tia.spice
.param vdd=1.8
VDD vdd 0 {vdd}
* bias: 10 uA drawn out of IREF (the bias block's nMOS mirror), bench source with 10 Mohm || 1 pF
IIREF iref 0 10u
RIREF iref 0 10meg
CIREF iref 0 1p
* op-amp core and its CM sense, the TIA feedback/input network (the cells' own subcircuits)
XC vdd 0 iref inp inn rp rn cms opamp_core
XS 0 outp outn cms opamp_cms
XF 0 inp inn outp outn tia_fb
* probe, P and N: VY (voltage injection, return side rp/rn), VX (ammeter into the forward side),
* II (current injection into the junction)
VYP jp rp dc 0 ac 0
VXP jp outp dc 0
IIP 0 jp dc 0 ac 0
VYN jn rn dc 0 ac 0
VXN jn outn dc 0
IIN 0 jn dc 0 ac 0
* loads: the SoC ADC's sampling capacitor
CLP outp 0 4p
CLN outn 0 4p
* input network: mixer switch 30 ohm to node X ({cx}, tank side is AC ground) on each input,
* and the commutated capacitors as R_sc across the inputs (bench elements); the deck that
* includes this sets cx and rsc for its channel
RSWP inp xp 30
CXP xp 0 {cx}
RSWN inn xn 30
CXN xn 0 {cx}
RSC inp inn {rsc}
* signal current for the closed-loop transimpedance (into INP, out of INN)
ISIG inn inp dc 0 ac 0
* test currents for the impedance the mixers see at the TIA inputs (loop closed)
IZP 0 inp dc 0 ac 0
IZN 0 inn dc 0 ac 0
.control
set num_threads=1
op
let vocm = (v(outp)+v(outn))/2
let vicm = (v(inp)+v(inn))/2
echo "vocm_v = $&vocm"
echo "vicm_v = $&vicm"
* 1: DM voltage injection
alter @vyp[acmag] = 0.5
alter @vyn[acmag] = 0.5
alter @vyn[acphase] = 180
ac dec 40 1e3 1e9
let tv_dm = -(v(rp)-v(rn))/(v(outp)-v(outn))
* 2: DM current injection
alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
alter @iin[acphase] = 180
ac dec 40 1e3 1e9
let ti_dm = (i(vyp)-i(vyn))/(i(vxp)-i(vxn))
* 3: CM voltage injection
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vyp[acmag] = 0.5
alter @vyn[acmag] = 0.5
alter @vyn[acphase] = 0
ac dec 40 1e3 1e9
let tv_cm = -(v(rp)+v(rn))/(v(outp)+v(outn))
* 4: CM current injection
alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
alter @iin[acphase] = 0
ac dec 40 1e3 1e9
let ti_cm = (i(vyp)+i(vyn))/(i(vxp)+i(vxn))
* 5: closed-loop transimpedance
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @isig[acmag] = 1
ac dec 40 1e3 1e9
let zt = v(outp)-v(outn)
* loop gains (all vectors share the same frequency grid)
let tdm = (ac1.tv_dm*ac2.ti_dm - 1)/(ac1.tv_dm + ac2.ti_dm + 2)
let tcm = (ac3.tv_cm*ac4.ti_cm - 1)/(ac3.tv_cm + ac4.ti_cm + 2)
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let tdm_ph = 180/pi*cph(tdm)
let tcm_ph = 180/pi*cph(tcm)
let zt_db = db(zt)
* loop gains for the op-amp's datasheet plot (docs/plots.py)
set wr_singlescale
set wr_vecnames
wrdata stab.dat tdm_db tdm_ph tcm_db tcm_ph
let zt0 = zt_db[0]
let zt_3 = zt0 - 3.0103
meas ac tdm_dc find tdm_db at=1e3
meas ac tcm_dc find tcm_db at=1e3
meas ac ugf_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph when tdm_db=0 fall=1
meas ac ugf_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph when tcm_db=0 fall=1
meas ac fp when zt_db=zt_3 fall=1
* loop gain at the closed-loop pole frequency (sets how far the loop moves the pole)
meas ac tdm_3m find tdm_db at=3e6
let zt_kohm = 10^(zt0/20)/1e3
* phase margin: 180 deg plus the loop phase at the crossing, wrapped into (-180, 180] so that a
* loop whose phase has passed -180 reads negative (unstable), never as a large margin
let pm_dm = 180 + ph_dm
let pm_cm = 180 + ph_cm
if pm_dm > 180
  let pm_dm = pm_dm - 360
end
if pm_dm <= -180
  let pm_dm = pm_dm + 360
end
if pm_cm > 180
  let pm_cm = pm_cm - 360
end
if pm_cm <= -180
  let pm_cm = pm_cm + 360
end
let pm = pm_dm
if pm_cm < pm_dm
  let pm = pm_cm
end
let ugf_dm_mhz = ugf_dm/1e6
let ugf_cm_mhz = ugf_cm/1e6
let f_pole_mhz = fp/1e6
echo "t_dm_dc_db = $&tdm_dc"
echo "t_cm_dc_db = $&tcm_dc"
echo "zt_dc_kohm = $&zt_kohm"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "pm_deg = $&pm"
echo "f_pole_mhz = $&f_pole_mhz"
echo "t_dm_3mhz_db = $&tdm_3m"
* 6: impedance seen by the mixer at one input (other input left to its own network), at f_exc
alter @isig[acmag] = 0
alter @izp[acmag] = 1
ac lin 1 126e6 126e6
let zse = abs(v(inp))
echo "zin_se_126mhz_ohm = $&zse"
* 7: CM impedance (both inputs driven alike) at f_exc
alter @izn[acmag] = 1
ac lin 1 126e6 126e6
let zcm = abs(v(inp))
echo "zin_cm_126mhz_ohm = $&zcm"
* 8: DM impedance a side at 2 f_exc
alter @izn[acphase] = 180
ac lin 1 252e6 252e6
let zdm = abs(v(inp))
echo "zin_dm_252mhz_ohm = $&zdm"
.endc
.end
