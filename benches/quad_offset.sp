quad_offset: input offset voltage of quad_test, (M1+M2) against (M3+M4)

* Sign convention: vos_mv is v(GP) - v(GR) in mV at which I(OUTN) = I(OUTP),
* with GN tied to GP, so a positive value means the M1+M2 side needs the
* higher gate voltage.

* bias
* The outputs sit 0.2 V above the common mode, which keeps every device
* saturated at all three corners.
Voutn outn 0 {vdd/2+0.2}
Voutp outp 0 {vdd/2+0.2}
Vcm cm 0 {vdd/2}
Itail tail 0 40u

* differential drive
Vdiff dm 0 0
Egp gp cm dm 0 0.5m
Egn gn cm dm 0 0.5m
Egr gr cm dm 0 -0.5m

* device under test
Xdut outn outp gp gn gr tail 0 quad_test

* offset
.dc Vdiff -30 30 0.05
.meas dc vos_mv when i(voutn)=i(voutp)
.meas dc vos_abs_mv param='abs(vos_mv)'

.end
