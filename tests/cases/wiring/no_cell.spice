* deliberate test bug: the subcircuit is another cell
.subckt quad_test INP INN OUTP OUTN IBIAS VDD VSS
X0 OUTN GP__label1xt0 TAIL VSS sg13_lv_nmos w=10u l=1u rfmode=1
C1 GP__label1xn0 VSS 60f
C2 GP.P0.GatPoly GN__label2xn0
+ 20f
C3 GP__label1xn1 OUTN__label4xn0 1e-14
C4 gn__label2xn1 VSS 71f
C5 GR VSS 3e-14
C6 OUTP VSS 50f
C7 OUTN__label4xn1 VSS 40f
C8 GP__label1xn0 GP__label1xn1 5f
.ends
