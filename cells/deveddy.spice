* deveddy: the top level of the eddy-current displacement front end.
* Ports: VDD VSS IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP VORN.
* The MCU reads D = V(VOSP,VOSN)/V(VORP,VORN) = dL/(beta L0); beta = 0.05 (RANGE=0, range A) or
* 0.2 (RANGE=1, range B). Leaf cells: bias, taildac, osc, caps, mixsw, comp; tia holds opamp.
.subckt deveddy VDD VSS IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP VORN
* Bias: 10 uA from IBIAS mirrored to the DAC reference and to each op-amp.
XBIAS VDD VSS EN IBIAS IDAC IOTS IOTR bias
* Tail DAC: 520 uA + code x 109.3 uA into the oscillator's common source.
XDAC VDD VSS EN B0 B1 B2 B3 IDAC TAIL taildac
* Oscillator core and tank; the coils hang on LSEN and LREF (off chip).
XOSC VDD TAIL LSEN LREF osc
* Capacitors: Cin and Csoc into XS (offset compensation), Cref into XR, Ccomp into CP/CN.
XCAPS LSEN LREF XS XR CP CN RANGE VDD VSS caps
* Quadrature clock: LO high while the Ccomp current i(CP) - i(CN) > 0.
XCOMP VDD VSS EN CP CN LO LOB comp
* Sensor mixer: LO high connects XS to SOP.
XMIXS XS LO LOB SOP SON VSS mixsw
* Reference mixer with LO and LOB swapped (design review R1): the reference current is
* anti-phase to the compensated sensor current for dL > 0, so D > 0 for dL > 0.
XMIXR XR LOB LO ROP RON VSS mixsw
* TIAs: a current into INP raises V(OUTP,OUTN).
XTIAS VDD VSS IOTS SOP SON VOSP VOSN tia
XTIAR VDD VSS IOTR ROP RON VORP VORN tia
.ends deveddy
