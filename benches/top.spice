* Common stimulus of the top-level benches (bench-only): supply, bias current, the device, the
* reference coil, the output loads and the start-up kick. Each bench adds its MCU pins (EN, RANGE,
* B3..B0 through benches/pins.spice) and its sensor coil on LSEN.
* Definitions (architecture): supply {vdd} through 1 ohm; IBIAS 10 uA with 10 Mohm || 1 pF; each
* output loaded by 4 pF to VSS (the SoC ADC's sampling capacitor).
VSUP VS 0 {vdd}
RSUP VS VDD 1
XIB IBIAS ibias
XDUT VDD 0 IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP VORN deveddy
XLR LREF VDD 0 coil lc=100n
CL1 VOSP 0 4p
CL2 VOSN 0 4p
CL3 VORP 0 4p
CL4 VORN 0 4p
* Start-up kick: a seeded 1 ns current pulse across the tank at 2 ns (benches that start with EN
* high). A balanced tank at its operating point would otherwise wait for numerical noise. Its
* size: the charge that puts the tank's thermal noise voltage, sqrt(kT/C_diff) ~ 30 uV on ~4.5 pF,
* across it takes 135 nA for 1 ns; the pulse is 0.5 to ~3 times that, drawn from the run's seed.
* Each bench sets kickscale: 1, or 0 in the start-up bench, which uses continuous noise instead.
.param kick = {kickscale*135n*(0.5+abs(agauss(0, 1, 1)))}
IKICK LSEN LREF PULSE(0 {kick} 2n 0.1n 0.1n 1n 1)
