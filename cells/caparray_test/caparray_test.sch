v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {*.matched caps cmim CA1 CA2 CA3 CA4 CB1 CB2 CB3 CB4}
E {}
T {caparray_test: cap_cmim units CA1 to CA4 and CB1 to CB4 (5 um x 5 um), dummies CD1 to CD16 with both plates on VSS} -520 -320 0 0 0.3 0.3 {}
N -400 -150 -400 -180 {lab=TA}
N -400 -90 -400 -60 {lab=BA}
C {sg13g2_pr/cap_cmim.sym} -400 -120 0 0 {name=CA1
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 -180 3 0 {name=l1 sig_type=std_logic lab=TA}
C {lab_pin.sym} -400 -60 1 0 {name=l2 sig_type=std_logic lab=BA}
N -280 -150 -280 -180 {lab=TA}
N -280 -90 -280 -60 {lab=BA}
C {sg13g2_pr/cap_cmim.sym} -280 -120 0 0 {name=CA2
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -280 -180 3 0 {name=l3 sig_type=std_logic lab=TA}
C {lab_pin.sym} -280 -60 1 0 {name=l4 sig_type=std_logic lab=BA}
N -160 -150 -160 -180 {lab=TA}
N -160 -90 -160 -60 {lab=BA}
C {sg13g2_pr/cap_cmim.sym} -160 -120 0 0 {name=CA3
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -160 -180 3 0 {name=l5 sig_type=std_logic lab=TA}
C {lab_pin.sym} -160 -60 1 0 {name=l6 sig_type=std_logic lab=BA}
N -40 -150 -40 -180 {lab=TA}
N -40 -90 -40 -60 {lab=BA}
C {sg13g2_pr/cap_cmim.sym} -40 -120 0 0 {name=CA4
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -40 -180 3 0 {name=l7 sig_type=std_logic lab=TA}
C {lab_pin.sym} -40 -60 1 0 {name=l8 sig_type=std_logic lab=BA}
N 120 -150 120 -180 {lab=TB}
N 120 -90 120 -60 {lab=BB}
C {sg13g2_pr/cap_cmim.sym} 120 -120 0 0 {name=CB1
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -180 3 0 {name=l9 sig_type=std_logic lab=TB}
C {lab_pin.sym} 120 -60 1 0 {name=l10 sig_type=std_logic lab=BB}
N 240 -150 240 -180 {lab=TB}
N 240 -90 240 -60 {lab=BB}
C {sg13g2_pr/cap_cmim.sym} 240 -120 0 0 {name=CB2
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 -180 3 0 {name=l11 sig_type=std_logic lab=TB}
C {lab_pin.sym} 240 -60 1 0 {name=l12 sig_type=std_logic lab=BB}
N 360 -150 360 -180 {lab=TB}
N 360 -90 360 -60 {lab=BB}
C {sg13g2_pr/cap_cmim.sym} 360 -120 0 0 {name=CB3
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 360 -180 3 0 {name=l13 sig_type=std_logic lab=TB}
C {lab_pin.sym} 360 -60 1 0 {name=l14 sig_type=std_logic lab=BB}
N 480 -150 480 -180 {lab=TB}
N 480 -90 480 -60 {lab=BB}
C {sg13g2_pr/cap_cmim.sym} 480 -120 0 0 {name=CB4
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 480 -180 3 0 {name=l15 sig_type=std_logic lab=TB}
C {lab_pin.sym} 480 -60 1 0 {name=l16 sig_type=std_logic lab=BB}
N -400 90 -400 60 {lab=VSS}
N -400 150 -400 180 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 120 0 0 {name=CD1
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 60 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 180 1 0 {name=l18 sig_type=std_logic lab=VSS}
N -280 90 -280 60 {lab=VSS}
N -280 150 -280 180 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -280 120 0 0 {name=CD2
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -280 60 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 180 1 0 {name=l20 sig_type=std_logic lab=VSS}
N -160 90 -160 60 {lab=VSS}
N -160 150 -160 180 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -160 120 0 0 {name=CD3
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -160 60 3 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 180 1 0 {name=l22 sig_type=std_logic lab=VSS}
N -40 90 -40 60 {lab=VSS}
N -40 150 -40 180 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -40 120 0 0 {name=CD4
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -40 60 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 180 1 0 {name=l24 sig_type=std_logic lab=VSS}
N 80 90 80 60 {lab=VSS}
N 80 150 80 180 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 80 120 0 0 {name=CD5
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 60 3 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 180 1 0 {name=l26 sig_type=std_logic lab=VSS}
N 200 90 200 60 {lab=VSS}
N 200 150 200 180 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 120 0 0 {name=CD6
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 60 3 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 180 1 0 {name=l28 sig_type=std_logic lab=VSS}
N 320 90 320 60 {lab=VSS}
N 320 150 320 180 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 120 0 0 {name=CD7
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 60 3 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 180 1 0 {name=l30 sig_type=std_logic lab=VSS}
N 440 90 440 60 {lab=VSS}
N 440 150 440 180 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 440 120 0 0 {name=CD8
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 440 60 3 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 180 1 0 {name=l32 sig_type=std_logic lab=VSS}
N -400 290 -400 260 {lab=VSS}
N -400 350 -400 380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 320 0 0 {name=CD9
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -400 260 3 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 380 1 0 {name=l34 sig_type=std_logic lab=VSS}
N -280 290 -280 260 {lab=VSS}
N -280 350 -280 380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -280 320 0 0 {name=CD10
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -280 260 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 380 1 0 {name=l36 sig_type=std_logic lab=VSS}
N -160 290 -160 260 {lab=VSS}
N -160 350 -160 380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -160 320 0 0 {name=CD11
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -160 260 3 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 380 1 0 {name=l38 sig_type=std_logic lab=VSS}
N -40 290 -40 260 {lab=VSS}
N -40 350 -40 380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -40 320 0 0 {name=CD12
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -40 260 3 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 380 1 0 {name=l40 sig_type=std_logic lab=VSS}
N 80 290 80 260 {lab=VSS}
N 80 350 80 380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 80 320 0 0 {name=CD13
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 260 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 380 1 0 {name=l42 sig_type=std_logic lab=VSS}
N 200 290 200 260 {lab=VSS}
N 200 350 200 380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=CD14
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 260 3 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 380 1 0 {name=l44 sig_type=std_logic lab=VSS}
N 320 290 320 260 {lab=VSS}
N 320 350 320 380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 320 0 0 {name=CD15
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 260 3 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 380 1 0 {name=l46 sig_type=std_logic lab=VSS}
N 440 290 440 260 {lab=VSS}
N 440 350 440 380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 440 320 0 0 {name=CD16
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 440 260 3 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 380 1 0 {name=l48 sig_type=std_logic lab=VSS}
C {iopin.sym} -620 -160 0 0 {name=p1 lab=TA sim_pinnumber=1}
C {iopin.sym} -620 -120 0 0 {name=p2 lab=BA sim_pinnumber=2}
C {iopin.sym} -620 -80 0 0 {name=p3 lab=TB sim_pinnumber=3}
C {iopin.sym} -620 -40 0 0 {name=p4 lab=BB sim_pinnumber=4}
C {iopin.sym} -620 0 0 0 {name=p5 lab=VSS sim_pinnumber=5}
