res_ratio: resistance ratio of the matched rppd resistors RA and RB in resarray_test

* Sign convention: ratio_err_pct is 100*(RA/RB - 1), so a positive value
* means RA came out the larger one.

* Both resistors carry the same 10 uA into A1 and B1, and their second
* terminals sit on VSS with the ring.
Ia 0 a1 10u
Ib 0 b1 10u

* device under test
Xdut a1 0 b1 0 0 resarray_test

* ratio
* The sweep runs on a spare source, so both currents stay exactly 10 uA.
Vstep step 0 0
.dc Vstep 0 1 1
.meas dc va find v(a1) at=1
.meas dc vb find v(b1) at=1
.meas dc ra_kohm param='va/10u/1k'
.meas dc rb_kohm param='vb/10u/1k'
.meas dc ratio_err_pct param='100*(va/vb-1)'
.meas dc ratio_err_abs_pct param='abs(ratio_err_pct)'

.end
