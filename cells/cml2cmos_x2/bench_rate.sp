* cml2cmos_x2_rate: PRBS7 at five rates through cml2cmos_x2, judged by thruvo.rate

* Stages, from the pattern source:
* - vin carries the complement of the pattern into xsrc, a cmos2cml_x1, whose outputs are
*   crossed, so that s carries the pattern itself. Its 20 ps edges drive xsrc directly, as
*   in cmlbuf_x1's benches, since through an inv_ref xsrc shrinks its lone bits at 6.4 Gb/s
*   and ss.
* - xbuf, a cmlbuf_x1, makes the CML pair a and a_n, so the cell's input is the pattern as
*   a SerDes sends it.
* - xdut drives 20 fF on Y.
* - VBN comes from cmlbias and feeds every tail, as in the transient bench.
* Each rate is one tran of 127 + 2 x 6 bits: the PRBS7 period with its last six bits
* before it and its first six after it, since the input arrives through two stages.
* thruvo.rate pairs A - A_N with the pattern and Y with A - A_N, finds the latency and
* samples every judged bit of Y at its centre. The source's times are expressions in
* ui, so alterparam and reset move every edge with the rate.

.param rate=4
.param ui={1n/rate}
.param edge=20p

vdd vdd 0 {vdd}

* bias
iref vdd iref 50u
xbias iref vbn swref vdd 0 cmlbias

* pattern
* PRBS7 source, written by python3 -m thruvo.rate --source cml2cmos_x2_rate; do not edit
vin in 0 pwl(0 0
+ {1*ui-edge/2} 0 {1*ui+edge/2} {vdd}
+ {2*ui-edge/2} {vdd} {2*ui+edge/2} 0
+ {3*ui-edge/2} 0 {3*ui+edge/2} {vdd}
+ {4*ui-edge/2} {vdd} {4*ui+edge/2} 0
+ {5*ui-edge/2} 0 {5*ui+edge/2} {vdd}
+ {6*ui-edge/2} {vdd} {6*ui+edge/2} 0
+ {13*ui-edge/2} 0 {13*ui+edge/2} {vdd}
+ {19*ui-edge/2} {vdd} {19*ui+edge/2} 0
+ {20*ui-edge/2} 0 {20*ui+edge/2} {vdd}
+ {25*ui-edge/2} {vdd} {25*ui+edge/2} 0
+ {27*ui-edge/2} 0 {27*ui+edge/2} {vdd}
+ {31*ui-edge/2} {vdd} {31*ui+edge/2} 0
+ {32*ui-edge/2} 0 {32*ui+edge/2} {vdd}
+ {33*ui-edge/2} {vdd} {33*ui+edge/2} 0
+ {34*ui-edge/2} 0 {34*ui+edge/2} {vdd}
+ {37*ui-edge/2} {vdd} {37*ui+edge/2} 0
+ {41*ui-edge/2} 0 {41*ui+edge/2} {vdd}
+ {43*ui-edge/2} {vdd} {43*ui+edge/2} 0
+ {44*ui-edge/2} 0 {44*ui+edge/2} {vdd}
+ {47*ui-edge/2} {vdd} {47*ui+edge/2} 0
+ {48*ui-edge/2} 0 {48*ui+edge/2} {vdd}
+ {49*ui-edge/2} {vdd} {49*ui+edge/2} 0
+ {51*ui-edge/2} 0 {51*ui+edge/2} {vdd}
+ {53*ui-edge/2} {vdd} {53*ui+edge/2} 0
+ {56*ui-edge/2} 0 {56*ui+edge/2} {vdd}
+ {57*ui-edge/2} {vdd} {57*ui+edge/2} 0
+ {58*ui-edge/2} 0 {58*ui+edge/2} {vdd}
+ {59*ui-edge/2} {vdd} {59*ui+edge/2} 0
+ {60*ui-edge/2} 0 {60*ui+edge/2} {vdd}
+ {62*ui-edge/2} {vdd} {62*ui+edge/2} 0
+ {67*ui-edge/2} 0 {67*ui+edge/2} {vdd}
+ {68*ui-edge/2} {vdd} {68*ui+edge/2} 0
+ {69*ui-edge/2} 0 {69*ui+edge/2} {vdd}
+ {73*ui-edge/2} {vdd} {73*ui+edge/2} 0
+ {76*ui-edge/2} 0 {76*ui+edge/2} {vdd}
+ {79*ui-edge/2} {vdd} {79*ui+edge/2} 0
+ {80*ui-edge/2} 0 {80*ui+edge/2} {vdd}
+ {82*ui-edge/2} {vdd} {82*ui+edge/2} 0
+ {83*ui-edge/2} 0 {83*ui+edge/2} {vdd}
+ {85*ui-edge/2} {vdd} {85*ui+edge/2} 0
+ {87*ui-edge/2} 0 {87*ui+edge/2} {vdd}
+ {88*ui-edge/2} {vdd} {88*ui+edge/2} 0
+ {90*ui-edge/2} 0 {90*ui+edge/2} {vdd}
+ {91*ui-edge/2} {vdd} {91*ui+edge/2} 0
+ {92*ui-edge/2} 0 {92*ui+edge/2} {vdd}
+ {93*ui-edge/2} {vdd} {93*ui+edge/2} 0
+ {95*ui-edge/2} 0 {95*ui+edge/2} {vdd}
+ {96*ui-edge/2} {vdd} {96*ui+edge/2} 0
+ {100*ui-edge/2} 0 {100*ui+edge/2} {vdd}
+ {101*ui-edge/2} {vdd} {101*ui+edge/2} 0
+ {103*ui-edge/2} 0 {103*ui+edge/2} {vdd}
+ {106*ui-edge/2} {vdd} {106*ui+edge/2} 0
+ {108*ui-edge/2} 0 {108*ui+edge/2} {vdd}
+ {109*ui-edge/2} {vdd} {109*ui+edge/2} 0
+ {110*ui-edge/2} 0 {110*ui+edge/2} {vdd}
+ {112*ui-edge/2} {vdd} {112*ui+edge/2} 0
+ {113*ui-edge/2} 0 {113*ui+edge/2} {vdd}
+ {114*ui-edge/2} {vdd} {114*ui+edge/2} 0
+ {117*ui-edge/2} 0 {117*ui+edge/2} {vdd}
+ {118*ui-edge/2} {vdd} {118*ui+edge/2} 0
+ {121*ui-edge/2} 0 {121*ui+edge/2} {vdd}
+ {123*ui-edge/2} {vdd} {123*ui+edge/2} 0
+ {125*ui-edge/2} 0 {125*ui+edge/2} {vdd}
+ {127*ui-edge/2} {vdd} {127*ui+edge/2} 0
+ {128*ui-edge/2} 0 {128*ui+edge/2} {vdd}
+ {129*ui-edge/2} {vdd} {129*ui+edge/2} 0
+ {130*ui-edge/2} 0 {130*ui+edge/2} {vdd}
+ {131*ui-edge/2} {vdd} {131*ui+edge/2} 0
+ {132*ui-edge/2} 0 {132*ui+edge/2} {vdd}
+ {133*ui-edge/2} {vdd} {133*ui+edge/2} 0
+ )
* end of the PRBS7 source

* CML source and buffer
xsrc in s_n s vbn vdd 0 cmos2cml_x1
xbuf s s_n a a_n vbn vdd 0 cmlbuf_x1

* device under test
xdut a a_n y vbn vdd 0 cml2cmos_x2
cload y 0 20f

* one tran a rate over the 139 bits, largest step a 100th of the bit, then its time for
* thruvo.rate; against 1 ps every verdict held, every latency within 0.1 ps and every
* worst sample within 0.5 mV, where a 50th of the bit moved worst samples by up to 2.9 mV
* (cml2cmos_x2 note, section Benches)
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
  let step = 10p/$rate
  tran $&step $&stop 0 $&step
  wrdata rate_{$rate}.txt v(a) v(a_n) v(y) v(vdd)
  rusage time
end
.endc
.end
