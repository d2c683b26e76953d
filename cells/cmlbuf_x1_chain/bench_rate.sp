* cmlbuf_x1_chain_rate: PRBS7 at 8 Gb/s through both stages of the chain, and VBN's ripple

* Stages, from the pattern source:
* - vin carries the complement of the pattern with 20 ps edges, and xsrc, a cmos2cml_x1
*   with its outputs crossed, makes the CML pair a and a_n of the pattern itself. It
*   is driven directly, as in the cmlbuf_x1 benches.
* - xdut is the extracted array: cmlbias, then two cmlbuf_x1. Its VBN also feeds the
*   tails of xsrc and xload, as a row of CML cells shares one strip.
* - Y and Y_N drive the inputs of xload, a cmlbuf_x1.
* - IREF = 50 uA comes from the supply, as the analog pad brings it.
* The run is 127 + 2 x 5 bits: the PRBS7 period with its last five bits before it and its
* first five after it, since the input arrives through a stage. thruvo.rate judges
* Y - Y_N and prints vbn_ripple_mv, the peak-to-peak of VBN over the judged bits.

.param rate=8
.param ui={1n/rate}
.param edge=20p

vdd vdd 0 {vdd}

* bias
iref vdd iref 50u

* pattern
* PRBS7 source, written by python3 -m thruvo.rate --source cmlbuf_x1_chain_rate; do not edit
vin in 0 pwl(0 {vdd}
+ {1*ui-edge/2} {vdd} {1*ui+edge/2} 0
+ {2*ui-edge/2} 0 {2*ui+edge/2} {vdd}
+ {3*ui-edge/2} {vdd} {3*ui+edge/2} 0
+ {4*ui-edge/2} 0 {4*ui+edge/2} {vdd}
+ {5*ui-edge/2} {vdd} {5*ui+edge/2} 0
+ {12*ui-edge/2} 0 {12*ui+edge/2} {vdd}
+ {18*ui-edge/2} {vdd} {18*ui+edge/2} 0
+ {19*ui-edge/2} 0 {19*ui+edge/2} {vdd}
+ {24*ui-edge/2} {vdd} {24*ui+edge/2} 0
+ {26*ui-edge/2} 0 {26*ui+edge/2} {vdd}
+ {30*ui-edge/2} {vdd} {30*ui+edge/2} 0
+ {31*ui-edge/2} 0 {31*ui+edge/2} {vdd}
+ {32*ui-edge/2} {vdd} {32*ui+edge/2} 0
+ {33*ui-edge/2} 0 {33*ui+edge/2} {vdd}
+ {36*ui-edge/2} {vdd} {36*ui+edge/2} 0
+ {40*ui-edge/2} 0 {40*ui+edge/2} {vdd}
+ {42*ui-edge/2} {vdd} {42*ui+edge/2} 0
+ {43*ui-edge/2} 0 {43*ui+edge/2} {vdd}
+ {46*ui-edge/2} {vdd} {46*ui+edge/2} 0
+ {47*ui-edge/2} 0 {47*ui+edge/2} {vdd}
+ {48*ui-edge/2} {vdd} {48*ui+edge/2} 0
+ {50*ui-edge/2} 0 {50*ui+edge/2} {vdd}
+ {52*ui-edge/2} {vdd} {52*ui+edge/2} 0
+ {55*ui-edge/2} 0 {55*ui+edge/2} {vdd}
+ {56*ui-edge/2} {vdd} {56*ui+edge/2} 0
+ {57*ui-edge/2} 0 {57*ui+edge/2} {vdd}
+ {58*ui-edge/2} {vdd} {58*ui+edge/2} 0
+ {59*ui-edge/2} 0 {59*ui+edge/2} {vdd}
+ {61*ui-edge/2} {vdd} {61*ui+edge/2} 0
+ {66*ui-edge/2} 0 {66*ui+edge/2} {vdd}
+ {67*ui-edge/2} {vdd} {67*ui+edge/2} 0
+ {68*ui-edge/2} 0 {68*ui+edge/2} {vdd}
+ {72*ui-edge/2} {vdd} {72*ui+edge/2} 0
+ {75*ui-edge/2} 0 {75*ui+edge/2} {vdd}
+ {78*ui-edge/2} {vdd} {78*ui+edge/2} 0
+ {79*ui-edge/2} 0 {79*ui+edge/2} {vdd}
+ {81*ui-edge/2} {vdd} {81*ui+edge/2} 0
+ {82*ui-edge/2} 0 {82*ui+edge/2} {vdd}
+ {84*ui-edge/2} {vdd} {84*ui+edge/2} 0
+ {86*ui-edge/2} 0 {86*ui+edge/2} {vdd}
+ {87*ui-edge/2} {vdd} {87*ui+edge/2} 0
+ {89*ui-edge/2} 0 {89*ui+edge/2} {vdd}
+ {90*ui-edge/2} {vdd} {90*ui+edge/2} 0
+ {91*ui-edge/2} 0 {91*ui+edge/2} {vdd}
+ {92*ui-edge/2} {vdd} {92*ui+edge/2} 0
+ {94*ui-edge/2} 0 {94*ui+edge/2} {vdd}
+ {95*ui-edge/2} {vdd} {95*ui+edge/2} 0
+ {99*ui-edge/2} 0 {99*ui+edge/2} {vdd}
+ {100*ui-edge/2} {vdd} {100*ui+edge/2} 0
+ {102*ui-edge/2} 0 {102*ui+edge/2} {vdd}
+ {105*ui-edge/2} {vdd} {105*ui+edge/2} 0
+ {107*ui-edge/2} 0 {107*ui+edge/2} {vdd}
+ {108*ui-edge/2} {vdd} {108*ui+edge/2} 0
+ {109*ui-edge/2} 0 {109*ui+edge/2} {vdd}
+ {111*ui-edge/2} {vdd} {111*ui+edge/2} 0
+ {112*ui-edge/2} 0 {112*ui+edge/2} {vdd}
+ {113*ui-edge/2} {vdd} {113*ui+edge/2} 0
+ {116*ui-edge/2} 0 {116*ui+edge/2} {vdd}
+ {117*ui-edge/2} {vdd} {117*ui+edge/2} 0
+ {120*ui-edge/2} 0 {120*ui+edge/2} {vdd}
+ {122*ui-edge/2} {vdd} {122*ui+edge/2} 0
+ {124*ui-edge/2} 0 {124*ui+edge/2} {vdd}
+ {126*ui-edge/2} {vdd} {126*ui+edge/2} 0
+ {127*ui-edge/2} 0 {127*ui+edge/2} {vdd}
+ {128*ui-edge/2} {vdd} {128*ui+edge/2} 0
+ {129*ui-edge/2} 0 {129*ui+edge/2} {vdd}
+ {130*ui-edge/2} {vdd} {130*ui+edge/2} 0
+ {131*ui-edge/2} 0 {131*ui+edge/2} {vdd}
+ {132*ui-edge/2} {vdd} {132*ui+edge/2} 0
+ )
* end of the PRBS7 source

* CML source, its outputs crossed since vin carries the complement of the pattern
xsrc in a_n a vbn vdd 0 cmos2cml_x1

* device under test
xdut a a_n y y_n iref vbn swref vdd 0 cmlbuf_x1_chain

* one cmlbuf_x1 as load
xload y y_n z z_n vbn vdd 0 cmlbuf_x1

* one tran over the 137 bits, largest step 2 ps as in cmlbuf_x1_rate
* ngspice steps about 1e-22 s after some breakpoints, so time needs 17 digits to increase
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
foreach rate 8
  alterparam rate = $rate
  reset
  let stop = 137n/$rate
  tran 2p $&stop 0 2p
  wrdata rate_{$rate}.txt v(a) v(a_n) v(y) v(y_n) v(vdd) v(vbn)
  rusage time
end
.endc
.end
