v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {law: squarer output shift at 15 and 30 mV peak differential, 4.2 GHz} -560 -360 0 0 0.4 0.4 {}
T {Each amplitude runs from its own operating point. Waveforms of the settled window go to the run folder.} -560 -320 0 0 0.25 0.25 {}
C {squarer/squarer.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -120 -20 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 -40 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 -20 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -120 40 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 0 -100 3 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 100 1 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} -480 -60 0 0 {name=VINP value="sin(0 \{vp/2\} \{freq\})" savecurrent=false}
C {lab_pin.sym} -480 -90 3 0 {name=l8 sig_type=std_logic lab=SP}
C {lab_pin.sym} -480 -30 1 0 {name=l9 sig_type=std_logic lab=0}
C {res.sym} -380 -60 0 0 {name=RINP value=50 m=1}
C {lab_pin.sym} -380 -90 3 0 {name=l10 sig_type=std_logic lab=SP}
C {lab_pin.sym} -380 -30 1 0 {name=l11 sig_type=std_logic lab=INP}
C {vsource.sym} -480 100 0 0 {name=VINN value="sin(0 \{-vp/2\} \{freq\})" savecurrent=false}
C {lab_pin.sym} -480 70 3 0 {name=l12 sig_type=std_logic lab=SN}
C {lab_pin.sym} -480 130 1 0 {name=l13 sig_type=std_logic lab=0}
C {res.sym} -380 100 0 0 {name=RINN value=50 m=1}
C {lab_pin.sym} -380 70 3 0 {name=l14 sig_type=std_logic lab=SN}
C {lab_pin.sym} -380 130 1 0 {name=l15 sig_type=std_logic lab=INN}
C {capa.sym} 260 60 0 0 {name=COUTP value=1p m=1}
C {lab_pin.sym} 260 30 3 0 {name=l16 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 260 90 1 0 {name=l17 sig_type=std_logic lab=0}
C {capa.sym} 360 60 0 0 {name=COUTN value=1p m=1}
C {lab_pin.sym} 360 30 3 0 {name=l18 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 360 90 1 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} 260 -220 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 260 -250 3 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -190 1 0 {name=l21 sig_type=std_logic lab=0}
C {vsource.sym} 360 -220 0 0 {name=VREF value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 360 -250 3 0 {name=l22 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 360 -190 1 0 {name=l23 sig_type=std_logic lab=0}
C {isource.sym} 460 -220 0 0 {name=IREF value=10u}
C {lab_pin.sym} 460 -250 3 0 {name=l24 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 460 -190 1 0 {name=l25 sig_type=std_logic lab=IBIAS}
C {code_shown.sym} -560 200 0 0 {name=control only_toplevel=false value="
.param vp=0 freq=4.2e9
* KLU, which gave the sparse solver's figures on the extracted squarer
.option klu
.control
set wr_singlescale
set wr_vecnames

* zero input
alterparam vp=0
reset
tran 0.1n 60n 40n 0.1n
let vout = v(outp) - v(outn)
wrdata law_zero.txt vout i(vdd) i(vref)

* 15 mV
alterparam vp=0.015
alterparam freq=4.2e9
reset
let step = 1/(20*4.2e9)
tran $&step 60n 40n $&step
let vout = v(outp) - v(outn)
wrdata law_15.txt vout i(vdd) i(vref)

* 30 mV
alterparam vp=0.03
alterparam freq=4.2e9
reset
let step = 1/(20*4.2e9)
tran $&step 60n 40n $&step
let vout = v(outp) - v(outn)
wrdata law_30.txt vout i(vdd) i(vref)
.endc
"}
