lin_a: ratio at five inductance steps, range A, code 8 (rows linearity_a, function_typ, function_corners)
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
.include nodeset.spice
.param fs=5n rng=0 kickscale=1
.include lin.spice
.end
