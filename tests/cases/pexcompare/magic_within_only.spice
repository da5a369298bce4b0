* deliberate test bug: Magic's only capacitor joins two pieces of VSS
.subckt squarer INP INN OUTP OUTN IBIAS VDD VSS
Cw0 VSS__label0xn0 VSS__label0xn1 1e-14
.ends squarer
