pair_cc_offset: input offset voltage of pair_cc_test

* Sign convention: vos_mv is v(G1) - v(G2) in mV at which both drain currents
* are equal, so a positive value means M1 needs the higher gate voltage.

* bias
* Twice the tail of pair_offset, so each device runs at the current density
* of pair_id_test.
Vd1 d1 0 {vdd/2}
Vd2 d2 0 {vdd/2}
Vcm cm 0 {vdd/2}
Itail s 0 40u

* differential drive
Vdiff dm 0 0
Eg1 g1 cm dm 0 0.5m
Eg2 g2 cm dm 0 -0.5m

* device under test
Xdut d1 d2 g1 g2 s 0 pair_cc_test

* offset
.dc Vdiff -30 30 0.05
.meas dc vos_mv when i(vd1)=i(vd2)
.meas dc vos_abs_mv param='abs(vos_mv)'

.end
