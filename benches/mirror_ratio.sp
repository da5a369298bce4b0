mirror_ratio: current ratio error of mirror_test, 1 to 4

* ratio_err_pct = 100*(I(OUT)/(4*I(IN)) - 1) with OUT held at v(IN), so both
* devices see the same VDS. ratio_err_mid_pct is the same with OUT at vdd/2.

* reference
.param iref_ua=10
Iin 0 in {iref_ua*1u}

* output
* Vsel = 1 holds OUT at v(IN) and Vsel = 0 at vdd/2. The sweep visits both,
* so one sample gives both figures from the same mismatch draw.
Vsel sel 0 0
Bout hold 0 v=v(sel)*v(in) + (1-v(sel))*{vdd/2}
Vout hold out 0

* device under test
Xdut in out 0 mirror_test

* ratio error
.dc Vsel 0 1 1
.meas dc iout_ua find par('i(vout)*1e6') at=1
.meas dc iout_mid_ua find par('i(vout)*1e6') at=0
.meas dc ratio_err_pct param='100*(iout_ua/(4*iref_ua) - 1)'
.meas dc ratio_err_abs_pct param='abs(ratio_err_pct)'
.meas dc ratio_err_mid_pct param='100*(iout_mid_ua/(4*iref_ua) - 1)'
.meas dc ratio_err_mid_abs_pct param='abs(ratio_err_mid_pct)'

.end
