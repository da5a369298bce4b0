* deliberate test bug: extracted without wiring
.subckt squarer INP INN OUTP OUTN IBIAS VDD VSS
X0 OUTN GP__label1xt0 TAIL VSS sg13_lv_nmos w=10u l=1u rfmode=1
.ends
