lin_a: ratio at five inductance steps, range A, code 8 (rows linearity_a, function_typ, function_corners)
* Whole circuit, every block transistors. The sensor coil steps from +FS to -FS in FS/2 steps
* within one run (design review R13); FS = 0.05 x 100 nH = 5 nH. The post script
* (python3 -m meas.post lin) reads lin.dat and prints the ratio D at each step, the INL, the ratio
* at +FS/2, and the guards of design review R14.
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
.param fs=5n rng=0 kickscale=1
.include lin.spice
.end
