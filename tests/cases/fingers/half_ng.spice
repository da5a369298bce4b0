.subckt pair OUT IN TAIL VSS
XM1 OUT IN TAIL VSS sg13_lv_nmos w=6u l=1u ng=2.5 m=1 rfmode=1
.ends
