** three-finger quad device and a two-finger mirror
.subckt pair OUT IN TAIL BIAS VSS
XM1 OUT IN TAIL VSS sg13_lv_nmos w=6u l=1u ng=3 m=1 rfmode=1
XMT TAIL BIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMP OUT BIAS OUT OUT sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XR1 OUT VSS VSS rppd w=2e-6 l=7.47e-6 m=1 b=0
*.matched pair mos M1
.ends
