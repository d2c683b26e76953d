* cml2cmos_x2 gain-stage trial: MID's levels and edges, delay, supply current and A's charge

* Stages, from the ideal pulse, as the cell's benches drive it:
* - xshape, an inv_ref, turns the 20 ps ideal edge into a CMOS edge at ain, high from
*   0.6 to 2.6 ns. Each state lasts 2 ns, so that MID, Y and VBN settle before each reading.
* - xsrc, a cmos2cml_x1, then xbuf, a cmlbuf_x1, make the CML pair a and a_n, as a SerDes
*   sends it, so that the source does not bind below 8 Gb/s.
* - vsense and vsense_n carry the charge into A and A_N, and vdut the cell's supply.
* - xdut drives 20 fF on Y. run.py puts zero-volt sources vup and vdown into xdut between
*   MID and the drains of its PMOS and NMOS on MID, so that the current into MID is read.
* - VBN comes from cmlbias on IREF = 50 uA and feeds every tail.

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vin in 0 pulse({vdd} 0 600p 20p 20p 1980p 4n)

* bias
iref vdd iref 50u
xbias iref vbn swref vdd 0 cmlbias

* input shaping
xshape in ain vdd 0 inv_ref

* CML source and buffer
xsrc ain s s_n vbn vdd 0 cmos2cml_x1
xbuf s s_n b b_n vbn vdd 0 cmlbuf_x1
vsense b a 0
vsense_n b_n a_n 0

* device under test
xdut a a_n y vbn vdut 0 cml2cmos_x2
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
wrdata tran.txt v(a) v(a_n) v(xdut.mid) v(y) v(vdut) i(vdut) i(vsense) i(v.xdut.vup) i(v.xdut.vdown)
.endc
.end
