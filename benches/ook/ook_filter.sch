v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ook_filter: ideal fourth-order Butterworth band-pass, -3 dB at flo and fhi} -360 -260 0 0 0.4 0.4 {}
T {Doubly terminated L-C ladder in r0: the second-order Butterworth low-pass prototype (g1 = g2 = sqrt 2) with
its series arm turned into a series L1-C1 and its shunt arm into a parallel L2-C2, both tuned to f0 = sqrt(flo fhi).
The passband gain from IN to OUT is 1/2, the divider of the two terminations.} -360 -220 0 0 0.25 0.25 {}
C {ipin.sym} -360 -100 0 0 {name=p1 lab=IN}
C {opin.sym} -360 -60 0 0 {name=p2 lab=OUT}
C {res.sym} -200 0 0 0 {name=RS value=\{r0\} m=1}
C {lab_pin.sym} -200 -30 3 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -200 30 1 0 {name=l2 sig_type=std_logic lab=A}
C {ind.sym} -100 0 0 0 {name=L1 value=\{l1\} m=1}
C {lab_pin.sym} -100 -30 3 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} -100 30 1 0 {name=l4 sig_type=std_logic lab=B}
C {capa.sym} 0 0 0 0 {name=C1 value=\{c1\} m=1}
C {lab_pin.sym} 0 -30 3 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 0 30 1 0 {name=l6 sig_type=std_logic lab=OUT}
C {ind.sym} 100 0 0 0 {name=L2 value=\{l2\} m=1}
C {lab_pin.sym} 100 -30 3 0 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 100 30 1 0 {name=l8 sig_type=std_logic lab=0}
C {capa.sym} 200 0 0 0 {name=C2 value=\{c2\} m=1}
C {lab_pin.sym} 200 -30 3 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 200 30 1 0 {name=l10 sig_type=std_logic lab=0}
C {res.sym} 300 0 0 0 {name=RL value=\{r0\} m=1}
C {lab_pin.sym} 300 -30 3 0 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 300 30 1 0 {name=l12 sig_type=std_logic lab=0}
C {code_shown.sym} -360 100 0 0 {name=values only_toplevel=false value="
* band edges, terminations and the element values of the ladder (ngspice knows no pi)
.param flo=3.1e9 fhi=5.3e9 r0=50
.param w0=\{2*3.141592653589793*sqrt(flo*fhi)\} bw=\{2*3.141592653589793*(fhi-flo)\}
.param l1=\{sqrt(2)*r0/bw\} c1=\{bw/(w0*w0*sqrt(2)*r0)\}
.param l2=\{bw*r0/(w0*w0*sqrt(2))\} c2=\{sqrt(2)/(bw*r0)\}
"}
