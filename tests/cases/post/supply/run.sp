* supply testbench deck, control block of benches/supply.sch with the tone step set to the synthetic waveforms' 0.2 ns
.include cells.spice
.control
set wr_singlescale
set wr_vecnames

* zero input
alterparam vp=0
reset
tran 0.1n 100n 80n 0.1n
let vout = v(outp) - v(outn)
wrdata supply_zero.txt vout i(vdd) i(vref)

* 30 mV, 4.2 GHz
alterparam vp=0.03
alterparam freq=4.2e9
reset
let step = 0.2n
tran $&step 100n 80n $&step
let vout = v(outp) - v(outn)
wrdata supply_4g2.txt vout i(vdd) i(vref)
.endc
.end
