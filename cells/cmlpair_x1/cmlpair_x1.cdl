* cmlpair_x1: cmos2cml_x1 with cml2cmos_x1 abutted to its right, CMOS in and out, Y = A
* The abutment array of the row template's converter pair (architecture, Cell row):
* the two cells share their rails and the VBN strip by abutment, and cml2cmos_x1
* takes cmos2cml_x1's outputs on tracks P and N at their common edge.

.SUBCKT cmlpair_x1 A Y VBN VDD VSS
XTRANSMIT A CML CML_N VBN VDD VSS cmos2cml_x1
XRECEIVE CML CML_N Y VBN VDD VSS cml2cmos_x1
.ENDS cmlpair_x1
