* deliberate test bug: OUTN to VSS 15.98 fF, so 199.992173 fF between nets, just under half of 400 fF
.SUBCKT squarer INP INN OUTP OUTN IBIAS VDD VSS
X$1 \$I1 \$I2 VSS rppd w=5e-07 l=8.585e-06 ps=0 b=0 m=1 postsim=1
X$29 GR.P0.MIM VSS.P0.Metal5 cap_cmim w=1.82e-05 l=1.82e-05 m=1
Cred_1 GP.P1.GatPoly VSS 50f
Cred_2 GP GN.$12.Metal3 20f
Cext_3 GP.$3.TopMetal2 GR.P0.MIM 10f
Cred_4 GN.P1.GatPoly VSS.$3284.Metal1 45f
Cred_5 GN GR 10f
Cred_6 GR VSS 25f
Cred_7 OUTP.$364.Metal1 VSS 14f
Cred_8 OUTP OUTN.P0.GatPoly 10f
Cred_9 OUTN VSS 15.98f
Cred_10 \$I1 VSS 0.0121659f
Cred_11 VSS VSS.$3284.Metal1 50f
Cred_12 \$I1.P1.GatPoly OUTN.$364.Metal1 7.25726e-06f
.ENDS squarer
