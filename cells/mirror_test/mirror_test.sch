v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {*.matched mirror mos M1 M2}
E {}
T {mirror_test: nmos mirror 1 to 4, diode-connected reference M1, output M2, dummies MD1 and MD2 on VSS} -520 -200 0 0 0.3 0.3 {}
N -380 -30 -380 -60 {lab=VSS}
N -420 0 -450 0 {lab=VSS}
N -380 30 -380 60 {lab=VSS}
N -380 0 -350 0 {lab=VSS}
N -180 -30 -180 -60 {lab=IN}
N -220 0 -250 0 {lab=IN}
N -180 30 -180 60 {lab=VSS}
N -180 0 -150 0 {lab=VSS}
N 20 -30 20 -60 {lab=OUT}
N -20 0 -50 0 {lab=IN}
N 20 30 20 60 {lab=VSS}
N 20 0 50 0 {lab=VSS}
N 220 -30 220 -60 {lab=VSS}
N 180 0 150 0 {lab=VSS}
N 220 30 220 60 {lab=VSS}
N 220 0 250 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MD1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -60 3 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -450 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 60 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -350 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -60 3 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} -250 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} -180 60 1 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2
l=1u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -60 3 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -50 0 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 60 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MD2
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -60 3 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 60 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {iopin.sym} -620 -80 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {iopin.sym} -620 -40 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {iopin.sym} -620 0 0 0 {name=p3 lab=VSS sim_pinnumber=3}
