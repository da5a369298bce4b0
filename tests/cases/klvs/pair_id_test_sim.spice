* deliberate test bug: simulation netlist with X-prefixed MOS lines, which the deck reads as no devices
.subckt pair_id_test D1 D2 G1 G2 S VSS
*.PININFO D1:B D2:B G1:I G2:I S:B VSS:B
XMD1 S VSS S VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
XM1 D1 G1 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
XM2 D2 G2 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
XMD2 S VSS S VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
.ends
