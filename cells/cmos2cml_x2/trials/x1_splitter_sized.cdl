* cmos2cml_x1 with splitter S3W of cmos2cml_x2 in place of its inverter, every splitter
* device at half its x2 width, so that it drives the x1 pair as S3W drives the x2 one

.SUBCKT cmos2cml_x1_s3w A Y Y_N VBN VDD VSS
XM1N A1 A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1P A1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM2N AT A1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XM2P AT A1 VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 m=1
XM3N AN A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XM3P AN A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCTN AN AT VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XMCTP AN AT VDD VDD sg13_lv_pmos w=0.375u l=0.13u ng=1 m=1
XMCNN AT AN VSS VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
XMCNP AT AN VDD VDD sg13_lv_pmos w=0.375u l=0.13u ng=1 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12 m=1
XRY VDD Y VDD rppd w=0.5u l=3.3u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=3.3u b=0 m=1
.ENDS cmos2cml_x1_s3w

* The same splitter at the sizes drawn in cmos2cml_x1: the cross-coupled pmos at 0.38 um,
* the nearest width on the kit's 10 nm finger grid
.SUBCKT cmos2cml_x1_s3w_drawn A Y Y_N VBN VDD VSS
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
.ENDS cmos2cml_x1_s3w_drawn
