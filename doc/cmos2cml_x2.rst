cmos2cml_x2
===========

cmos2cml_x2 turns a CMOS signal into a CML pair, Y = A and Y_N = !A, with twice
the tail current and drive of cmos2cml_x1. It is the CMOS-to-CML converter of the
core rows, where its outputs drive two cmlbuf_x1 inputs.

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
     - CMOS, full swing
     - Metal2, track P, left edge
   * - Y
     - output
     - CML, VDD down to VDD minus the swing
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

The cell is cmos2cml_x1 with every device of the pair, tail and inverter at twice
its width and loads of half the resistance. An internal inverter makes AN from A.
A drives the pair transistor on the Y_N side and AN the one on the Y side, so the
pair steers the whole tail current into one load. The tail is an nmos whose gate
is VBN, 1:8 of cmlbias's diode on IREF = 50 uA, and the loads are rppd resistors
over the n-well.

We tried two splitters that make A's complement with a delay matched to a true
path, so that both sides of the pair switch together (section Splitter trials).
Both lost to the x1 way in rate at ss and in delay, so the cell keeps the single
inverter.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - Inverter, XMIN and XMIP
     - 4 um in 2 fingers and 6 um in 4 fingers, 0.13 um long
     - drives the 16 um gate of XMB as cmos2cml_x1's inverter drives its 8 um
   * - Pair, XMA and XMB
     - 16 um each, 8 fingers, 0.13 um long
     - the current density of cmos2cml_x1's pair, so the tail node sits as high
   * - Tail, XMT
     - 48 um, 24 fingers, 0.5 um long
     - 400 uA at the current density of the x1 tail, whose saturation voltage is
       0.23 V at ss
   * - Loads, XRY and XRYN
     - rppd, 0.5 um wide, 1.5 um long
     - about 910 Ohm at tt by the kit's model, for a swing near 380 mV

Splitter trials
---------------

Each trial is the x2 pair, tail and loads with one way of making the pair's two
gate signals, on its schematic. AT is a splitter's true output, on XMA's gate, and
AN its complement, on XMB's.

- S0, the x1 way: one inverter makes AN and A drives XMA itself.
- S1, a pass-gate splitter: two inverters make AT, and an always-on transmission
  gate and one inverter make AN. Both last inverters are 6 um and 9 um.
- S2, inverters tied by cross-coupled inverters: two inverters (3 and 4.5 um, then
  8 and 16 um) make AT, one smaller inverter (1.5 and 3 um) makes AN, and a pair of
  1 um and 1.5 um inverters between AT and AN makes them cross together.
- S2W, S2 with cross-coupled inverters of half that width.

Sizes of S1 and S2 came from short sweeps of the skew at tt. Every trial is loaded
with two cmlbuf_x1 and driven through the kit's sg13g2_inv_4, the loads, the
driver and cmlbias all from their extracted netlists, with VBN from cmlbias on
IREF = 50 uA as the benches have it. An inv_ref as driver binds the rate on its own
(below). The rate runs judge PRBS7 at 5, 6.4, 8, 10 and 12.5 Gb/s with thruvo.rate's
picks. The skew is the true output's crossing of VDD/2 less the complement's, so a
negative skew is a complement that crosses late. A's input capacitance is the charge
from an ideal source over a 100 ps ramp, over VDD, as the characteriser takes a
pin's.

All trial figures are from run X1, ``taskset -c 4-5 python3
cells/cmos2cml_x2/trials/run.py s0 s1 s2 x1 x1s2 x1inv4 x1s2inv4 s2w`` on the
files of commit 06afa1b (its decks are ``cells/cmos2cml_x2/trials/splitters.cdl`` and
``x1_splitter.cdl``). Delay and skew are given for the rise, then the fall of A.

.. list-table::
   :header-rows: 1

   * - Trial
     - Corner
     - Rate, Gb/s
     - First failing rate
     - Delay, ps
     - Swing, mV
     - Tail, uA
     - Skew, ps
     - A, fF
   * - S0
     - tt
     - 12.5 (all pass)
     - none
     - 49.1, 41.7
     - 377.3 to 377.5
     - 418.4, 418.6
     - -30.6, -28.6
     - 35.0
   * - S0
     - ss
     - 8
     - 10, bit 13 at +107.6 mV, 16 bits fail
     - 61.7, 59.1
     - 386.4 to 386.7
     - 393.5, 393.7
     - -49.6, -46.3
     - 33.7
   * - S1
     - tt
     - 10
     - 12.5, bit 41 at -327.3 mV, 11 bits fail
     - 92.8, 93.9
     - 377.3 to 377.5
     - 418.4, 418.7
     - +2.9, +23.2
     - 45.1
   * - S1
     - ss
     - 6.4
     - 8, bit 41 at -94.5 mV, 8 bits fail
     - 135.2, 133.3
     - 386.4 to 386.7
     - 393.5, 393.8
     - +5.7, +34.4
     - 43.0
   * - S2
     - tt
     - 10
     - 12.5, bit 50 at -124.9 mV, 8 bits fail
     - 77.6, 95.4
     - 377.3 to 377.6
     - 418.4, 418.7
     - -1.9, +1.7
     - 21.8
   * - S2
     - ss
     - 8
     - 10, bit 84 at +14.1 mV, 18 bits fail
     - 113.5, 137.1
     - 386.4 to 386.7
     - 393.5, 393.8
     - -4.9, +3.4
     - 20.6
   * - S2W
     - tt
     - 12.5 (all pass)
     - none
     - 74.5, 88.5
     - 377.3 to 377.6
     - 418.4, 418.7
     - +9.3, +27.4
     - 21.8
   * - S2W
     - ss
     - 8
     - 10, bit 111 at -60.8 mV, 10 bits fail
     - 109.0, 125.2
     - 386.4 to 386.8
     - 393.5, 393.8
     - +12.4, +41.7
     - 20.6

A worst sample is Y - Y_N at the centre of the failing bit, which needs at least
150 mV of the bit's sign. The run of S1 at ss logged a singular matrix at IREF in
the operating point, the hazard of the cmlbias note (section A hazard for every
deck), so every trial deck gives IREF 100 MOhm to ground, 5 nA of its 50 uA.

We took S0. It has the best rate at ss, 8 Gb/s, where its failing bit at 10 Gb/s
still reaches +107.6 mV against S2's +14.1 mV, and the least delay by far, 62 ps
at ss against 114 to 137 ps for S2. A splitter's true path is two inverters, about
35 ps each at tt, before the pair moves at all, and the cross-coupled pair of S2
holds both outputs until the slower path arrives. S0's cost is A's load, 35 fF
against S2's 22 fF, which an x4 driver takes. S1 is the worst of the three: its
pass gate loads A with the last inverter's gate, 45 fF, and its skew on the fall
stays over 20 ps. The tail and swings are the same in every trial, as they depend
on the pair and loads alone.

cmos2cml_x1 with a splitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

S0 is cmos2cml_x1's own inverter, so we ran the best real splitter, S2 with every
device at half its width, in place of that inverter on cmos2cml_x1's schematic,
with cmos2cml_x1's pair, tail and loads and its own bench: one cmlbuf_x1 as load
and an inv_ref driving A. We ran both again with the kit's sg13g2_inv_4 driving A,
which tells the splitter's part from the driver's. These are runs X1 too; the
files of cmos2cml_x1 are unchanged.

.. list-table::
   :header-rows: 1

   * - Cell and driver
     - Corner
     - Rate, Gb/s
     - First failing rate
     - Delay, ps
     - Swing, mV
     - Skew, ps
     - A, fF
   * - cmos2cml_x1, inv_ref
     - tt
     - 8
     - 10, bit 13 at +141.7 mV
     - 58.8, 47.4
     - 379.8 to 380.0
     - -40.0, -35.9
     - 18.8
   * - cmos2cml_x1, inv_ref
     - ss
     - 5
     - 6.4, bit 13 at +143.8 mV
     - 75.0, 70.5
     - 394.9 to 395.2
     - -65.4, -58.9
     - 18.2
   * - with S2, inv_ref
     - tt
     - 10
     - 12.5, a swallowed pulse
     - 90.4, 104.6
     - 379.8 to 379.9
     - -7.1, +2.2
     - 11.7
   * - with S2, inv_ref
     - ss
     - 6.4
     - 8, a swallowed pulse
     - 133.8, 151.5
     - 394.9 to 395.1
     - -14.1, +4.7
     - 11.1
   * - cmos2cml_x1, sg13g2_inv_4
     - tt
     - 12.5 (all pass)
     - none
     - 45.0, 41.8
     - 379.8 to 379.9
     - -26.0, -25.5
     - 18.8
   * - cmos2cml_x1, sg13g2_inv_4
     - ss
     - 10
     - 12.5, bit 37 at +142.0 mV
     - 56.5, 56.8
     - 394.9 to 395.1
     - -42.2, -41.3
     - 18.2
   * - with S2, sg13g2_inv_4
     - tt
     - 12.5 (all pass)
     - none
     - 75.8, 95.0
     - 379.8 to 379.9
     - -3.7, +4.8
     - 11.7
   * - with S2, sg13g2_inv_4
     - ss
     - 8
     - 10, bit 89 at -34.0 mV
     - 111.0, 135.7
     - 394.9 to 395.1
     - -8.9, +9.0
     - 11.1

The splitter lifts cmos2cml_x1's rate at ss from 5 to 6.4 Gb/s on its own bench,
but nearly doubles its delay, to 134 and 151 ps at ss. The swing does not change.
The driver matters more: with the kit inverter in place of inv_ref, cmos2cml_x1
itself passes 10 Gb/s at ss, its delay falls to 57 ps, and the splitter then costs
a rate step. An inv_ref gives A slow edges into 18.7 fF, and that, more than the
two-step edge, binds cmos2cml_x1 at ss.

Layout
------

The cell is 34.56 um wide, 72 sites, and 11.34 um tall, on the row template
unchanged. The layout follows cmos2cml_x1's.

- XMIN's two 2 um fingers start at x 0.72 under XMIP's four 1.5 um fingers. One
  poly bar above the nmos joins all six gates, with A's contact over the first
  source. AN joins XMIN's drain and XMIP's first drain on Metal1, and XMIP's second
  drain comes down onto AN's Metal2 strap to XMB's gate bar. AN is labelled on
  Metal1 for the benches.
- A enters on track P and drops at x 2.45 to the poly bar under XMA, which starts
  at x 2.94. XMB starts at x 7.53 with its bar above the active.
- The tail starts at x 12.14. Its 24 fingers reach the VBN strip through twelve
  Via1 and Via2 stacks, drawn by the shared tail of ``layout/cml.rb``, which now
  takes the finger count as an optional argument. Its default of 12 leaves the GDS
  of every other cell unchanged (compared with the kit's layout diff).
- TAIL joins the pair sources and the tail drains on one Metal2 strap. Y takes
  XMB's drains on track P, Y_N XMA's on track N, and XRY's inner end lies over
  XMB's first drain, as in cmos2cml_x1.

The design-time checks pass: ``python3 -m thruvo drc cmos2cml_x2`` finds no
violation in its three abutted pairs, ``python3 -m thruvo lvs cmos2cml_x2``
matches, and ``python3 -m thruvo pex cmos2cml_x2 --mode RC`` extracts 48 devices
with 7.7 fF of wiring on Y and 7.8 fF on Y_N, all on the files of commit 06afa1b.
``python3 -m thruvo drc cmos2cml_x2 cmlbuf_x1 cmos2cml_x1`` at commit 328f0b5 finds
no violation in the 27 pairs of the cell with its load and with cmos2cml_x1.

Benches
-------

Both benches load Y and Y_N with two cmlbuf_x1 on the same VBN, from cmlbias on
IREF = 50 uA, and drive A through the kit's sg13g2_inv_4 from an ideal source.
``thruvo sim`` takes the kit cell as ``signoff extract`` writes it, so
``signoff extract signoff/central.toml sg13g2_inv_4`` makes it first.

- cmos2cml_x2_tran prints cmos2cml_x1's figures, swing_mv of each output on each
  edge, tail_ua in each state and delay_ps of each edge, and skew_ps on each edge,
  A's crossing of VDD/2 less AN's.
- cmos2cml_x2_rate runs PRBS7 at 5, 6.4, 8, 10 and 12.5 Gb/s, judged by thruvo.rate
  as for cmos2cml_x1 (Maximum rate).

The rate bench's largest step is a 64th of the bit. Run X4, ``python3
cells/cmos2cml_x2/trials/step.py --share 100`` on the files of commit 3459741, ran the bench at
a 100th: at a 64th every verdict held, every latency lay within 0.02 ps and every
worst sample within 0.14 mV. At a 50th one worst sample (tt, 6.4 Gb/s) lay 0.66 mV
off, and at a 25th three latencies and five worst samples lay outside the limits.
The bench takes 5.3 CPU minutes of ngspice for tt and ss together (run X2).

Results
-------

The figures below are from run X2, ``taskset -c 4-5 python3 -m thruvo sim
cmos2cml_x2 --corner tt,ss --plot`` at commit 63a61a8, on the netlist of
``signoff extract signoff/core.toml cmos2cml_x2``. A's input capacitance is from
run X3, ``taskset -c 4-5 python3 cells/cmos2cml_x2/trials/run.py extracted --only
tran,cap`` at the same commit, whose transient figures agree with run X2's within
0.04 mV, 0.04 uA and 0.01 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - swing_mv, Y on the rise of A
     - 385.1
     - 394.5
     - 300 to 500
   * - swing_mv, Y on the fall
     - 385.3
     - 394.9
     - 300 to 500
   * - swing_mv, Y_N on the rise
     - 385.3
     - 394.7
     - 300 to 500
   * - swing_mv, Y_N on the fall
     - 385.3
     - 394.7
     - 300 to 500
   * - tail_ua, A low
     - 417.1
     - 392.4
     - 360 to 440
   * - tail_ua, A high
     - 417.3
     - 392.6
     - 360 to 440
   * - delay_ps, rise of A
     - 57.9
     - 72.7
     - at most 35, stretch
   * - delay_ps, fall of A
     - 51.0
     - 69.6
     - at most 35, stretch
   * - skew_ps, rise of A
     - -32.9
     - -53.9
     -
   * - skew_ps, fall of A
     - -31.7
     - -51.8
     -
   * - max_rate_gbps
     - 10
     - 6.4
     - at least 5, stretch 8
   * - A's input capacitance, fF
     - 36.5
     - 35.9
     -

Every binding row holds at tt and ss. Both stretch rows are missed. At ss the
8 Gb/s run fails by 8 bits, the worst bit 13, the lone one after six zeros, at
+145.9 mV against the 150 mV it needs. The schematic passed 8 Gb/s at ss with
+203.0 mV on that bit, so the wiring of the drawn cell costs about 57 mV there and
11 ps of delay. At tt the 12.5 Gb/s run fails at bit 76, +143.0 mV. The eyes of run
X2 are in ``build/sim/cmos2cml_x2/cmos2cml_x2_rate/``.

Second opinion
--------------

``tests/test_cmos2cml_x2_second_opinion.py`` compares the bench's skew with the
delay of the inverter alone, in a deck of its own: XMIN and XMIP as the CDL sizes
them, a linear ramp with A's edge time in the bench, and XMB's whole oxide
capacitance, W L Cox = 32.0 fF, as the load. The test reads sign-off's run of the
bench where it exists and runs the bench otherwise. On the files of commit 3459741 the hand
figure gave -42.7 and -37.3 ps at tt and -68.6 and -59.9 ps at ss, so the bench's
skew lies 22.9% and 15.2% under it at tt and 21.4% and 13.5% at ss, within the
25% band that a factor of 2 leaves. The inverter's two edges lie closer together
than the band, so the test cannot tell a swapped edge at ss. That case stands as
an expected failure.
