* cmos2cml_x1_rate: PRBS7 at five rates through cmos2cml_x1, judged by thruvo.rate

* Stages, from the pattern source:
* - vin carries the complement of the pattern, and xshape, an inv_ref, turns its 20 ps
*   edges into CMOS edges at a, so a carries the pattern itself.
* - Y and Y_N drive the inputs of xload, a cmlbuf_x1, as in the transient bench.
* - VBN comes from cmlbias, as in the transient bench.
* Each rate is one tran of 127 + 2 x 4 bits: the PRBS7 period with its last four bits
* before it and its first four after it. thruvo.rate pairs the edges, finds the latency
* and samples every judged bit at its centre. The source's times are expressions in ui,
* so alterparam and reset move every edge with the rate.

.param rate=4
.param ui={1n/rate}
.param edge=20p

vdd vdd 0 {vdd}

* bias
iref vdd iref 50u
* 100 MOhm to ground, 5 nA of IREF, as an instrument's source has: with the ideal source
* alone the operating point of the schematic deck logged a singular matrix at IREF once
* the splitter came in (cmlbias, section A hazard for every deck)
riref iref 0 100meg
xbias iref vbn swref vdd 0 cmlbias

* pattern
* PRBS7 source, written by python3 -m thruvo.rate --source cmos2cml_x1_rate; do not edit
vin in 0 pwl(0 0
+ {1*ui-edge/2} 0 {1*ui+edge/2} {vdd}
+ {2*ui-edge/2} {vdd} {2*ui+edge/2} 0
+ {3*ui-edge/2} 0 {3*ui+edge/2} {vdd}
+ {4*ui-edge/2} {vdd} {4*ui+edge/2} 0
+ {11*ui-edge/2} 0 {11*ui+edge/2} {vdd}
+ {17*ui-edge/2} {vdd} {17*ui+edge/2} 0
+ {18*ui-edge/2} 0 {18*ui+edge/2} {vdd}
+ {23*ui-edge/2} {vdd} {23*ui+edge/2} 0
+ {25*ui-edge/2} 0 {25*ui+edge/2} {vdd}
+ {29*ui-edge/2} {vdd} {29*ui+edge/2} 0
+ {30*ui-edge/2} 0 {30*ui+edge/2} {vdd}
+ {31*ui-edge/2} {vdd} {31*ui+edge/2} 0
+ {32*ui-edge/2} 0 {32*ui+edge/2} {vdd}
+ {35*ui-edge/2} {vdd} {35*ui+edge/2} 0
+ {39*ui-edge/2} 0 {39*ui+edge/2} {vdd}
+ {41*ui-edge/2} {vdd} {41*ui+edge/2} 0
+ {42*ui-edge/2} 0 {42*ui+edge/2} {vdd}
+ {45*ui-edge/2} {vdd} {45*ui+edge/2} 0
+ {46*ui-edge/2} 0 {46*ui+edge/2} {vdd}
+ {47*ui-edge/2} {vdd} {47*ui+edge/2} 0
+ {49*ui-edge/2} 0 {49*ui+edge/2} {vdd}
+ {51*ui-edge/2} {vdd} {51*ui+edge/2} 0
+ {54*ui-edge/2} 0 {54*ui+edge/2} {vdd}
+ {55*ui-edge/2} {vdd} {55*ui+edge/2} 0
+ {56*ui-edge/2} 0 {56*ui+edge/2} {vdd}
+ {57*ui-edge/2} {vdd} {57*ui+edge/2} 0
+ {58*ui-edge/2} 0 {58*ui+edge/2} {vdd}
+ {60*ui-edge/2} {vdd} {60*ui+edge/2} 0
+ {65*ui-edge/2} 0 {65*ui+edge/2} {vdd}
+ {66*ui-edge/2} {vdd} {66*ui+edge/2} 0
+ {67*ui-edge/2} 0 {67*ui+edge/2} {vdd}
+ {71*ui-edge/2} {vdd} {71*ui+edge/2} 0
+ {74*ui-edge/2} 0 {74*ui+edge/2} {vdd}
+ {77*ui-edge/2} {vdd} {77*ui+edge/2} 0
+ {78*ui-edge/2} 0 {78*ui+edge/2} {vdd}
+ {80*ui-edge/2} {vdd} {80*ui+edge/2} 0
+ {81*ui-edge/2} 0 {81*ui+edge/2} {vdd}
+ {83*ui-edge/2} {vdd} {83*ui+edge/2} 0
+ {85*ui-edge/2} 0 {85*ui+edge/2} {vdd}
+ {86*ui-edge/2} {vdd} {86*ui+edge/2} 0
+ {88*ui-edge/2} 0 {88*ui+edge/2} {vdd}
+ {89*ui-edge/2} {vdd} {89*ui+edge/2} 0
+ {90*ui-edge/2} 0 {90*ui+edge/2} {vdd}
+ {91*ui-edge/2} {vdd} {91*ui+edge/2} 0
+ {93*ui-edge/2} 0 {93*ui+edge/2} {vdd}
+ {94*ui-edge/2} {vdd} {94*ui+edge/2} 0
+ {98*ui-edge/2} 0 {98*ui+edge/2} {vdd}
+ {99*ui-edge/2} {vdd} {99*ui+edge/2} 0
+ {101*ui-edge/2} 0 {101*ui+edge/2} {vdd}
+ {104*ui-edge/2} {vdd} {104*ui+edge/2} 0
+ {106*ui-edge/2} 0 {106*ui+edge/2} {vdd}
+ {107*ui-edge/2} {vdd} {107*ui+edge/2} 0
+ {108*ui-edge/2} 0 {108*ui+edge/2} {vdd}
+ {110*ui-edge/2} {vdd} {110*ui+edge/2} 0
+ {111*ui-edge/2} 0 {111*ui+edge/2} {vdd}
+ {112*ui-edge/2} {vdd} {112*ui+edge/2} 0
+ {115*ui-edge/2} 0 {115*ui+edge/2} {vdd}
+ {116*ui-edge/2} {vdd} {116*ui+edge/2} 0
+ {119*ui-edge/2} 0 {119*ui+edge/2} {vdd}
+ {121*ui-edge/2} {vdd} {121*ui+edge/2} 0
+ {123*ui-edge/2} 0 {123*ui+edge/2} {vdd}
+ {125*ui-edge/2} {vdd} {125*ui+edge/2} 0
+ {126*ui-edge/2} 0 {126*ui+edge/2} {vdd}
+ {127*ui-edge/2} {vdd} {127*ui+edge/2} 0
+ {128*ui-edge/2} 0 {128*ui+edge/2} {vdd}
+ {129*ui-edge/2} {vdd} {129*ui+edge/2} 0
+ {130*ui-edge/2} 0 {130*ui+edge/2} {vdd}
+ {131*ui-edge/2} {vdd} {131*ui+edge/2} 0
+ )
* end of the PRBS7 source

* input shaping
xshape in a vdd 0 inv_ref

* device under test
xdut a y y_n vbn vdd 0 cmos2cml_x1

* one cmlbuf_x1 as load
xload y y_n z z_n vbn vdd 0 cmlbuf_x1

* one tran a rate over the 135 bits, largest step a 50th of the bit, then its time for
* thruvo.rate; against 1 ps every verdict held, every latency within 0.1 ps and every worst
* sample within 0.5 mV (runs V2 and V7 of doc/cmlbias.rst)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice steps about 1e-22 s after some breakpoints, so time needs 17 digits to increase
set numdgt=17
foreach rate 5 6.4 8 10 12.5
  alterparam rate = $rate
  reset
  let stop = 135n/$rate
  let step = 20p/$rate
  tran $&step $&stop 0 $&step
  wrdata rate_{$rate}.txt v(a) v(y) v(y_n) v(vdd)
  rusage time
end
.endc
.end
