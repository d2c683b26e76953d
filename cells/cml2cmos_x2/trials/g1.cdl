* G1: the x1 gain stage scaled to the 400 uA tail, a pair with a PMOS current-mirror load
* Output stage: an inverter of twice inv_ref's widths for 20 fF.

.SUBCKT cml2cmos_x2 A A_N Y VBN VDD VSS
XM1 D1 A_N TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM2 MID A TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM3 D1 D1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM4 MID D1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XMON Y MID VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMOP Y MID VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
.ENDS cml2cmos_x2
