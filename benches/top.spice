* SUPPLY, BIAS, REFERENCE COIL, OUTPUT LOADS
VSUP VS 0 {vdd}
RSUP VS VDD 1
XIB IBIAS ibias
XDUT VDD 0 IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP VORN deveddy
XLR LREF VDD 0 coil lc=100n
CL1 VOSP 0 4p
CL2 VOSN 0 4p
CL3 VORP 0 4p
CL4 VORN 0 4p
* Start-up kick: a seeded 1 ns current pulse across the tank at 2 ns, for benches that start with
* EN high. It is ~100 times the tank's thermal noise (sqrt(kT/C) ~30 uV on ~4.5 pF takes 135 nA
* for 1 ns), so the oscillation is up within ~0.1 us and the first state of a run settles sooner;
* the size is drawn from the run's seed. The start-up bench sets kickscale = 0 and uses continuous
* noise, since its figure is the start-up time.
.param kick = {kickscale*13.5u*(0.5+abs(agauss(0, 1, 1)))}
IKICK LSEN LREF PULSE(0 {kick} 2n 0.1n 0.1n 1n 1)
