cap_ratio: ratio error of CA against CB in caparray_test

* Sign convention: ratio_err_pct = 100 (CA/CB - 1), so a positive value means
* CA is the larger capacitor.

* The top plates are the sensitive ones, so they sit at AC ground in 0 V
* sources that read the currents, as at an amplifier's summing node. Both
* bottom plates are driven from equal sources and their wiring to ground
* is not seen.
Vba ba 0 dc 0 ac 1
Vbb bb 0 dc 0 ac 1
Vta ta 0 0
Vtb tb 0 0
Hta sense_a 0 Vta 1
Htb sense_b 0 Vtb 1
Xdut ta ba tb bb 0 caparray_test

* Second copy driven the other way round, top plates driven and bottom
* plates grounded, where every capacitance of the top-plate wiring adds in
Vta_top top_a 0 dc 0 ac 1
Vtb_top top_b 0 dc 0 ac 1
Hta_top sense_top_a 0 Vta_top 1
Htb_top sense_top_b 0 Vtb_top 1
Xalt top_a 0 top_b 0 0 caparray_test

* ngspice saves only the vectors that the measures name, and it does not
* see the nodes inside vm(), so they are saved here.
.save v(sense_a) v(sense_b) v(sense_top_a) v(sense_top_b)
.ac lin 3 0.5meg 1.5meg
.meas ac ia find vm(sense_a) at=1meg
.meas ac ib find vm(sense_b) at=1meg
.meas ac ia_top find vm(sense_top_a) at=1meg
.meas ac ib_top find vm(sense_top_b) at=1meg
.meas ac ca_ff param='ia/(6.283185307179586e6)*1e15'
.meas ac cb_ff param='ib/(6.283185307179586e6)*1e15'
.meas ac ratio_err_pct param='100*(ia/ib-1)'
.meas ac ratio_err_abs_pct param='abs(ratio_err_pct)'
.meas ac topdrive_err_pct param='100*(ia_top/ib_top-1)'
.meas ac topdrive_err_abs_pct param='abs(topdrive_err_pct)'

.end
