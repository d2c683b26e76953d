* inv_ref: reference inverter, Y = !A
* Sized as the output stage of cml2cmos_x1. The threshold is near VDD/2 at tt and ss.

.SUBCKT inv_ref A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
.ENDS inv_ref
