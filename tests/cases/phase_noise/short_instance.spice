* small.spice with a tail device of three nets, for the tests of the noise-source finder
.subckt cell p n g vdd vss
xc1 p a cap_cmim w=2u l=2u m=1
xm a g n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt wilo_osc VDD VSS EN IBIAS D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN
XMN1A OUTP OUTN TAIL VSS sg13_lv_nmos w=9u l=0.13u ng=3 m=1
XMN1B OUTP OUTN TAIL VSS sg13_lv_nmos w=9u l=0.13u ng=3 m=1
XMN2 OUTN OUTP TAIL VSS sg13_lv_nmos
+ w=18u l=0.13u ng=6 m=1
XMT TAIL IBIAS VSS sg13_lv_nmos w=40u l=0.5u ng=8 m=1
XC1 OUTP OUTN D0 VDD VSS cell
XC2 OUTP OUTN D0 VDD VSS cell
R1 OUTP mid 5 tc1=0.003
XMC VSS EN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
