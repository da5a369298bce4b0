v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {compression_long: squarer output shift against available power at 4.2 GHz, 1 dB steps} -560 -360 0 0 0.4 0.4 {}
T {Each level runs from its own operating point. make compression runs this deck at the ci corners.} -560 -320 0 0 0.25 0.25 {}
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
* KLU, which gave the sparse solver's figure on the extracted squarer
.option klu
.control
set wr_singlescale
set wr_vecnames

* zero input
alterparam vp=0
reset
tran 0.1n 50n 40n 0.1n
let vout = v(outp) - v(outn)
wrdata compression_zero.txt vout i(vdd) i(vref)

* -45 dBm
alterparam vp=0.00502973
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m45.txt vout i(vdd) i(vref)

* -44 dBm
alterparam vp=0.00564345
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m44.txt vout i(vdd) i(vref)

* -43 dBm
alterparam vp=0.00633206
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m43.txt vout i(vdd) i(vref)

* -42 dBm
alterparam vp=0.00710469
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m42.txt vout i(vdd) i(vref)

* -41 dBm
alterparam vp=0.00797159
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m41.txt vout i(vdd) i(vref)

* -40 dBm
alterparam vp=0.00894427
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m40.txt vout i(vdd) i(vref)

* -39 dBm
alterparam vp=0.0100356
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m39.txt vout i(vdd) i(vref)

* -38 dBm
alterparam vp=0.0112602
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m38.txt vout i(vdd) i(vref)

* -37 dBm
alterparam vp=0.0126341
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m37.txt vout i(vdd) i(vref)

* -36 dBm
alterparam vp=0.0141757
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m36.txt vout i(vdd) i(vref)

* -35 dBm
alterparam vp=0.0159054
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m35.txt vout i(vdd) i(vref)

* -34 dBm
alterparam vp=0.0178462
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m34.txt vout i(vdd) i(vref)

* -33 dBm
alterparam vp=0.0200237
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m33.txt vout i(vdd) i(vref)

* -32 dBm
alterparam vp=0.022467
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m32.txt vout i(vdd) i(vref)

* -31 dBm
alterparam vp=0.0252084
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m31.txt vout i(vdd) i(vref)

* -30 dBm
alterparam vp=0.0282843
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m30.txt vout i(vdd) i(vref)

* -29 dBm
alterparam vp=0.0317355
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m29.txt vout i(vdd) i(vref)

* -28 dBm
alterparam vp=0.0356078
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m28.txt vout i(vdd) i(vref)

* -27 dBm
alterparam vp=0.0399526
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m27.txt vout i(vdd) i(vref)

* -26 dBm
alterparam vp=0.0448275
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m26.txt vout i(vdd) i(vref)

* -25 dBm
alterparam vp=0.0502973
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m25.txt vout i(vdd) i(vref)

* -24 dBm
alterparam vp=0.0564345
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m24.txt vout i(vdd) i(vref)

* -23 dBm
alterparam vp=0.0633206
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m23.txt vout i(vdd) i(vref)

* -22 dBm
alterparam vp=0.0710469
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m22.txt vout i(vdd) i(vref)

* -21 dBm
alterparam vp=0.0797159
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m21.txt vout i(vdd) i(vref)

* -20 dBm
alterparam vp=0.0894427
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m20.txt vout i(vdd) i(vref)

* -19 dBm
alterparam vp=0.100356
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m19.txt vout i(vdd) i(vref)

* -18 dBm
alterparam vp=0.112602
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m18.txt vout i(vdd) i(vref)

* -17 dBm
alterparam vp=0.126341
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m17.txt vout i(vdd) i(vref)

* -16 dBm
alterparam vp=0.141757
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m16.txt vout i(vdd) i(vref)

* -15 dBm
alterparam vp=0.159054
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m15.txt vout i(vdd) i(vref)

* -14 dBm
alterparam vp=0.178462
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m14.txt vout i(vdd) i(vref)

* -13 dBm
alterparam vp=0.200237
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m13.txt vout i(vdd) i(vref)

* -12 dBm
alterparam vp=0.22467
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m12.txt vout i(vdd) i(vref)

* -11 dBm
alterparam vp=0.252084
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m11.txt vout i(vdd) i(vref)

* -10 dBm
alterparam vp=0.282843
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m10.txt vout i(vdd) i(vref)

* -9 dBm
alterparam vp=0.317355
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m9.txt vout i(vdd) i(vref)

* -8 dBm
alterparam vp=0.356078
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m8.txt vout i(vdd) i(vref)

* -7 dBm
alterparam vp=0.399526
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m7.txt vout i(vdd) i(vref)

* -6 dBm
alterparam vp=0.448275
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m6.txt vout i(vdd) i(vref)

* -5 dBm
alterparam vp=0.502973
reset
let step = 1/(20*4.2e9)
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m5.txt vout i(vdd) i(vref)
.endc
"}
