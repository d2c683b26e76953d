* cmos2cml_x2: CMOS in, CML out, Y = A, Y_N = !A, twice the tail and drive of cmos2cml_x1
* A matched splitter makes the pair's gates, so that both sides switch together: S1 and
* S2 taper A up to AT, S3 makes AN from A, and the cross-coupled pair CT and CN holds AT
* and AN in step. On the schematic at ss it held 8 Gb/s with the widest margin of the
* splitters tried and half the input capacitance of a lone inverter (cmos2cml_x2,
* section Splitter trials). The tail runs from VBN (cmlbias on IREF = 50 uA, 1:8 of its
* diode) at the current density of cmos2cml_x1's tail. The loads sit over the n-well, so
* their body node is VDD. PMOS fingers are at most 1.5 um, to fit between the n-well
* edge and the VDD rail, and XM1P's 4 um is four fingers, since the kit's PCell draws no
* 1.33 um finger.

.SUBCKT cmos2cml_x2 A Y Y_N VBN VDD VSS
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
.ENDS cmos2cml_x2
