* cmos2cml_x1: CMOS in, CML out, Y = A, Y_N = !A
* The splitter S3W of cmos2cml_x2 at half its size makes AT and AN from A: two inverters
* make AT, one inverter makes AN, and a small cross-coupled pair holds them apart, so that
* both halves of the pair switch together. AT switches the pair's Y_N side and AN its Y
* side, so the pair steers the whole tail into one load. The tail runs from VBN (cmlbias
* on IREF = 50 uA) and keeps its saturation voltage under 0.25 V at ss. The loads sit over
* the n-well, so their body node is VDD. No pmos finger is wider than 1.5 um, the most
* that fits between the n-well edge and the VDD rail, and the cross-coupled pmos are
* 0.38 um, S3W's 0.375 um on the kit's 10 nm grid.

.SUBCKT cmos2cml_x1 A Y Y_N VBN VDD VSS
XM1N A1 A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1P A1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM2N AT A1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XM2P AT A1 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 m=1
XM3N AN A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XM3P AN A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCTN AN AT VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XMCTP AN AT VDD VDD sg13_lv_pmos w=0.38u l=0.13u ng=1 m=1
XMCNN AT AN VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XMCNP AT AN VDD VDD sg13_lv_pmos w=0.38u l=0.13u ng=1 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12 m=1
XRY VDD Y VDD rppd w=0.5u l=3.3u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=3.3u b=0 m=1
.ENDS cmos2cml_x1
