* s0..s3: the level (0 or 1) before t1, from t1, from t2 and from t3.
.subckt pin OUT s0=0 s1=0 s2=0 s3=0 t1=1 t2=2 t3=3
VP p 0 PWL(0 {s0*vdd} {t1} {s0*vdd} {t1+1n} {s1*vdd} {t2} {s1*vdd} {t2+1n} {s2*vdd} {t3} {s2*vdd} {t3+1n} {s3*vdd})
RP p OUT 1k
.ends pin

* Bias current from the MCU: 10 uA with 10 Mohm || 1 pF.
.subckt ibias OUT
IB 0 OUT 10u
RB OUT 0 10meg
CB OUT 0 1p
.ends ibias
