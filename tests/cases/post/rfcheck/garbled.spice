* squarer netlist with the quad on the RF card
.subckt squarer INP INN OUTP OUTN IBIAS VDD VSS
XM1 OUTN GP TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1 rfmode=1
XM2 OUTN GN TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1 rfmode=1
XM3 OUTP GR TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1 rfmode=1
XM3 OUTP GR TA
