* wilo_mirror_l with a resistor in the source of M2
.subckt wilo_mirror_l IREF IOUT VCAS VSS
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM3 IREF VCAS X1 VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM4 IOUT VCAS X2 VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=16
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XM1 X1 IREF VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XM2 X2 IREF S2 VSS sg13_lv_nmos w=10u l=1u ng=2 m=16
RS2 S2 VSS 0.5
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
.ends
