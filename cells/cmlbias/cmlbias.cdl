* cmlbias: VBN for every x1 tail from IREF = 50 uA, and SWREF, the CML swing at DC
* IREF enters the diode-connected XMREF through XRI, so that the pad's pin and the VBN
* strip are two nets. XMREF has three of the x1 tail's 12 fingers, each 1.97 um wide
* in place of 2 um: the 1.5% more current centres the tail row's band between a tail
* node of 0.25 V and of 0.6 V at tt and ss (doc/cmlbias.rst). XMC, a 90 um2 gate on
* VSS, holds VBN against the kicks of the tails. The replica is a quarter of an x1
* tail and of a cmlbuf_x1 pair device under four cmlbuf_x1 loads in series, so that
* VDD - SWREF is the swing of a cmlbuf_x1 output. The loads and XRI sit over the
* n-well, so their body node is VDD.

.SUBCKT cmlbias IREF VBN SWREF VDD VSS
XRI IREF VBN VDD rppd w=0.5u l=1u b=0 m=1
XMREF VBN VBN VSS VSS sg13_lv_nmos w=5.91u l=0.5u ng=3 m=1
XMC VSS VBN VSS VSS sg13_lv_nmos w=18u l=5u ng=6 m=1
XMRT RT VBN VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XMRP SWREF VDD RT VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRL1 VDD L1 VDD rppd w=0.5u l=3.5u b=0 m=1
XRL2 L1 L2 VDD rppd w=0.5u l=3.5u b=0 m=1
XRL3 L2 L3 VDD rppd w=0.5u l=3.5u b=0 m=1
XRL4 L3 SWREF VDD rppd w=0.5u l=3.5u b=0 m=1
.ENDS cmlbias
