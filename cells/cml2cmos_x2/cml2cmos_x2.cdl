* cml2cmos_x2: CML in, CMOS out, Y = A for legal inputs (A ^ A_N), with twice the drive of cml2cmos_x1
* A CML low level sits above any inverter threshold, so a gain stage comes first:
* a pair with a PMOS current-mirror load turns A, A_N into MID, a level near the
* rails, and an output inverter drawn in the cell restores it to full swing into 20 fF.
* MID is low when A is high, so Y follows A.
* The mirror has a current gain of 2, XM4 twice XM3, so MID rises on twice the current
* of XM1's side, and the pair is the x1 pair of 4 um, which halves A's load against the
* x1 stage scaled to the tail; of the four gain stages tried on the schematic, this one
* gave the best rate and delay at ss (cml2cmos_x2 note, section Gain-stage trials).
* The tail is twice the x1 tail, about 400 uA on the same VBN. The output inverter has
* 1.5 um fingers, since a 3 um PMOS finger does not fit between the n-well edge and the
* VDD rail.

.SUBCKT cml2cmos_x2 A A_N Y VBN VDD VSS
XM1 D1 A_N TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 MID A TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 D1 D1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM4 MID D1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24 m=1
XMON Y MID VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
XMOP Y MID VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 m=1
.ENDS cml2cmos_x2
