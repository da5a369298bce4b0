* law testbench deck, control block of benches/law.sch with the tone step set to the synthetic waveforms' 0.2 ns
.include cells.spice
.control
set wr_singlescale
set wr_vecnames

* zero input
alterparam vp=0
reset
tran 0.1n 100n 80n 0.1n
let vout = v(outp) - v(outn)
wrdata law_zero.txt vout i(vdd) i(vref)

* 15 mV
alterparam vp=0.015
alterparam freq=4.2e9
reset
let step = 0.2n
tran $&step 100n 80n $&step
let vout = v(outp) - v(outn)
wrdata law_15.txt vout i(vdd) i(vref)

* 30 mV
alterparam vp=0.03
alterparam freq=4.2e9
reset
let step = 0.2n
tran $&step 100n 80n $&step
let vout = v(outp) - v(outn)
wrdata law_30.txt vout i(vdd) i(vref)
.endc
.end
