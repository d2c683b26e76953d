cmlbuf_x1
=========

cmlbuf_x1 is the plain CML stage, Y = A and Y_N = !A for legal inputs, where A_N
is the complement of A. Every CML chain of the library is made of it, and every
CML output is specified with one cmlbuf_x1 as its load, so its swing and rate set
the link budget (design review R10 and R12).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Where
   * - A
     - input
     - CML, VDD down to VDD minus the swing
     - Metal2, track P, left edge
   * - A_N
     - input
     - CML, the complement of A
     - Metal2, track N, left edge
   * - Y
     - output
     - CML, follows A
     - Metal2, track P, right edge
   * - Y_N
     - output
     - CML, the complement of Y
     - Metal2, track N, right edge
   * - VBN
     - bias input
     - gate voltage of the tail, from cmlbias
     - Metal3 strip, full width
   * - VDD, VSS
     - supply
     - 1.20 V at tt, 1.08 V at ss
     - Metal1 rails

Design
------

A differential pair steers the tail current into one of two rppd loads. When A is
high, XMA takes the tail and pulls Y_N down by the tail current times the load,
while Y rests at VDD. The cell has no other device.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - Pair, XMA and XMB
     - 4 um each, 2 fingers, 0.13 um long
     - the input capacitance of the stage that every CML output drives, 7.5 fF
   * - Tail, XMT
     - 24 um, 12 fingers, 0.5 um long
     - the x1 tail of the converters, saturation voltage under 0.25 V at ss
   * - Loads, XRY and XRYN
     - rppd, 0.5 um wide, 3.5 um long
     - 1.94 kOhm at tt, for about 380 mV with a 200 uA tail

A schematic operating-point probe (run B6 below) held A at VDD and A_N 0.38 V
under it, with the bench's load and the stand-in mirror that gave VBN before
cmlbias. The tail node sat at 0.44 V at tt and 0.31 V at ss, over the tail's
saturation voltage of 0.18 V and 0.23 V, so the tail stayed saturated at ss with
87 mV to spare. The 4 um pair needs a larger gate voltage than cmos2cml_x1's
8 um pair, so its tail node is lower.

The loads are longer than cmos2cml_x1's 3.3 um. With 3.3 um the schematic swung
359 mV at tt, since a 4 um pair driven by a 380 mV input leaves a little of the
tail on its off side. 3.5 um brought the extracted swing to 380 mV at tt, the aim
of design review R10, and 392 mV at ss on the stand-in mirror (run B2). With
cmlbias's 1.5% more tail current it is about 387 mV at tt and 398 mV at ss (run
V2, Results below), well under 500 mV.

Bias fixture and load
---------------------

VBN comes from cmlbias, as in ``doc/cmos2cml_x1.rst``. Until cmlbias was drawn
it came from the stand-in 1:4 mirror of IREF = 50 uA described there. Both
benches load Y and Y_N with a second cmlbuf_x1, and take A and A_N from a real
cmos2cml_x1. cmos2cml_x1's own benches now load it with a real cmlbuf_x1 too, in
place of the schematic copy of its input pair.

The source cmos2cml_x1 is driven straight from the pattern's 20 ps edges, with its
outputs crossed because the source carries the complement. Through an inv_ref, as
in cmos2cml_x1's own bench, the source itself swallows bits above 6.4 Gb/s at ss
(a schematic probe of the rate bench), and the cell under test would be judged on
its source's misses.

Layout
------

The cell is 15.36 um wide, 32 sites (``doc/template.rst``, section cmlbuf_x1 on
the template). It uses the template as it is, and draws its tail, tail strap, gate
bars and load straps with ``layout/cml.rb``, as the converters do. The pair and
tail sit where cml2cmos_x1 has them, and the loads lie in the n-well with their
axis on track N, as in cmos2cml_x1. A and A_N reach
their gates on Metal2 alone. The tail-source node has 42 contact cuts, six on each
of XMT's seven source strips.

Benches
-------

- cmlbuf_x1_tran prints swing_mv for Y and Y_N on the rise and on the fall of A,
  tail_ua in each state, and delay_ps from the crossing of A - A_N to the
  crossing of Y - Y_N on each edge. The source moves A_N up to one inverter delay
  before A, so the levels are read 300 ps before each input crossing, where the
  measurement also checks that they have settled.
- cmlbuf_x1_rate sends PRBS7 at 8, 10, 12.5, 16, 20 and 25 Gb/s and judges
  Y - Y_N against half the least stated swing (``doc/rate.rst``). Its input comes
  through one stage, so it carries five wrapped bits each side.

Results
-------

The figures below are from run V2 of ``doc/cmlbias.rst``, ``thruvo sim cmlbuf_x1
--corner tt,ss`` at commit fa9471b on the netlist of ``signoff extract``, with VBN
from cmlbias.

The earlier runs were made on 2026-12-20, also on the extracted netlist, with VBN
from the stand-in mirror. For them the cell, its benches and the characteriser
are as at commit c30abb3. The commits after it change thruvo build's temporary
folder, the CPU time that thruvo sim prints, tests and documents, and move the
three CML macros onto ``layout/cml.rb`` with their GDS unchanged.

- Run B1: ``signoff run signoff/central.toml -v`` with ``bin/`` on PATH, at commit
  b5abce4.
- Run B2: ``thruvo sim cmlbuf_x1 cmos2cml_x1 --corner tt,ss --plot``, at the same
  commit.
- Run B6: an ngspice ``op`` of the schematic at tt and ss, with the bench's bias
  fixture, A at VDD, A_N at VDD - 0.38 V and a second cmlbuf_x1 as load, printing
  the tail node and XMT's vds and vdss. Its deck is not committed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - swing_mv, Y on the rise of A
     - 386.6
     - 396.8
     - 300 to 500
   * - swing_mv, Y on the fall
     - 386.7
     - 396.9
     - 300 to 500
   * - swing_mv, Y_N on the rise
     - 388.3
     - 398.4
     - 300 to 500
   * - swing_mv, Y_N on the fall
     - 388.3
     - 398.4
     - 300 to 500
   * - tail_ua, A low
     - 202.2
     - 189.1
     - 180 to 220
   * - tail_ua, A high
     - 202.3
     - 189.1
     - 180 to 220
   * - delay_ps, rise of A
     - 25.8
     - 26.4
     - at most 25, stretch
   * - delay_ps, fall of A
     - 23.6
     - 25.7
     - at most 25, stretch
   * - max_rate_gbps
     - 16
     - 12.5
     - at least 8, stretch 12.5

Every swing, tail and rate figure of run V2 lies within its row. On the stand-in
mirror, runs B1 and B2 gave the same figures as each other, and in run B1
sign-off passed drc, lvs, pex, lef, original, logic, liberty, arcs and rebuilt
for the cell, and its swing, tail and rate rows at tt and ss. The rate's stretch
row is met at both corners. The delay's stretch row is missed at ss on both edges
and at tt on the rise, and stands on the pending list.

Both planted faults are caught in run B1:

- With every contact cut of XMT's source strips removed, sign-off's lvs finds 9
  nmos in the layout against 3 in the schematic, since the floating sources split
  the tail device.
- With Y_N's load at half its length, LVS still matches, since it does not
  compare resistor bodies, and Y_N swings 208.6 mV at tt, under the 300 mV of
  the swing row.

In run V2 at ss the rate passes 12.5 Gb/s and fails at 16 Gb/s, where 16 of 127
bits fail and the worst sample is +19.0 mV at bit 41, a lone one after three
zeros, against the 150 mV a bit needs. At tt it passes 16 Gb/s and fails at
20 Gb/s, where 24 bits fail, worst +55.8 mV at bit 41 too. The source
cmos2cml_x1 itself swallows bits at 25 Gb/s and ss. The eyes are in
``build/sim/cmlbuf_x1/cmlbuf_x1_rate/tt/eye_16.png`` and ``ss/eye_12.5.png``
from run B2.

The rate bench took 142.2 s of ngspice CPU time at tt and 143.2 s at ss in run
B2, 4.76 CPU minutes of the 24 that the central sign-off stage then had. thruvo
sim prints this line for every rate bench it runs. On a slow day of the CI
machine the whole stage took 24.90 CPU and 12.76 wall minutes, over its row, so
the deck's largest step went from 1 to 2 ps. Run B8, ``thruvo sim cmlbuf_x1
--bench cmlbuf_x1_rate`` at commit 490a5fa with the 2 ps deck, gives every rate
the same verdict at tt and ss as run B2, every latency within 0.1 ps, every worst
sample within 0.4 mV and the input's crossings the same up to 20 Gb/s. It took
82.8 s at tt and 79.8 s at ss, 2.71 CPU minutes. In run V2, on cmlbias's VBN with
the same 2 ps deck, it took 112.7 s at tt and 110.3 s at ss, 3.72 CPU minutes of
the 20 that the stage has now.

cmos2cml_x1 with a real load
----------------------------

Run B2 made cmos2cml_x1's rows again with a real cmlbuf_x1 in place of the
schematic copy of its input pair. Every figure is within 0.2 mV, 0.1 uA and
0.2 ps of runs C1 and C2 of ``doc/cmos2cml_x1.rst``, and the rate is 8 Gb/s at tt
and 5 Gb/s at ss as before. Sign-off passes its rows in run B1.

Liberty
-------

Sign-off drives A and A_N together in opposite senses with a straight ramp
between their levels, and times Y and Y_N at 50% of their own swing, with 20% and
80% for the transitions. The characteriser does the same. It writes arcs from A
and from A_N to each output, with the tables of the same edges, at tt and ss, on
the CML grid of ``doc/cmos2cml_x1.rst``. The input capacitance is 7.5 fF on A and
on A_N at tt. The Verilog specify block reads each arc at four cmlbuf_x1 inputs,
from the edges of cmos2cml_x1's outputs at its own fanout of four. The fanout of
four of every CML output is now read from cmlbuf_x1's pin A in the library, in
place of the 7.2 fF of the schematic copy.

The slew axis stops at 0.16 ns, which is the max_transition of A and A_N. The
cell's own outputs are slower than that above about 30 fF: at ss, 80 fF and a
0.16 ns input its rise transition is 275 ps. So a CML output that drives more than
four CML inputs puts the next stage off its table. This stands on the pending list.

Characterisation budget
-----------------------

The fourth cell took the characterisation stage past its 10 CPU minutes. The CML
output runs were the costly ones, with a window floor of 1.5 ns after each edge
for VBN to settle and a largest step of 2 ps. The floor is now 0.75 ns and the
largest step of a CML output run 10 ps. With those, three CI runs took the stage
8.0 to 9.9 CPU minutes and 4.2 to 5.0 wall minutes, at the edge of its 5. So
cmlbuf_x1's runs also bound their step by a 25th of the slower of ramp and time
constant, where inv_ref and cmos2cml_x1 take a 50th (cml2cmos_x1 and cmlpair_x1
take a 10th of their output's time constant, ``doc/cmlpair_x1.rst``). That saves about a third of its
runs' time. In probes, a floor of 0.5 ns failed the characteriser's settling
check on five of cmos2cml_x1's slow-edge runs at ss, and a 25th moved
cmos2cml_x1's tables by 0.44 of the band, so neither is taken.

The studies below were run at commit b5abce4 and compare whole tables at tt and
ss against the arcs check's band of 5% or 2 ps.

- Run B3: ``python3 -m thruvo.study cmlbuf_x1 --window``, every window floor
  doubled to 1.5 ns. The largest change of any entry is 0.031 of the band
  (cell_fall into Y_N at ss, 0.063 ps).
- Run B4: ``python3 -m thruvo.study cmos2cml_x1 --window``. The largest change
  is 0.158 of the band (cell_rise of A to Y_N at tt, 0.315 ps at 30 ps and
  15 fF).
- Run B5: ``python3 -m thruvo.study cmlbuf_x1 --step``, every largest step
  divided by four. The largest change is 0.028 of the band with a 50th. Run
  again at commit 740aa26 with a 25th, from a 25th to a 100th, it is 0.059
  (run B7).

Against the committed Liberty of commit 7094923, made with the old floor and
step, cmos2cml_x1's tables moved by at most 0.182 of the band (fall_transition
of A to Y at ss, 30.00 to 30.36 ps), and inv_ref's and cml2cmos_x1's not at all.
Going from a 50th to a 25th moved cmlbuf_x1's tables by at most 0.046 of the band
and its Verilog delays by at most 1 ps.

Second opinions
---------------

``tests/test_cmlbuf_second_opinion.py`` holds the hand figures. Each runs the
benches or a small deck of its own on the extracted netlist at tt and ss. The
figures below come from runs with VBN from the stand-in mirror, with the cell
and the tests as at commit b5abce4. The tests now take VBN from cmlbias.

- Swing. The tail current times the load resistance by hand, from the kit's rppd
  sheet resistance and the w and l of the extracted loads (1938 Ohm at tt and
  2118 Ohm at ss), gives 386.2 and 394.8 mV. The bench's swings are 0.985 to
  0.993 of that, within the test's 10%.
- Input capacitance. A second cmlbuf_x1 driven by opposite ramps between the CML
  levels takes 7.47 fF on A at tt and 7.31 fF at ss, 0.91 of W L Cox of one pair
  device. The Liberty's 7.47 fF on A at tt agrees.
- Delay, by hand. 0.69 R (C_Y + C_next), with the extracted wiring of Y (2.70 fF)
  and the next input, gives 13.3 ps at tt and 14.3 ps at ss. The bench's delays
  are 1.79 to 1.97 times that, outside the test's 35% band.
- Delay, from the node's capacitance. An AC run finds the pole of Y's impedance
  with its load resistor and the next stage attached, and gives 10.56 fF at tt
  and 10.53 fF at ss, averaged over the two input states. 0.69 R C is then
  14.2 and 15.5 ps. The bench is 1.68 to 1.85 times that. Driven by a 2 ps CML
  step in place of the source, the bench gives 18.8 and 18.2 ps at tt and 20.2
  and 19.7 ps at ss, still 1.27 to 1.33 times the hand figure, outside the
  test's 25%.

Both delay opinions miss, and their tests are kept as expected failures on the
pending list with these errors. The step run shows that the source's two-step
edge adds about 5 to 7 ps to the bench's delay. The rest of the gap is
large-signal. Near the operating point Y is not one clean pole, and the pair's
gate-drain capacitance sees the full input and output swings during an edge.
That reading has not been tested by a run. The swing opinion holds, so the tail
and the loads are as drawn.
