* opamp_dc: op-amp alone. Open-loop DC gain at output CM 0.6 V and with the outputs at 0.9/0.3 V and
* 0.3/0.9 V; systematic input offset; supply current (from a transient); input noise at 1 kHz.
* DC feedback through 1e12 H chokes with offset sources (INN = OUTP + va, INP = OUTN + vb, so the
* differential output is ~vb-va with the input CM at the output CM); AC drive through 1 F.
* vos_mv is the input offset, V(INP,INN) with the outputs balanced: the systematic part in a nominal
* run, with the pair's, loads' and CMFB's mismatch in a seeded one.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/opamp.spice
.param vdd=1.8
VDD vdd 0 {vdd}
* bias block's nMOS mirror, bench source
IIREF iref 0 10u
XDUT vdd 0 iref inp inn outp outn opamp
LP inp fp 1e12
VBP fp outn 0
LN inn fn 1e12
VAN fn outp 0
CP inp acp 1
CN inn acn 1
VACP acp 0 0 ac 0.5
VACN acn 0 0 ac 0.5 180
* the SoC ADC's sampling capacitors
CLP outp 0 4p
CLN outn 0 4p
.control
set num_threads=1
* --- supply current from a transient (operating point held by the chokes)
* The chokes are 1 nH for the transients: at 1e12 H their branch rows stalled the first time step
* in up to 9 of 60 seeded runs.
alter lp 1e-9
alter ln 1e-9
tran 10n 2u
meas tran idd_a avg i(vdd) from=1.5u to=2u
let idd_ua = -idd_a/1e-6
echo "idd_ua = $&idd_ua"
* --- bias disabled (EN=0: no IREF current): the op-amp must draw nothing
alter @iiref[dc] = 0
tran 10n 2u
meas tran idd_off_a avg i(vdd) from=1.5u to=2u
let idd_off_na = -idd_off_a/1e-9
echo "idd_off_na = $&idd_off_na"
alter @iiref[dc] = 10u
* --- output CM 0.6 V, zero differential
alter lp 1e12
alter ln 1e12
op
let vod0 = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
let vos_sys_mv = (v(inp)-v(inn))*1e3
echo "vocm_v = $&vocm"
echo "vos_sys_mv = $&vos_sys_mv"
let vos_mv = vos_sys_mv
echo "vos_mv = $&vos_mv"
ac dec 5 1 10
let adb = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let g0 = adb[0]
echo "gain_db = $&g0"
set g0v = $&g0
* --- e_n at 1 kHz (input-referred to V(INP,INN) through the full differential gain)
alter @vacn[acmag] = 0
alter @vacp[acmag] = 1
noise v(outp,outn) vacp dec 1 1e3 1e3
let en_1k_nv = inoise_spectrum*1e9
echo "en_1k_nv = $&en_1k_nv"
alter @vacn[acmag] = 0.5
alter @vacp[acmag] = 0.5
* --- OUTP 0.9 V, OUTN 0.3 V
alter @vbp[dc] = 0.3
alter @van[dc] = -0.3
op
let vop = v(outp)
let von = v(outn)
echo "outp_hi_v = $&vop"
echo "outn_lo_v = $&von"
ac dec 5 1 10
let adbp = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gp = adbp[0]
echo "gain_p03_db = $&gp"
set gpv = $&gp
* --- OUTP 0.3 V, OUTN 0.9 V
alter @vbp[dc] = -0.3
alter @van[dc] = 0.3
op
ac dec 5 1 10
let adbn = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let gn = adbn[0]
echo "gain_m03_db = $&gn"
let gmin = $g0v
if $gpv < gmin
  let gmin = $gpv
end
if gn < gmin
  let gmin = gn
end
echo "gain_min_db = $&gmin"
.endc
.end
