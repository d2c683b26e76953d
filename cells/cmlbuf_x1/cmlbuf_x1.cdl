* cmlbuf_x1: CML in, CML out, Y = A and Y_N = !A for legal inputs (A ^ A_N)
* A 4 um pair steers the tail into one of two rppd loads near 1.9 kOhm. The tail is the
* x1 tail of the converters, about 200 uA from VBN (a 1:4 mirror of IREF = 50 uA), and
* keeps its saturation voltage under 0.25 V at ss. The loads sit over the n-well, so
* their body node is VDD.

.SUBCKT cmlbuf_x1 A A_N Y Y_N VBN VDD VSS
XMA Y_N A TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMB Y A_N TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMT TAIL VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12 m=1
XRY VDD Y VDD rppd w=0.5u l=3.5u b=0 m=1
XRYN VDD Y_N VDD rppd w=0.5u l=3.5u b=0 m=1
.ENDS cmlbuf_x1
