* ook testbench deck, control block of benches/ook.sch and its stimulus, first pulse at 5n
.include cells.spice
xdut INP INN OUTP OUTN IBIAS VDD 0 squarer
xstim INP INN ook_source
.control
set wr_singlescale
set wr_vecnames
let bits = 1
let step = 1/(20*4e9)
let stop = 5n + (bits - 1)*1u + 5n
tran $&step $&stop 0 $&step
let vout = v(outp) - v(outn)
wrdata ook.txt vout i(vdd) i(vref)
.endc
.subckt ook_source INP INN
.param fc=4e9 ton=5n tw=1n tbit=1u tedge=1p
.param vpk=33.78m unit_peak=0.5226419
.ends
.end
