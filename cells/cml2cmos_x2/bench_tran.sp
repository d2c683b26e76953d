* cml2cmos_x2_tran: levels of MID in each state and delay of each edge of cml2cmos_x2

* Stages, from the ideal pulse:
* - xsrc, a cmos2cml_x1, takes the pulse's 20 ps edges directly, as in cmlbuf_x1's
*   benches, since through an inv_ref it shrinks its lone bits at 6.4 Gb/s and ss. The
*   pulse is inverted and xsrc's outputs are crossed, so s is high from 0.6 to 2.6 ns.
*   Each state lasts 2 ns, so that MID, Y and VBN have settled before each reading.
* - xbuf, a cmlbuf_x1, makes the CML pair a and a_n, as a SerDes sends it.
* - xdut drives 20 fF on Y.
* - VBN comes from cmlbias on IREF = 50 uA and feeds every tail.
* thruvo.measure reads tran.txt and prints MID as a share of VDD in each settled state
* and the delay of each edge, as for cml2cmos_x1.

vdd vdd 0 {vdd}
vin in 0 pulse({vdd} 0 600p 20p 20p 1980p 4n)

* bias
iref vdd iref 50u
xbias iref vbn swref vdd 0 cmlbias

* CML source and buffer
xsrc in s_n s vbn vdd 0 cmos2cml_x1
xbuf s s_n a a_n vbn vdd 0 cmlbuf_x1

* device under test
xdut a a_n y vbn vdd 0 cml2cmos_x2
cload y 0 20f

* fixed end time and largest step; ngspice steps about 1e-22 s after some breakpoints,
* so time needs 17 digits to increase
.tran 1p 4.6n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
run
wrdata tran.txt v(a) v(a_n) v(xdut.mid) v(y) v(vdd)
.endc
.end
