* G4: the mirror with a current gain of 2, XM4 twice XM3, on a 4 um pair. MID's rise
* gets twice the current of the pair's side, and the smaller pair halves A's load.
* Output stage: an inverter of 3 um and 4.5 um, one and a half times G1's.

.SUBCKT cml2cmos_x2 A A_N Y VBN VDD VSS
XM1 D1 A_N TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 MID A TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 D1 D1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM4 MID D1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XMON Y MID VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XMOP Y MID VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 m=1
.ENDS cml2cmos_x2
