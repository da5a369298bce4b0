# Quad of the netlist cases, in the form of cells/squarer/sizes.toml
[quad]
names = ["M1", "M2", "M3", "M4"]
device = "sg13_lv_nmos"
rfmode = 1
w_um = 40
l_um = 1
ng = 8
