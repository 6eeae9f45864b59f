lin_b: ratio at five inductance steps, range B, code 8 (row linearity_b)
* Whole circuit, every block transistors. The sensor coil steps from +FS to -FS in FS/2 steps
* within one run (design review R13); FS = 0.2 x 100 nH = 20 nH. The post script
* (python3 -m meas.post lin) reads lin.dat and prints the ratio D at each step, the INL, the ratio
* at +FS/2, the guards of design review R14 and the tail headroom of design review R3.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/taildac.spice
.include ../cells/osc.spice
.include ../cells/caps.spice
.include ../cells/mixsw.spice
.include ../cells/lincomp.spice
.include ../cells/comp.spice
.include ../cells/opamp.spice
.include ../cells/tia.spice
.include ../cells/deveddy.spice
.include sensorhead.spice
.include pins.spice
.include top.spice
.param fs=20n rng=1 kickscale=1
.include lin.spice
.end
