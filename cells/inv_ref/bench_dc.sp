* inv_ref_dc: transfer curve of inv_ref

* The sweep writes v(a), v(y) and the supply. thruvo.measure reads vtc.txt and prints
* vm_ratio (where v(y) = v(a), over VDD) and gain (greatest |dv(y)/dv(a)|).

xdut a y vdd 0 inv_ref
vdd vdd 0 {vdd}
va a 0 0
.dc va 0 {vdd} 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata vtc.txt v(a) v(y) v(vdd)
.endc
.end
