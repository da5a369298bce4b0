* cw testbench deck, control block of benches/cw.sch with the tone step set to the synthetic waveforms' 0.2 ns
.include cells.spice
.control
set wr_singlescale
set wr_vecnames

* zero input
alterparam vp=0
reset
tran 0.1n 100n 80n 0.1n
let vout = v(outp) - v(outn)
wrdata cw_zero.txt vout i(vdd) i(vref)

* 3.1 GHz
alterparam vp=0.03
alterparam freq=3.1e9
reset
let step = 0.2n
tran $&step 100n 80n $&step
let vout = v(outp) - v(outn)
wrdata cw_3g1.txt vout i(vdd) i(vref)

* 4.2 GHz
alterparam freq=4.2e9
reset
let step = 0.2n
tran $&step 100n 80n $&step
let vout = v(outp) - v(outn)
wrdata cw_4g2.txt vout i(vdd) i(vref)

* 5.3 GHz
alterparam freq=5.3e9
reset
let step = 0.2n
tran $&step 100n 80n $&step
let vout = v(outp) - v(outn)
wrdata cw_5g3.txt vout i(vdd) i(vref)
.endc
.end
