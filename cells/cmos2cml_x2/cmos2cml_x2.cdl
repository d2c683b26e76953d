* cmos2cml_x2: CMOS in, CML out, Y = A, Y_N = !A, twice the tail and drive of cmos2cml_x1
* The internal inverter makes AN. A switches the pair's Y_N side directly and AN its
* Y side, as in cmos2cml_x1: on the schematic this beat both splitters tried in rate at
* ss and in delay (cmos2cml_x2, section Splitter trials). The tail runs from VBN
* (cmlbias on IREF = 50 uA, 1:8 of its diode) at the current density of cmos2cml_x1's
* tail, whose saturation voltage is 0.23 V at ss. The loads sit over the n-well, so
* their body node is VDD. XMIP has four 1.5 um fingers, since a 3 um finger does not
* fit between the n-well edge and the VDD rail.

.SUBCKT cmos2cml_x2 A Y Y_N VBN VDD VSS
XMIN AN A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMIP AN A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 m=1
XMA Y_N A TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB Y AN TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XRY VDD Y VDD rppd w=0.5u l=1.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=1.5u b=0 m=1
.ENDS cmos2cml_x2
