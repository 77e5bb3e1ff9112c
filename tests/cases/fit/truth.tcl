# Parameters of the synthetic sweep at 27 C
# ispec in A a square, va in V at |VDS| = 0.4 V, st, st_10p and st_100p in A^2/Hz per S, sf in V^2 at 1 Hz,
# js the saturation current of the source-body junction of a DTMOS device,
# avt in V um, and the BSIM4 op parameters cgg to capbs in F as ngspice gives them
nfet_rail_w4_l0p5 {n 1.35 vt0 0.45 ispec 5e-7 floor 2e-15 va_1n 3.0 va_10n 2.5 st_10p 6.3e-21 st_100p 2.3e-20 st 2.2e-20 sf 4e-11 ef 1.2 avt 5.2e-3 cgg 4.8e-15 cgs -2.3e-15 cgd -2.3e-18 cgb -2.4977e-15 cgso 1.03e-15 cgdo 1.01e-15 cgbo 4.8e-21 capbd 1.83e-15 capbs 2.26e-15}
nfet_dtmos_w4_l0p5 {n 1.12 vt0 0.36 ispec 4e-7 floor 2e-15 va_1n 3.1 va_10n 2.6 st_10p 5.1e-21 st_100p 1.8e-20 st 1.7e-20 sf 2.6e-11 ef 1.2 js 7.5e-15 avt 4.1e-3 cgg 5.2e-15 cgs -2.3e-15 cgd -2.3e-18 cgb -2.8977e-15 cgso 1.03e-15 cgdo 1.01e-15 cgbo 4.8e-21 capbd 1.98e-15 capbs 2.52e-15}
pfet_rail_w0p42_l8 {n 1.52 vt0 0.39 ispec 8e-8 floor 5e-16 va_1n 17 va_10n 15 st_10p 2.6e-21 st_100p 8.0e-21 st 1.0e-20 sf 1.7e-11 ef 0.88 avt 9.6e-3 cgg 7.3e-15 cgs -1.8e-15 cgd -1.3e-18 cgb -5.4987e-15 cgso 8.4e-18 cgdo 8.4e-18 cgbo 8e-19 capbd 2.42e-16 capbs 2.86e-16}
pfet_dtmos_w0p42_l8 {n 1.15 vt0 0.28 ispec 6e-8 floor 5e-16 va_1n 18 va_10n 16 st_10p 2.0e-21 st_100p 6.0e-21 st 0.8e-20 sf 9e-12 ef 0.88 js 4e-17 avt 8.1e-3 cgg 8.5e-15 cgs -2.3e-15 cgd -1.5e-18 cgb -6.1985e-15 cgso 8.4e-18 cgdo 8.4e-18 cgbo 8e-19 capbd 2.69e-16 capbs 3.25e-16}
