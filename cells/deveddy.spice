.subckt deveddy VDD VSS IBIAS EN RANGE B3 B2 B1 B0 LSEN LREF VOSP VOSN VORP VORN

* BIAS AND EXCITATION
XBIAS VDD VSS EN IBIAS IDAC IOTS IOTR bias
XDAC VDD VSS EN B0 B1 B2 B3 IDAC TAIL taildac
XOSC VDD VSS TAIL LSEN LREF osc

* CAPACITORS AND CLOCK
XCAPS LSEN LREF XS XR CP CN RANGE VDD VSS caps
XCOMP VDD VSS EN CP CN LO LOB comp

* MIXERS
* The reference mixer has LO and LOB swapped (design review R1): its current is anti-phase to the
* compensated sensor current for dL > 0, so D > 0 for dL > 0.
XMIXS XS LO LOB SOP SON VDD VSS mixsw
XMIXR XR LOB LO ROP RON VDD VSS mixsw
XLIN LSEN LREF LO LOB ROP RON RANGE VDD VSS lincomp

* TIAS
XTIAS VDD VSS IOTS SOP SON VOSP VOSN tia
XTIAR VDD VSS IOTR ROP RON VORP VORN tia
.ends deveddy
