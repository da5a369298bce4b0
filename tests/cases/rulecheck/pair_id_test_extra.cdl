* deliberate test bug: a device M3 that the layout does not hold is added to the schematic and to the group
.subckt pair_id_test D1 D2 G1 G2 S VSS
*.PININFO D1:B D2:B G1:I G2:I S:B VSS:B
MMD1 S VSS S VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
MM1 D1 G1 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
MM2 D2 G2 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
MM3 D1 G2 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
MMD2 S VSS S VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
**** begin user architecture code
*.matched pair mos M1 M2 M3
**** end user architecture code
.ends
