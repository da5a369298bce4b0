v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {*.matched res rppd RA1 RA2 RA3 RA4 RB1 RB2 RB3 RB4}
E {}
T {resarray_test: rppd resistors RA1-RA4 (A1 to A2) and RB1-RB4 (B1 to B2) in series, row-end dummies RD1 and RD2 on VSS} -520 -260 0 0 0.3 0.3 {}
N -300 -110 -300 -140 {lab=A1}
N -300 -50 -300 -20 {lab=a12}
N -140 -110 -140 -140 {lab=a12}
N -140 -50 -140 -20 {lab=a23}
N 20 -110 20 -140 {lab=a23}
N 20 -50 20 -20 {lab=a34}
N 180 -110 180 -140 {lab=a34}
N 180 -50 180 -20 {lab=A2}
N -300 90 -300 60 {lab=B1}
N -300 150 -300 180 {lab=b12}
N -140 90 -140 60 {lab=b12}
N -140 150 -140 180 {lab=b23}
N 20 90 20 60 {lab=b23}
N 20 150 20 180 {lab=b34}
N 180 90 180 60 {lab=b34}
N 180 150 180 180 {lab=B2}
N 400 -110 400 -140 {lab=VSS}
N 400 -50 400 -20 {lab=VSS}
N 400 90 400 60 {lab=VSS}
N 400 150 400 180 {lab=VSS}
C {sg13g2_pr/rppd.sym} -300 -80 0 0 {name=RA1
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -140 3 0 {name=l1 sig_type=std_logic lab=A1}
C {lab_pin.sym} -300 -20 1 0 {name=l2 sig_type=std_logic lab=a12}
C {sg13g2_pr/rppd.sym} -140 -80 0 0 {name=RA2
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -140 -140 3 0 {name=l3 sig_type=std_logic lab=a12}
C {lab_pin.sym} -140 -20 1 0 {name=l4 sig_type=std_logic lab=a23}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=RA3
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -140 3 0 {name=l5 sig_type=std_logic lab=a23}
C {lab_pin.sym} 20 -20 1 0 {name=l6 sig_type=std_logic lab=a34}
C {sg13g2_pr/rppd.sym} 180 -80 0 0 {name=RA4
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 -140 3 0 {name=l7 sig_type=std_logic lab=a34}
C {lab_pin.sym} 180 -20 1 0 {name=l8 sig_type=std_logic lab=A2}
C {sg13g2_pr/rppd.sym} -300 120 0 0 {name=RB1
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 60 3 0 {name=l9 sig_type=std_logic lab=B1}
C {lab_pin.sym} -300 180 1 0 {name=l10 sig_type=std_logic lab=b12}
C {sg13g2_pr/rppd.sym} -140 120 0 0 {name=RB2
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -140 60 3 0 {name=l11 sig_type=std_logic lab=b12}
C {lab_pin.sym} -140 180 1 0 {name=l12 sig_type=std_logic lab=b23}
C {sg13g2_pr/rppd.sym} 20 120 0 0 {name=RB3
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 60 3 0 {name=l13 sig_type=std_logic lab=b23}
C {lab_pin.sym} 20 180 1 0 {name=l14 sig_type=std_logic lab=b34}
C {sg13g2_pr/rppd.sym} 180 120 0 0 {name=RB4
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 180 60 3 0 {name=l15 sig_type=std_logic lab=b34}
C {lab_pin.sym} 180 180 1 0 {name=l16 sig_type=std_logic lab=B2}
C {sg13g2_pr/rppd.sym} 400 -80 0 0 {name=RD1
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -140 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -20 1 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=RD2
w=1e-6
l=6e-6
model=rppd
body=VSS
value=1.621k
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 60 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 180 1 0 {name=l20 sig_type=std_logic lab=VSS}
C {iopin.sym} -620 -80 0 0 {name=p1 lab=A1 sim_pinnumber=1}
C {iopin.sym} -620 -40 0 0 {name=p2 lab=A2 sim_pinnumber=2}
C {iopin.sym} -620 0 0 0 {name=p3 lab=B1 sim_pinnumber=3}
C {iopin.sym} -620 40 0 0 {name=p4 lab=B2 sim_pinnumber=4}
C {iopin.sym} -620 80 0 0 {name=p5 lab=VSS sim_pinnumber=5}
