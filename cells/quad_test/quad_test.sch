v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {*.matched quad mos M1 M2 M3 M4}
E {}
T {quad_test: matched nmos quad M1 to M4 on a common tail, dummies MD1 to MD4 on TAIL with gates on VSS} -520 -200 0 0 0.3 0.3 {}
N -380 -30 -380 -60 {lab=TAIL}
N -420 0 -450 0 {lab=VSS}
N -380 30 -380 60 {lab=TAIL}
N -380 0 -350 0 {lab=VSS}
N -180 -30 -180 -60 {lab=TAIL}
N -220 0 -250 0 {lab=VSS}
N -180 30 -180 60 {lab=TAIL}
N -180 0 -150 0 {lab=VSS}
N 20 -30 20 -60 {lab=OUTN}
N -20 0 -50 0 {lab=GP}
N 20 30 20 60 {lab=TAIL}
N 20 0 50 0 {lab=VSS}
N 220 -30 220 -60 {lab=OUTN}
N 180 0 150 0 {lab=GN}
N 220 30 220 60 {lab=TAIL}
N 220 0 250 0 {lab=VSS}
N 420 -30 420 -60 {lab=OUTP}
N 380 0 350 0 {lab=GR}
N 420 30 420 60 {lab=TAIL}
N 420 0 450 0 {lab=VSS}
N 620 -30 620 -60 {lab=OUTP}
N 580 0 550 0 {lab=GR}
N 620 30 620 60 {lab=TAIL}
N 620 0 650 0 {lab=VSS}
N 820 -30 820 -60 {lab=TAIL}
N 780 0 750 0 {lab=VSS}
N 820 30 820 60 {lab=TAIL}
N 820 0 850 0 {lab=VSS}
N 1020 -30 1020 -60 {lab=TAIL}
N 980 0 950 0 {lab=VSS}
N 1020 30 1020 60 {lab=TAIL}
N 1020 0 1050 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MD1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -60 3 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -450 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 60 1 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -350 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MD2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -60 3 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -250 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 60 1 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -150 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 3 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -50 0 0 0 {name=l10 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 60 1 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 50 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 3 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 150 0 0 0 {name=l14 sig_type=std_logic lab=GN}
C {lab_pin.sym} 220 60 1 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 250 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -60 3 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 350 0 0 0 {name=l18 sig_type=std_logic lab=GR}
C {lab_pin.sym} 420 60 1 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 450 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -60 3 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 550 0 0 0 {name=l22 sig_type=std_logic lab=GR}
C {lab_pin.sym} 620 60 1 0 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 650 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MD3
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -60 3 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 750 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 60 1 0 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 850 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MD4
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -60 3 0 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 950 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 1 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1050 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {iopin.sym} -620 -80 0 0 {name=p1 lab=OUTN sim_pinnumber=1}
C {iopin.sym} -620 -40 0 0 {name=p2 lab=OUTP sim_pinnumber=2}
C {ipin.sym} -700 0 0 0 {name=p3 lab=GP sim_pinnumber=3}
C {ipin.sym} -700 40 0 0 {name=p4 lab=GN sim_pinnumber=4}
C {ipin.sym} -700 80 0 0 {name=p5 lab=GR sim_pinnumber=5}
C {iopin.sym} -620 120 0 0 {name=p6 lab=TAIL sim_pinnumber=6}
C {iopin.sym} -620 160 0 0 {name=p7 lab=VSS sim_pinnumber=7}
