* squarer with its quad one level down, fingers split as an extractor writes them
.subckt quad OUTN OUTP G1 G2 G3 TAIL VSS
XM1a OUTN G1 TAIL VSS sg13_lv_nmos w=20u l=1u ng=4 m=1 rfmode=1
XM1b OUTN G1 TAIL VSS sg13_lv_nmos w=20u l=1u ng=4 m=1 rfmode=1
XM2 OUTN G2 TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1
+ rfmode=1
XM3 OUTP G3 TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1 rfmode = 1
XM4 OUTP G3 TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1 rfmode={1}
.ends quad
.subckt squarer INP INN OUTP OUTN IBIAS VDD VSS
xquad OUTN OUTP GP GN GR TAIL VSS quad
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 m=1
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends squarer
