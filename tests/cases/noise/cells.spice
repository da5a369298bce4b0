* squarer netlist with the quad on the RF card
.subckt squarer INP INN OUTP OUTN IBIAS VDD VSS
XM1 OUTN GP TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1 rfmode=1
XM2 OUTN GN TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1 rfmode=1
XM3 OUTP GR TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1 rfmode=1
XM4 OUTP GR TAIL VSS sg13_lv_nmos w=40u l=1u ng=8 m=1 rfmode=1
XMD1 TAIL VSS TAIL VSS sg13_lv_nmos w=5u l=1u ng=1 m=1
XMT TAIL IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 m=1
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
XRLN VDD OUTN VSS rppd w=2u l=50u m=1 b=0
XRLP VDD OUTP VSS rppd w=2u l=50u m=1 b=0
.ends
