* Splitter trials of cmos2cml_x2, each on the x2 pair, tail and loads
* AT is the splitter's true output, on the gate of XMA (Y_N side), and AN its complement,
* on the gate of XMB (Y side). In S0, A itself is AT.

* S0: one inverter makes AN, A drives XMA directly (the x1 way at x2 size)
.SUBCKT cmos2cml_x2_s0 A Y Y_N VBN VDD VSS
XMIN AN A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMIP AN A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 m=1
XMA Y_N A TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2_s0

* S1: two inverters make AT, an always-on transmission gate and one inverter make AN
.SUBCKT cmos2cml_x2_s1 A Y Y_N VBN VDD VSS
XM1N A1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM1P A1 A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XM2N AT A1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM2P AT A1 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=6 m=1
XMGN A2 VDD A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMGP A2 VSS A VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XM3N AN A2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XM3P AN A2 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=6 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2_s1

* S2: two inverters make AT and one smaller inverter AN, a cross-coupled pair between them
.SUBCKT cmos2cml_x2_s2 A Y Y_N VBN VDD VSS
XM1N A1 A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XM1P A1 A VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 m=1
XM2N AT A1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM2P AT A1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XM3N AN A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM3P AN A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XMCTN AN AT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCTP AN AT VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMCNN AT AN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCNP AT AN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2_s2

* S2W: S2 with a cross-coupled pair of half the width
.SUBCKT cmos2cml_x2_s2w A Y Y_N VBN VDD VSS
XM1N A1 A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XM1P A1 A VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 m=1
XM2N AT A1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM2P AT A1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XM3N AN A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM3P AN A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XMCTN AN AT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCTP AN AT VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMCNN AT AN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCNP AT AN VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMA Y_N AT TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2_s2w
