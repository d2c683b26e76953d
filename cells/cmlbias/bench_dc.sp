* cmlbias_dc: current into one x1 replica tail against its drain voltage, and SWREF

* - IREF = 50 uA from the supply into the cell, as the analog pad brings it.
* - xtail is an x1 tail device, 24 um in 12 fingers, 0.5 um long, on VBN. Its drain is
*   swept from 0 to 0.7 V, past the tail node of every CML cell at tt and ss.
* - SWREF is open, as an analog pad and a voltmeter leave it.
* thruvo.measure reads dc.txt and prints tail_ua with the drain at 0.25 V and at 0.6 V,
* knee_mv, the drain voltage where the tail reaches 95% of its current at 0.6 V, and
* swref_mv, VDD - SWREF.

vdd vdd 0 {vdd}
iref vdd iref 50u
xdut iref vbn swref vdd 0 cmlbias

* one x1 tail
xtail drain vbn 0 0 sg13_lv_nmos w=24u l=0.5u ng=12 m=1
vdrain drain 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdrain 0 0.7 0.01
wrdata dc.txt i(vdrain) v(vbn) v(swref) v(vdd)
.endc
.end
