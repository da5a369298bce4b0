* deliberate test bug: drain nets D1 and D2 swapped between M1 and M2
.subckt pair_id_test D1 D2 G1 G2 S VSS
*.PININFO D1:B D2:B G1:I G2:I S:B VSS:B
MMD1 S VSS S VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
MM1 D2 G1 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
MM2 D1 G2 S VSS sg13_lv_nmos w=8u l=1u ng=4 m=1
MMD2 S VSS S VSS sg13_lv_nmos w=4u l=1u ng=2 m=1
.ends
