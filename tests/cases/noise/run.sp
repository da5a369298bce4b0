* noise testbench deck, control block of benches/noise.sch
.include cells.spice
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
.end
