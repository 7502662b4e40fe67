* wilo_mirror_l with a resistor in the source of M2
.subckt wilo_mirror_l IREF IOUT VSS
XR1 IREF G VSS rppd w=1u l=10u m=1 b=0
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM3 G IREF X1 VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XM4 IOUT IREF X2 VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=16
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XM1 X1 G VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XM2 X2 G S2 VSS sg13_lv_nmos w=10u l=1u ng=2 m=16
RS2 S2 VSS 0.5
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
.ends
