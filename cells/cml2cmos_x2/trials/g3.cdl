* G3: push-pull stage, a pair with two PMOS diode loads. XP3 mirrors D1 and sources into
* MID; XP4 mirrors D2 into the NMOS diode XN1, which XN2 mirrors and sinks from MID. Both
* edges of MID get the tail current, and the pair's drains stay off MID.

.SUBCKT cml2cmos_x2 A A_N Y VBN VDD VSS
XM1 D1 A_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM2 D2 A TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XP1 D1 D1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XP2 D2 D2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XP3 MID D1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XP4 X D2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XN1 X X VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XN2 MID X VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XMON Y MID VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMOP Y MID VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
.ENDS cml2cmos_x2
