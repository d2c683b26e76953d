* cmos2cml_x2_tran: swing of each output on each edge, tail current, delay and skew of cmos2cml_x2

* Stages, from the ideal pulse:
* - xdrive, the kit's sg13g2_inv_4, turns the 20 ps ideal edge into a CMOS edge at a.
*   An inv_ref would bind the cell's rate on its own. The pulse is inverted, so a is high
*   from 0.6 to 2.6 ns. Each state lasts 2 ns, so that the outputs and VBN have settled
*   before each reading (cmlbias, section Window and settling).
* - xdut has its own supply vdut, so its supply current is measured alone.
* - Y and Y_N drive the inputs of xload1 and xload2, two cmlbuf_x1.
* - VBN comes from cmlbias on IREF = 50 uA and feeds every tail.
* thruvo.measure reads tran.txt and prints the swing of each output on each edge, the
* supply current of the cell in each state, the delay of each edge and the skew of the
* splitter's outputs, AT against AN, on each edge.

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vin in 0 pulse({vdd} 0 600p 20p 20p 1980p 4n)

* bias
iref vdd iref 50u
* 100 MOhm to ground, 5 nA of IREF, as an instrument's source has: with the ideal source
* alone every operating point at ss logged a singular matrix at IREF (cmlbias, section A
* hazard for every deck)
riref iref 0 100meg
xbias iref vbn swref vdd 0 cmlbias

* CMOS driver
xdrive a in vdd 0 sg13g2_inv_4

* device under test
xdut a y y_n vbn vdut 0 cmos2cml_x2

* two cmlbuf_x1 as load
xload1 y y_n z1 z1_n vbn vdd 0 cmlbuf_x1
xload2 y y_n z2 z2_n vbn vdd 0 cmlbuf_x1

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
