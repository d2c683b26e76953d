* cmlbias_startup: IREF and VDD ramp together from zero, and the x1 tail follows

* - VDD and IREF rise from zero over 1 ns, as one.
* - xtail is an x1 tail device on VBN, with its drain at half of VDD, about the tail
*   node of a CML cell, rising with it.
* thruvo.measure reads startup.txt and prints startup_ns, the time from the start of the
* ramps until the tail first carries 90% of its current at the end of the run.

.param ramp=1n
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref pwl(0 0 {ramp} 50u)
xdut iref vbn swref vdd 0 cmlbias

* one x1 tail
xtail drain vbn 0 0 sg13_lv_nmos w=24u l=0.5u ng=12 m=1
vdrain drain 0 pwl(0 0 {ramp} {vdd/2})

* the end lies past ten of VBN's time constants
.tran 10p 40n 0 10p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt i(vdrain) v(vbn) v(vdd)
.endc
.end
