* wilo_pair_n_s with a resistor in the source of device A
.subckt wilo_pair_n_s DA DB GA GB S B
XA DA GA SA B sg13_lv_nmos w=10u l=0.5u ng=2 m=2
RA SA S 10
XB DB GB S B sg13_lv_nmos w=10u l=0.5u ng=2 m=2
XD1 B B B B sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XD2 B B B B sg13_lv_nmos w=10u l=0.5u ng=2 m=1
.ends
