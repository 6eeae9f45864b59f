* stab: TIA loop gains, differential and common mode, Tian/Middlebrook double injection
* Sensor channel: X node 1 pF (Cin, Csoc and wiring), R_sc = 8 kohm.
.param cx=1p rsc=8k
.include stab_net.spice
