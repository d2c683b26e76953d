* cml2cmos_x2 gain-stage trial: PRBS7 at five rates, judged by thruvo.rate's picks

* Stages as in tran.sp: vin carries the complement of the pattern, xshape (inv_ref) turns
* it into CMOS edges at ain, xsrc (cmos2cml_x1) and xbuf (cmlbuf_x1) make the CML pair,
* and xdut drives 20 fF on Y. VBN comes from cmlbias on IREF = 50 uA. Each rate is one
* tran of 127 + 2 x 6 bits; the largest step is a 50th of the bit.

.param rate=4
.param ui={1n/rate}
.param edge=20p

vdd vdd 0 {vdd}

* bias
iref vdd iref 50u
xbias iref vbn swref vdd 0 cmlbias

* pattern
* source

* input shaping
xshape in ain vdd 0 inv_ref

* CML source and buffer
xsrc ain s s_n vbn vdd 0 cmos2cml_x1
xbuf s s_n a a_n vbn vdd 0 cmlbuf_x1

* device under test
xdut a a_n y vbn vdd 0 cml2cmos_x2
cload y 0 20f

* ngspice steps about 1e-22 s after some breakpoints, so time needs 17 digits to increase
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
foreach rate 4 5 6.4 8 10
  alterparam rate = $rate
  reset
  let stop = 139n/$rate
  let step = 20p/$rate
  tran $&step $&stop 0 $&step
  wrdata rate_{$rate}.txt v(a) v(a_n) v(y) v(vdd)
  rusage time
end
.endc
.end
