* deliberate test bug: OUTN carries no capacitor
.subckt squarer INP INN OUTP OUTN IBIAS VDD VSS
X0 OUTP__label3xt1 gr__label9xt1 tail__label10xt1 VSS__label0xt1 sg13_lv_nmos w=10u l=1u pre_layout=0 rfmode=1
Cw0 gp__label1xn0 VSS 6e-14
Cw1 gp__label1xn1 gn__label2xn0 3e-14
Cw2 gn__label2xn1 VSS 6e-14
Cw3 gp__label1xn0 gr__label9xt1 1e-14
Cw4 gn__label2xn0 gr__label9xt1 1e-14
Cw5 gr__label9xt2 VSS 4e-14
Cw6 OUTP__label3xn1 VSS 2e-14
Cw9 NET_0_09_16_905 VSS 1.4e-13
.ends squarer
