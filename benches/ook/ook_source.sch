v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ook_source: one OOK bit every tbit into a 100 ohm differential source} -440 -360 0 0 0.4 0.4 {}
T {A 1 ns rectangular pulse times a 4 GHz sine (BMUL, the ideal multiplier), band-limited by ook_filter and scaled by EV
so that the peak of V(VOC), the differential open-circuit voltage, is vpk. EP and EN drive the two 50 ohm halves with
+V(VOC)/2 and -V(VOC)/2. The sine starts at its zero crossing, rising, where each pulse starts, and tw and tbit are
whole numbers of carrier periods, so every pulse holds the same four cycles.} -440 -320 0 0 0.25 0.25 {}
C {opin.sym} -440 -200 0 0 {name=p1 lab=INP}
C {opin.sym} -440 -160 0 0 {name=p2 lab=INN}
C {vsource.sym} -360 0 0 0 {name=VPULSE value="pulse(0 1 \{ton\} \{tedge\} \{tedge\} \{tw-tedge\} \{tbit\})" savecurrent=false}
C {lab_pin.sym} -360 -30 3 0 {name=l1 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} -360 30 1 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -260 0 0 0 {name=VCAR value="sin(0 1 \{fc\} \{ton\})" savecurrent=false}
C {lab_pin.sym} -260 -30 3 0 {name=l3 sig_type=std_logic lab=CAR}
C {lab_pin.sym} -260 30 1 0 {name=l4 sig_type=std_logic lab=0}
C {bsource.sym} -160 0 0 0 {name=BMUL VAR=V FUNC="v(pulse)*v(car)" m=1}
C {lab_pin.sym} -160 -30 3 0 {name=l5 sig_type=std_logic lab=MOD}
C {lab_pin.sym} -160 30 1 0 {name=l6 sig_type=std_logic lab=0}
C {ook/ook_filter.sym} -40 -100 0 0 {name=xfilt}
C {lab_pin.sym} -120 -100 0 0 {name=l7 sig_type=std_logic lab=MOD}
C {lab_pin.sym} 40 -100 0 1 {name=l8 sig_type=std_logic lab=FILT}
C {vcvs.sym} 100 0 0 0 {name=EV value=\{vpk/unit_peak\}}
C {lab_pin.sym} 100 -30 3 0 {name=l9 sig_type=std_logic lab=VOC}
C {lab_pin.sym} 100 30 1 0 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} 60 -20 0 0 {name=l11 sig_type=std_logic lab=FILT}
C {lab_pin.sym} 60 20 0 0 {name=l12 sig_type=std_logic lab=0}
C {vcvs.sym} 220 0 0 0 {name=EP value=0.5}
C {lab_pin.sym} 220 -30 3 0 {name=l13 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 30 1 0 {name=l14 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 -20 0 0 {name=l15 sig_type=std_logic lab=VOC}
C {lab_pin.sym} 180 20 0 0 {name=l16 sig_type=std_logic lab=0}
C {vcvs.sym} 340 0 0 0 {name=EN value=-0.5}
C {lab_pin.sym} 340 -30 3 0 {name=l17 sig_type=std_logic lab=SN}
C {lab_pin.sym} 340 30 1 0 {name=l18 sig_type=std_logic lab=0}
C {lab_pin.sym} 300 -20 0 0 {name=l19 sig_type=std_logic lab=VOC}
C {lab_pin.sym} 300 20 0 0 {name=l20 sig_type=std_logic lab=0}
C {res.sym} 440 -60 0 0 {name=RINP value=50 m=1}
C {lab_pin.sym} 440 -90 3 0 {name=l21 sig_type=std_logic lab=SP}
C {lab_pin.sym} 440 -30 1 0 {name=l22 sig_type=std_logic lab=INP}
C {res.sym} 440 60 0 0 {name=RINN value=50 m=1}
C {lab_pin.sym} 440 30 3 0 {name=l23 sig_type=std_logic lab=SN}
C {lab_pin.sym} 440 90 1 0 {name=l24 sig_type=std_logic lab=INN}
C {code_shown.sym} -440 140 0 0 {name=timing only_toplevel=false value="
* carrier, first pulse start, pulse width (50 %), bit period and pulse edges,
* peak open-circuit voltage, and the peak of V(FILT) for a unit pulse and sine
* (0.5 from the terminations of the ladder times its overshoot)
.param fc=4e9 ton=20n tw=1n tbit=1u tedge=1p
.param vpk=33.78m unit_peak=0.5226419
"}
