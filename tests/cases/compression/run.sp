* compression testbench deck, control block of benches/compression.sch at 0.1 ns, written by plant() of tests/test_compression.py
.include cells.spice
.param vp=0 freq=4.2e9
.control
set wr_singlescale
set wr_vecnames
alterparam vp=0
reset
tran 0.1n 50n 40n 0.1n
let vout = v(outp) - v(outn)
wrdata compression_zero.txt vout i(vdd) i(vref)

alterparam vp=0.00502973372
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m45.txt vout i(vdd) i(vref)

alterparam vp=0.00710468772
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m42.txt vout i(vdd) i(vref)

alterparam vp=0.0100356381
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m39.txt vout i(vdd) i(vref)

alterparam vp=0.0894427191
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m20.txt vout i(vdd) i(vref)

alterparam vp=0.100356381
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m19.txt vout i(vdd) i(vref)

alterparam vp=0.112601712
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m18.txt vout i(vdd) i(vref)

alterparam vp=0.126341199
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m17.txt vout i(vdd) i(vref)

alterparam vp=0.141757157
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m16.txt vout i(vdd) i(vref)

alterparam vp=0.159054146
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m15.txt vout i(vdd) i(vref)

alterparam vp=0.178461687
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m14.txt vout i(vdd) i(vref)

alterparam vp=0.200237306
reset
let step = 0.1n
tran $&step 50n 40n $&step
let vout = v(outp) - v(outn)
wrdata compression_m13.txt vout i(vdd) i(vref)
.endc
.end
