* squarer as sign-off's rc extraction writes it, flat and one card per finger, net pieces named NET__PIECE
.subckt squarer INP INN OUTP OUTN IBIAS VDD VSS
X0 OUTN__a_310_90t0 GP__label0xt0 TAIL__a_300_40t0 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X1 OUTN__a_310_90t1 GP__a_320_60t2 TAIL__a_300_40t1 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X2 OUTN__a_310_90t2 GP__a_320_60t4 TAIL__a_300_40t2 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X3 OUTN GP TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X4 OUTN__a_510_90t0 GN__label1xt0 TAIL__a_500_40t0 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X5 OUTN__a_510_90t1 GN__a_520_60t2 TAIL__a_500_40t1 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X6 OUTN__a_510_90t2 GN__a_520_60t4 TAIL__a_500_40t2 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X7 OUTN GN TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X8 OUTP__a_710_90t0 GR__label2xt0 TAIL__a_700_40t0 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X9 OUTP__a_710_90t1 GR__a_720_60t2 TAIL__a_700_40t1 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X10 OUTP__a_710_90t2 GR__a_720_60t4 TAIL__a_700_40t2 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X11 OUTP GR TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X12 OUTP__a_910_90t0 GR__label3xt0 TAIL__a_900_40t0 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X13 OUTP__a_910_90t1 GR__a_920_60t2 TAIL__a_900_40t1 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X14 OUTP__a_910_90t2 GR__a_920_60t4 TAIL__a_900_40t2 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X15 OUTP GR TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 m=1 rfmode=1
X16 TAIL VSS TAIL VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 rfmode=1
X17 TAIL IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
X18 TAIL IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
X19 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
R0 GP GP__label0xt0 12.5
R1 GP__label0xt0 GP__a_320_60t2 8.1
R2 GP__a_320_60t2 GP__a_320_60t4 8.1
R3 GN GN__label1xt0 12.5
R4 GR GR__label2xt0 12.5
R5 GR__label2xt0 GR__label3xt0 20.3
R6 OUTN OUTN__a_310_90t0 3.2
R7 TAIL TAIL__a_300_40t0 1.4
C0 GP__label0xt0 VSS 1.2f
C1 GR__label3xt0 VSS 1.3f
XRBP GP__a_320_60t4 IBIAS VSS rppd w=1e-6 l=4.67e-6 m=1 b=0
XCCP1 GP INP cap_cmim w=15.76e-6 l=15.76e-6 m=1
.ends
