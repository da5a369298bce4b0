* burst testbench deck, control block of benches/burst.sch with the step set to the synthetic waveforms' 0.2 ns
.include cells.spice
.param vp=0.03 freq=4.2e9 ton=5n toff=60n
.control
set wr_singlescale
set wr_vecnames
let step = 0.2n
tran $&step 115n 0 $&step
let vout = v(outp) - v(outn)
wrdata burst.txt vout i(vdd) i(vref)
.endc
.end
