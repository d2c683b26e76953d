* inv_ref_dc: transfer curve of inv_ref

xdut a y vdd 0 inv_ref
vdd vdd 0 {vdd}
va a 0 0
.dc va 0 {vdd} 1m

.control
run
wrdata vtc.txt v(y)
meas dc vm when v(y)=v(a)
.endc
.end
