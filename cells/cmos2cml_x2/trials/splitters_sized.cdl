* Sized splitter trials of cmos2cml_x2 on the x2 pair, tail and loads, nets as in splitters.cdl
* Sizes come from a small sweep of the transient bench, aiming at skew under 5 ps at tt and ss.

* S3: two inverters tapered by about three make AT, one slower inverter AN, a 1/1.5u cross-coupled pair
.SUBCKT cmos2cml_x2_s3 A Y Y_N VBN VDD VSS
XM1N A1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM1P A1 A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=3 m=1
XM2N AT A1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM2P AT A1 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=6 m=1
XM3N AN A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM3P AN A VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=3 m=1
XMCTN AN AT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCTP AN AT VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMCNN AT AN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCNP AT AN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2_s3

* S3W: S3 with a cross-coupled pair of half the width and AN's inverter resized to match
.SUBCKT cmos2cml_x2_s3w A Y Y_N VBN VDD VSS
XM1N A1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM1P A1 A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=3 m=1
XM2N AT A1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM2P AT A1 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=6 m=1
XM3N AN A VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
XM3P AN A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XMCTN AN AT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCTP AN AT VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMCNN AT AN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCNP AT AN VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2_s3w

* S4: two inverters tapered by three make AT, an always-on transmission gate and one inverter AN
.SUBCKT cmos2cml_x2_s4 A Y Y_N VBN VDD VSS
XM1N A1 A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM1P A1 A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XM2N AT A1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
XM2P AT A1 VDD VDD sg13_lv_pmos w=6.75u l=0.13u ng=5 m=1
XMGN A2 VDD A VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
XMGP A2 VSS A VDD sg13_lv_pmos w=2.25u l=0.13u ng=2 m=1
XM3N AN A2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=3 m=1
XM3P AN A2 VDD VDD sg13_lv_pmos w=6.75u l=0.13u ng=5 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2_s4

* S5: an always-on transmission gate makes AT and one inverter AN, each one step from A
.SUBCKT cmos2cml_x2_s5 A Y Y_N VBN VDD VSS
XMGN AT VDD A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMGP AT VSS A VDD sg13_lv_pmos w=6u l=0.13u ng=4 m=1
XM3N AN A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM3P AN A VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2_s5

* S3D: S3W as drawn, XM1P's 4 um in four 1 um fingers, since the kit's PCell draws no
* 1.33 um finger
.SUBCKT cmos2cml_x2_s3d A Y Y_N VBN VDD VSS
XM1N A1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM1P A1 A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 m=1
XM2N AT A1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM2P AT A1 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=6 m=1
XM3N AN A VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
XM3P AN A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XMCTN AN AT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCTP AN AT VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMCNN AT AN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCNP AT AN VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2_s3d
