* inv_ref_tran: fanout-of-four delay and energy of inv_ref

* Stages, from the ideal pulse:
* - xshape turns the 20 ps ideal edge into a real one. It drives the DUT and three more inv_ref,
*   so the DUT input has the slope of a fanout-of-four stage.
* - xdut has its own supply vdut, so its supply energy is measured alone.
* - xload1 to xload4 are the fanout of four. Each drives four inv_ref of its own, so the loads
*   switch with a realistic slope and their Miller charge is part of the DUT load.
* The run is one input period and ends in its starting state. thruvo.measure reads tran.txt and
* prints the delays at VDD/2 from a to y, the 10% to 90% output slews and the energy per transition.

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)

* input shaping, fanout of four
xshape in a vdd 0 inv_ref
xside1 a side1 vdd 0 inv_ref
xside2 a side2 vdd 0 inv_ref
xside3 a side3 vdd 0 inv_ref

* device under test
xdut a y vdut 0 inv_ref

* fanout of four
xload1 y load1 vdd 0 inv_ref
xload2 y load2 vdd 0 inv_ref
xload3 y load3 vdd 0 inv_ref
xload4 y load4 vdd 0 inv_ref

* fanout of four on each load
xfar11 load1 far11 vdd 0 inv_ref
xfar12 load1 far12 vdd 0 inv_ref
xfar13 load1 far13 vdd 0 inv_ref
xfar14 load1 far14 vdd 0 inv_ref
xfar21 load2 far21 vdd 0 inv_ref
xfar22 load2 far22 vdd 0 inv_ref
xfar23 load2 far23 vdd 0 inv_ref
xfar24 load2 far24 vdd 0 inv_ref
xfar31 load3 far31 vdd 0 inv_ref
xfar32 load3 far32 vdd 0 inv_ref
xfar33 load3 far33 vdd 0 inv_ref
xfar34 load3 far34 vdd 0 inv_ref
xfar41 load4 far41 vdd 0 inv_ref
xfar42 load4 far42 vdd 0 inv_ref
xfar43 load4 far43 vdd 0 inv_ref
xfar44 load4 far44 vdd 0 inv_ref

* fixed end time and largest step
.tran 0.5p 1n 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata tran.txt v(a) v(y) v(vdut) i(vdut)
.endc
.end
