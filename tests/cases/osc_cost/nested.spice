* Two levels of cells with m and ng, written here for the device count
.subckt leaf A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XM2 A B VSS VSS sg13_hv_pmos w=1u l=0.45u ng=1 m=3
C1 A B 1f
XC1 A B cap_cmim w=1u l=1u m=1
.ends
.subckt middle A B VSS
X1 A B VSS leaf
X2 A B VSS leaf m=2
XM3 A B VSS VSS sg13_lv_pmos w=2u l=0.13u ng=4 m=1
.ends
.subckt top A B VSS
XA A B VSS middle
XB A B VSS leaf
.ends
