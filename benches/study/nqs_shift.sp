nqs_shift: drain current shift of one sg13_lv_nmos under a gate sine

.lib cornerMOSlv.lib mos_tt
.temp 27

* The shift is about 2 % of the bias current and its ratios are read to 0.1 %,
* so the tolerances are far tighter than the defaults.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 method=trap

* device and drive
.param width=20u length=0.5u fingers=4 rf_mode=0
.param id_target=20u vds=0.6 amp=15m freq=5.3g

* time grid
.param points=100 settle=20n window=10n
.csparam id_target={id_target}
.csparam freq={freq}
.csparam tstep={1/(freq*points)}
.csparam tstop={settle+window}

* gate drive through 50 ohm
Vbias bias 0 dc 0.45
Vrf src bias dc 0 ac 1 sin(0 {amp} {freq})
Rsource src g 50

* device under test
Vd d 0 {vds}
Xdut d g 0 0 sg13_lv_nmos w={width} l={length} ng={fingers} rfmode={rf_mode}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias search
dc vbias 0.2 0.7 0.5m
let id = -i(vd)
let gm = deriv(id)
let gm_over_id = gm/id
meas dc vgs when id=$&id_target
meas dc gm_id find gm_over_id when id=$&id_target
print vgs gm_id
alter vbias dc = $&vgs

* no-RF current
op
let id0 = -i(vd)
print id0

* gate capacitance at 10 MHz
ac lin 1 10meg 10meg
let cgg_10meg = real(-imag(i(vrf))/(2*pi*frequency))
print cgg_10meg

* gate impedance at the carrier, as series R and C
ac lin 1 $&freq $&freq
let zin = v(g)/(-i(vrf))
let rin = real(zin)
let cin = real(-1/(2*pi*frequency*imag(zin)))
print rin cin

* fixed step, points per carrier period
tran $&tstep $&tstop 0 $&tstep
linearize v(g) v(src) i(vd)
wrdata wave.txt v(g) v(src) i(vd)
quit
.endc

.end
