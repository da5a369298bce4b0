v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {noise: output noise of the squarer at zero input, .noise against a transient with trnoise sources} -560 -360 0 0 0.4 0.4 {}
T {The trnoise currents into OUTP and OUTN are sized from .noise and .ac in the control block. The band, the record and the fit go to the run folder.} -560 -320 0 0 0.25 0.25 {}
C {squarer/squarer.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -120 -20 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 -40 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 -20 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -120 40 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 0 -100 3 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 100 1 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} -480 -60 0 0 {name=VINP value=0 savecurrent=false}
C {lab_pin.sym} -480 -90 3 0 {name=l8 sig_type=std_logic lab=SP}
C {lab_pin.sym} -480 -30 1 0 {name=l9 sig_type=std_logic lab=0}
C {res.sym} -380 -60 0 0 {name=RINP value=50 m=1}
C {lab_pin.sym} -380 -90 3 0 {name=l10 sig_type=std_logic lab=SP}
C {lab_pin.sym} -380 -30 1 0 {name=l11 sig_type=std_logic lab=INP}
C {vsource.sym} -480 100 0 0 {name=VINN value=0 savecurrent=false}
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
C {isource.sym} 560 60 0 0 {name=ITRP value="dc 0 ac 1 trnoise(\{na\} \{nt\} 1 \{namp\})"}
C {lab_pin.sym} 560 30 3 0 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 560 90 1 0 {name=l27 sig_type=std_logic lab=OUTP}
C {isource.sym} 660 60 0 0 {name=ITRN value="dc 0 trnoise(\{na\} \{nt\} 1 \{namp\})"}
C {lab_pin.sym} 660 30 3 0 {name=l28 sig_type=std_logic lab=0}
C {lab_pin.sym} 660 90 1 0 {name=l29 sig_type=std_logic lab=OUTN}
C {code_shown.sym} -560 200 0 0 {name=control only_toplevel=false value="
* na, nt and namp are set from the fit before the transient
.param na=0 nt=2n namp=0
.control
set wr_singlescale
set wr_vecnames

* band, trnoise sample time and record
let fmin = 3.125e6
let fmax = 100e6
let nt = 2e-9
let tstart = 100e-9
let tstop = 4.58e-6

* output noise, and the transfer from a current into OUTP on the same grid.
* .noise is the first analysis, so its plots are noise1 and noise2. A dec
* sweep would end short of fmax in .noise and on it in .ac.
noise v(outp,outn) itrp oct 8 $&fmin $&fmax
ac oct 8 $&fmin $&fmax
let freq = real(frequency)
let grid = maximum(abs(freq - noise1.frequency) / freq)
let pband = noise2.onoise_total^2
let sout = noise1.onoise_spectrum^2

* S_i = W + F/f into each output, with the trnoise interpolation shape.
* The weights make the first normal equation the band-power balance.
let x = pi * freq * nt
let basis = 2 * mag(v(outp) - v(outn))^2 * (sin(x) / x)^4
let m11 = mean(freq * basis)
let m12 = mean(basis)
let m22 = mean(basis / freq)
let r1 = mean(freq * sout)
let r2 = mean(sout)
let det = m11 * m22 - m12 * m12
let white = (r1 * m22 - r2 * m12) / det
let flicker = (m11 * r2 - m12 * r1) / det
if flicker < 0
  let flicker = 0
  let white = r1 / m11
end

echo fmin = $&fmin > noise_band.txt
echo fmax = $&fmax >> noise_band.txt
echo nt = $&nt >> noise_band.txt
echo pband = $&pband >> noise_band.txt
echo grid = $&grid >> noise_band.txt
echo white = $&white >> noise_band.txt
echo flicker = $&flicker >> noise_band.txt

* trnoise: one-sided 2 na^2 nt white, namp^2 / (pi f) for nalpha = 1
let na = sqrt(white / (2 * nt))
let namp = sqrt(pi * flicker)
alterparam na=$&na
alterparam namp=$&namp
alterparam nt=$&nt
reset

* record
tran $&nt $&tstop $&tstart $&nt
rusage tranpoints > noise_steps.txt
rusage time >> noise_steps.txt
let vout = v(outp) - v(outn)
wrdata noise_tran.txt vout i(vdd) i(vref)
.endc
"}
