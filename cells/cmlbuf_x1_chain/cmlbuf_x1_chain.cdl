* cmlbuf_x1_chain: cmlbias with two cmlbuf_x1 abutted to its right, Y = A
* The abutment array of the row template's CML chain (architecture, Cell row): the
* three cells share their rails and the VBN strip by abutment, and the second stage
* takes the first stage's outputs on tracks P and N at their common edge. cmlbias
* makes VBN from IREF for both tails.

.SUBCKT cmlbuf_x1_chain A A_N Y Y_N IREF VBN SWREF VDD VSS
XBIAS IREF VBN SWREF VDD VSS cmlbias
XSTAGE1 A A_N MID MID_N VBN VDD VSS cmlbuf_x1
XSTAGE2 MID MID_N Y Y_N VBN VDD VSS cmlbuf_x1
.ENDS cmlbuf_x1_chain
