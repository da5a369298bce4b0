v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=INP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=INN dir=out}
T {INP} 55 -26 0 1 0.2 0.2 {}
T {INN} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 -6 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
