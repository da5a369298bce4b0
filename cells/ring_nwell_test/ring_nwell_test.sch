v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_nwell_test: one sg13_lv_pmos, body on VDD through the n-well ring} -160 -160 0 0 0.3 0.3 {}
N 20 30 20 60 {lab=D}
N 20 60 100 60 {lab=D}
N -100 0 -20 0 {lab=G}
N 20 -30 20 -60 {lab=S}
N 20 -60 100 -60 {lab=S}
N 20 0 100 0 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} 100 60 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} -100 0 0 0 {name=p2 lab=G sim_pinnumber=2}
C {iopin.sym} 100 -60 0 0 {name=p3 lab=S sim_pinnumber=3}
C {iopin.sym} 100 0 0 0 {name=p4 lab=VDD sim_pinnumber=4}
