v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ook: peak of the squarer output for one OOK bit, the stimulus of the UWB thesis (section 3.4.1)} -560 -360 0 0 0.4 0.4 {}
T {One run from the operating point: a quiet lead-in for the start of the run to die down, then one 1 ns pulse of a 4 GHz sine,
band-limited to 3.1-5.3 GHz, 33.78 mV peak differential open-circuit voltage (xstim, benches/ook/ook_source.sch). The
short form stops 5 ns after the pulse starts. make ook sets bits = 2 and 100 points per carrier period for the long form.} -560 -320 0 0 0.25 0.25 {}
C {squarer/squarer.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -120 -20 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 -40 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 -20 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -120 40 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 0 -100 3 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 100 1 0 {name=l7 sig_type=std_logic lab=0}
C {ook/ook_source.sym} -480 0 0 0 {name=xstim}
C {lab_pin.sym} -400 -20 0 1 {name=l8 sig_type=std_logic lab=INP}
C {lab_pin.sym} -400 20 0 1 {name=l9 sig_type=std_logic lab=INN}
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
* The first pulse starts at ton = 20n (.param of xstim). The start of the run
* moves the output by some uV for 20 ns, so the baseline is the 5 ns before ton.
* bits pulses, 1u apart, and 5 ns of record after the last one starts.
.control
set wr_singlescale
set wr_vecnames

let bits = 1
let step = 1/(20*4e9)
let stop = 20n + (bits - 1)*1u + 5n
tran $&step $&stop 0 $&step
let vout = v(outp) - v(outn)
wrdata ook.txt vout i(vdd) i(vref)
.endc
"}
