* the cards of split.spice in the opposite order
.SUBCKT squarer INP INN OUTP OUTN IBIAS VDD VSS
Cred_6 GP.$7.TopMetal2 GP.$1.TopMetal2 3f
Cred_5 GP.$7.TopMetal2 VSS 9f
Cred_4 GP.$7.TopMetal2 GN 1e-15
Cred_3 GN.$5.TopMetal1 GP.$6.TopMetal1 4f
Cred_2 GP.$3.MIM GN.$4.MIM 2f
Cred_1 GP.$1.TopMetal2 GN.$2.TopMetal2 7f
.ENDS squarer
