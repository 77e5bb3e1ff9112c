# Parameters of the synthetic sweep at 27 C
# ispec in A a square, va in V at |VDS| = 0.4 V, st in A^2/Hz per S, sf in V^2 at 1 Hz,
# js the saturation current of the source-body junction of a DTMOS device
nfet_rail_w4_l0p5 {n 1.35 vt0 0.45 ispec 5e-7 floor 2e-15 va_1n 3.0 va_10n 2.5 st 2.2e-20 sf 4e-11 ef 1.2}
nfet_dtmos_w4_l0p5 {n 1.12 vt0 0.36 ispec 4e-7 floor 2e-15 va_1n 3.1 va_10n 2.6 st 1.7e-20 sf 2.6e-11 ef 1.2 js 7.5e-15}
pfet_rail_w0p42_l8 {n 1.52 vt0 0.39 ispec 8e-8 floor 5e-16 va_1n 17 va_10n 15 st 1.0e-20 sf 1.7e-11 ef 0.88}
pfet_dtmos_w0p42_l8 {n 1.15 vt0 0.28 ispec 6e-8 floor 5e-16 va_1n 18 va_10n 16 st 0.8e-20 sf 9e-12 ef 0.88 js 4e-17}
