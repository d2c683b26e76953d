* cmos2cml_x1_tran: swing of each output on each edge, tail current and delay of cmos2cml_x1

* Stages, from the ideal pulse:
* - xshape, an inv_ref, turns the 20 ps ideal edge into a CMOS edge at a. The pulse is
*   inverted, so a is high from 0.6 to 2.6 ns. Each state lasts 2 ns, so that the
*   outputs and VBN have settled before each reading (doc/cmlbias.rst).
* - xdut has its own supply vdut, so its supply current is measured alone.
* - Y and Y_N drive the inputs of xload, a cmlbuf_x1.
* - VBN comes from cmlbias on IREF = 50 uA and feeds both tails.
* thruvo.measure reads tran.txt and prints the swing of each output on each edge, the
* supply current of the cell in each state, the delay of each edge and the skew of the
* splitter's AT against its AN on each edge.

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vin in 0 pulse({vdd} 0 600p 20p 20p 1980p 4n)

* bias
iref vdd iref 50u
xbias iref vbn swref vdd 0 cmlbias

* input shaping
xshape in a vdd 0 inv_ref

* device under test
xdut a y y_n vbn vdut 0 cmos2cml_x1

* one cmlbuf_x1 as load
xload y y_n z z_n vbn vdd 0 cmlbuf_x1

* fixed end time and largest step
.tran 1p 4.6n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice steps about 1e-22 s after some breakpoints, so time needs 17 digits to increase
set numdgt=17
run
wrdata tran.txt v(a) v(y) v(y_n) v(xdut.at) v(xdut.an) v(vdut) i(vdut)
.endc
.end
