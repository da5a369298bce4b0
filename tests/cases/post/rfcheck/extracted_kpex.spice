* squarer as klayout-pex writes it, flat and one card per finger, net pieces named NET.PIECE.LAYER
.subckt squarer INP INN OUTP OUTN IBIAS VDD VSS
X$1 OUTN.P0.Metal1 GP.P0.GatPoly TAIL.P0.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$2 OUTN.P1.Metal1 GP.P1.GatPoly TAIL.P1.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$3 OUTN.P2.Metal1 GP.P2.GatPoly TAIL.P2.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$4 OUTN.P3.Metal1 GP.P3.GatPoly TAIL.P3.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$5 OUTN.P4.Metal1 GN.P0.GatPoly TAIL.P4.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$6 OUTN.P5.Metal1 GN.P1.GatPoly TAIL.P5.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$7 OUTN.P6.Metal1 GN.P2.GatPoly TAIL.P6.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$8 OUTN.P7.Metal1 GN.P3.GatPoly TAIL.P7.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$9 OUTP.P0.Metal1 GR.P0.GatPoly TAIL.P8.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$10 OUTP.P1.Metal1 GR.P1.GatPoly TAIL.P9.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$11 OUTP.P2.Metal1 GR.P2.GatPoly TAIL.P10.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$12 OUTP.P3.Metal1 GR.P3.GatPoly TAIL.P11.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$13 OUTP.P4.Metal1 GR.P4.GatPoly TAIL.P12.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$14 OUTP.P5.Metal1 GR.P5.GatPoly TAIL.P13.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$15 OUTP.P6.Metal1 GR.P6.GatPoly TAIL.P14.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$16 OUTP.P7.Metal1 GR.P7.GatPoly TAIL.P15.Metal1 VSS sg13_lv_nmos W=10U L=1U ng=1 rfmode=1
X$17 TAIL.P16.Metal1 VSS TAIL.P16.Metal1 VSS sg13_lv_nmos W=2U L=1U ng=1 rfmode=1
X$18 TAIL.P17.Metal1 IBIAS.P0.GatPoly VSS VSS sg13_lv_nmos W=4U L=2U ng=1
X$19 TAIL.P18.Metal1 IBIAS.P1.GatPoly VSS VSS sg13_lv_nmos W=4U L=2U ng=1
X$20 IBIAS.P2.Metal1 IBIAS.P2.GatPoly VSS VSS sg13_lv_nmos W=2U L=2U ng=1
R$1 GP.P0.GatPoly GP.P1.GatPoly 9.4
R$2 GP.P1.GatPoly GP.P2.GatPoly 9.4
R$3 GR.P3.GatPoly GR.P4.GatPoly 21.0
C$1 GP.P0.GatPoly VSS 1.1f
C$2 GR.P7.GatPoly VSS 1.2f
.ends squarer
