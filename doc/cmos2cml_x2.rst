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

The pair, tail and loads are cmos2cml_x1's at twice the width and half the load
resistance. A matched splitter makes the pair's two gate signals from A, so that both
sides of the pair switch together.

- S1 and S2, two inverters tapered by about three, make AT, the true output, on XMA's
  gate.
- S3, one smaller inverter, makes AN, the complement, on XMB's gate. It is sized so
  that its one slow stage takes as long as the two fast ones.
- CT and CN, a cross-coupled pair of small inverters between AT and AN, pull the two
  together where one path runs ahead.

XMA's drain is Y_N and XMB's is Y, so the pair steers the whole tail current into
one load. The tail is an nmos whose gate is VBN, 1:8 of cmlbias's diode on
IREF = 50 uA, and the loads are rppd resistors over the n-well.

.. list-table::
   :header-rows: 1

   * - Device
     - Size, l = 0.13 um unless given
     - Why
   * - S1, XM1N and XM1P
     - 2 um in 1 finger, 4 um in 4 fingers
     - the first stage of the AT path, small, so that A sees half of S0's load
   * - S2, XM2N and XM2P
     - 6 um in 3 fingers, 9 um in 6 fingers
     - drives XMA's 16 um gate, three times S1
   * - S3, XM3N and XM3P
     - 1.1 um in 1 finger, 2.4 um in 2 fingers
     - drives XMB's 16 um gate in about the time of S1 and S2 together
   * - CT and CN, XMCTN, XMCTP, XMCNN and XMCNP
     - 0.5 um and 0.75 um, 1 finger each
     - hold AT and AN in step without slowing either much
   * - Pair, XMA and XMB
     - 16 um each, 8 fingers
     - the current density of cmos2cml_x1's pair, so the tail node sits as high
   * - Tail, XMT
     - 48 um, 24 fingers, 0.5 um long
     - 400 uA at the current density of the x1 tail, whose saturation voltage is
       0.23 V at ss
   * - Loads, XRY and XRYN
     - rppd, 0.5 um wide, 1.5 um long
     - about 910 Ohm at tt by the kit's model, for a swing near 380 mV

Every finger is a multiple of 10 nm and at least 0.3 um wide, since the kit's PCells
draw a broken device otherwise. PMOS fingers are at most 1.5 um, the most that fits
between the n-well edge and the VDD rail. So XM1P's 4 um is four fingers of 1 um
where the sized trial had three of 1.33 um (S3D below against S3W).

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
- S3, the kind of S2 sized again: inverters of 2 and 4 um, then 6 and 9 um make AT,
  one of 1.5 and 3.5 um makes AN, and the cross-coupled pair is 1 and 1.5 um.
- S3W, S3 with a cross-coupled pair of half the width, 0.5 and 0.75 um, and AN's
  inverter at 1.1 and 2.4 um to match.
- S3D, S3W as drawn, with XM1P in four fingers in place of three.
- S4, a pass-gate splitter sized again: inverters of 1.5 and 3 um, then 4.5 and
  6.75 um make AT, and an always-on transmission gate and an inverter of 4.5 and
  6.75 um make AN.
- S5, one step each way: an always-on transmission gate makes AT and an inverter of
  6 and 12 um makes AN.

Every trial is loaded with two cmlbuf_x1 and driven through the kit's sg13g2_inv_4,
the loads, the driver and cmlbias all from their extracted netlists, with VBN from
cmlbias on IREF = 50 uA as the benches have it. An inv_ref as driver binds the rate
on its own (below). The rate runs judge PRBS7 at 5, 6.4, 8, 10 and 12.5 Gb/s with
thruvo.rate's picks, at a largest step of a 50th of the bit. The skew is the true
output's crossing of VDD/2 less the complement's, so a negative skew is a complement
that crosses late. A's input capacitance is the charge from an ideal source over a
100 ps ramp, over VDD, as the characteriser takes a pin's.

The figures of S0, S1, S2 and S2W are from run X1, ``taskset -c 4-5 python3
cells/cmos2cml_x2/trials/run.py s0 s1 s2 x1 x1s2 x1inv4 x1s2inv4 s2w`` on the
files of commit 06afa1b. Those of S3, S3W, S3D, S4 and S5 are from run X5,
``taskset -c 2,3 python3 cells/cmos2cml_x2/trials/run.py s3d s3w s3 s4 s5`` on the
trial files of commit 5267fea. Delay and skew are given for the rise, then the fall
of A.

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
   * - S3
     - tt
     - 12.5 (all pass)
     - none
     - 82.2, 84.9
     - 377.3 to 377.6
     - 418.4, 418.7
     - +3.2, +4.3
     - 20.3
   * - S3
     - ss
     - 8
     - 10, a swallowed pulse
     - 121.1, 120.9
     - 386.4 to 386.8
     - 393.5, 393.8
     - +2.4, +7.7
     - 19.2
   * - S3W
     - tt
     - 12.5 (all pass)
     - none
     - 79.8, 84.6
     - 377.3 to 377.6
     - 418.4, 418.7
     - +1.1, +5.6
     - 17.7
   * - S3W
     - ss
     - 8
     - 10, bit 106 at -28.2 mV, 16 bits fail
     - 117.1, 119.7
     - 386.4 to 386.7
     - 393.5, 393.8
     - -0.9, +8.9
     - 16.7
   * - S3D
     - tt
     - 12.5 (all pass)
     - none
     - 79.5, 84.2
     - 377.3 to 377.6
     - 418.4, 418.7
     - +0.8, +5.1
     - 17.6
   * - S3D
     - ss
     - 8
     - 10, bit 106 at -5.8 mV, 16 bits fail
     - 116.5, 119.0
     - 386.4 to 386.7
     - 393.5, 393.8
     - -1.4, +7.8
     - 16.6
   * - S4
     - tt
     - 10
     - 12.5, bit 73 at +42.9 mV, 8 bits fail
     - 95.4, 90.3
     - 377.3 to 377.5
     - 418.4, 418.7
     - +1.8, +1.0
     - 34.3
   * - S4
     - ss
     - 8
     - 10, a swallowed pulse
     - 138.8, 130.5
     - 386.4 to 386.7
     - 393.5, 393.8
     - +4.9, -1.6
     - 32.6
   * - S5
     - tt
     - 10
     - 12.5, bit 73 at -120.6 mV, 12 bits fail
     - 64.4, 43.2
     - 377.3 to 377.6
     - 418.4, 418.8
     - -4.4, -2.4
     - 62.0
   * - S5
     - ss
     - 6.4
     - 8, bit 73 at +101.2 mV, 8 bits fail
     - 88.1, 62.1
     - 386.4 to 386.8
     - 393.5, 393.9
     - -4.7, -3.0
     - 59.8

A worst sample is Y - Y_N at the centre of the failing bit, which needs at least
150 mV of the bit's sign. Every trial deck gives IREF 100 MOhm to ground, 5 nA of its
50 uA, since the run of S1 at ss logged a singular matrix at IREF in the operating
point, the hazard of the cmlbias note (section A hazard for every deck).

At the 8 Gb/s stretch rate at ss, the worst samples of the passing runs are
+203.0 mV at bit 13 for S0, -256.4 mV at bit 50 for S3, -243.9 mV at bit 50 for S3W,
-247.8 mV at bit 50 for S3D and +204.1 mV at bit 13 for S4.

Choice of splitter
~~~~~~~~~~~~~~~~~~

We took S3W, drawn as S3D.

- It holds 8 Gb/s at ss with about 94 mV over the 150 mV a bit needs, where S0 has
  53 mV. The drawn S0 lost that margin to its wiring (its extracted netlist failed
  8 Gb/s at ss at bit 13 by 4 mV), so S0 had no room left for the layout.
- A loads its driver with 16.7 fF, half of S0's 33.7 fF.
- It is the matched splitter that the cell was asked for: its skew stays within 9 ps
  at tt and ss, where S0's is 47 to 50 ps at ss.
- S3 has a little more margin at 8 Gb/s, but swallows a pulse at 10 Gb/s at ss,
  costs 4 ps more delay and loads A with 19.2 fF. S4 and S5 load A with 33 to
  62 fF, S5 fails 8 Gb/s at ss, and S1, S2 and S2W lost to S0 (run X1).

The splitter costs about 55 ps of delay at ss against S0, since the AT path is two
inverters and the cross-coupled pair holds both outputs until the slower path
arrives. The 35 ps delay stretch row is missed by every trial, S0 included. The tail
and swings are the same in every trial, as they depend on the pair and loads alone.

S3D stays within 2% of S3W in delay, A's capacitance and the 8 Gb/s worst sample,
and within 1.1 ps in skew, at tt and ss. Its failing 10 Gb/s run at ss fails the
same bit 106 by more (-5.8 mV against -28.2 mV), in the same 16 bits.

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

The cell is 44.64 um wide, 93 sites, and 11.34 um tall, on the row template
unchanged. It is 10.08 um wider than the cell with S0, for the splitter's five
stages. Pins are as before: A on track P at the left edge, Y on track P and Y_N on
track N at the right edge.

- The splitter's stages stand left to right as S3, S1, S2, CT and CN from x 0.72,
  0.60 um apart. Each stage's nmos has its top on the pair's, so that its gates reach
  the poly bar between the rows, and its pmos sits on the pair row's pmos origin.
  One bar a stage joins the gates, with its contact over a source strip.
- A runs on track P into S3's and S1's gates. A1 and AT are Metal2 straps between
  the rows. AN runs on track N from S3 and CT to CN's gate, and then along the gap
  to XMB's gate bar. AT drops at CN to the poly bar under XMA.
- One pSD shape covers every splitter pmos, since the PCells' own lie 0.24 um apart,
  under the 0.31 um of pSD.b.
- XMA starts at x 12.58, XMB at 17.17 and the tail at 21.78, drawn as before by the
  shared tail of ``layout/cml.rb``. The loads keep their places against the pair.
- A1, AT and AN are labelled on Metal1, so the extracted netlist keeps their names
  for the benches.

The design-time checks pass on the files of commit 5267fea.
``python3 -m thruvo drc cmos2cml_x2 cmlbuf_x1`` finds no violation in its 12 abutted
pairs, ``python3 -m thruvo lvs cmos2cml_x2`` matches, and ``python3 -m thruvo pex
cmos2cml_x2 --mode RC`` extracts 63 devices with 7.8 fF of wiring on Y and on Y_N.
``python3 -m thruvo lef cmos2cml_x2`` writes the abstract, 44.64 by 11.34 um, when the
cell's Verilog model is present. That model is not in git yet, and the splitter
leaves its ports unchanged.

Benches
-------

Both benches load Y and Y_N with two cmlbuf_x1 on the same VBN, from cmlbias on
IREF = 50 uA, and drive A through the kit's sg13g2_inv_4 from an ideal source.
``thruvo sim`` takes the kit cell as ``signoff extract`` writes it, so
``signoff extract signoff/core.toml cmos2cml_x2 sg13g2_inv_4`` makes both first.

- cmos2cml_x2_tran prints cmos2cml_x1's figures, swing_mv of each output on each
  edge, tail_ua in each state and delay_ps of each edge, and skew_ps on each edge,
  AT's crossing of VDD/2 less AN's, read at the splitter's outputs.
- cmos2cml_x2_rate runs PRBS7 at 5, 6.4, 8, 10 and 12.5 Gb/s, judged by thruvo.rate
  as for cmos2cml_x1 (Maximum rate).

The rate bench's largest step is a 64th of the bit. Run X4 justified it for the cell
with S0. Run X7, ``taskset -c 2,3 python3 cells/cmos2cml_x2/trials/step.py --share
100`` on the files of commit 46eefdc, ran the bench with the splitter at a 100th
against run X6 (section Results). Every verdict held at tt and ss, every latency lay
within 0.03 ps and every worst sample within 0.16 mV, inside the 0.1 ps and 0.5 mV
that the step must keep, so the step stands. The bench takes 7.2 CPU minutes of
ngspice for tt and ss together (run X6).

Both benches give IREF's source 100 MOhm to ground, 5 nA of its 50 uA. With the ideal
source alone every operating point of the rate bench at ss logged a singular matrix
at IREF, the hazard of the cmlbias note (section A hazard for every deck), and the
log check voided the run.

Results
-------

The figures below are from run X6, ``taskset -c 2,3 python3 -m thruvo sim
cmos2cml_x2 --corner tt,ss --plot`` at commit 8624843, on the netlist of
``signoff extract signoff/core.toml cmos2cml_x2 sg13g2_inv_4`` of the drawn cell.
Run X9, ``signoff run signoff/core.toml`` at commit 9c2ce16, gave the same swing,
tail, delay and rate figures to the digits shown.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - swing_mv, Y on the rise of A
     - 385.0
     - 394.4
     - 300 to 500
   * - swing_mv, Y on the fall
     - 385.1
     - 394.7
     - 300 to 500
   * - swing_mv, Y_N on the rise
     - 385.4
     - 394.9
     - 300 to 500
   * - swing_mv, Y_N on the fall
     - 385.4
     - 394.9
     - 300 to 500
   * - tail_ua, A low
     - 417.0
     - 392.3
     - 360 to 440
   * - tail_ua, A high
     - 417.3
     - 392.7
     - 360 to 440
   * - delay_ps, rise of A
     - 86.8
     - 124.9
     - at most 35, stretch
   * - delay_ps, fall of A
     - 94.1
     - 131.2
     - at most 35, stretch
   * - skew_ps, rise of A
     - -5.2
     - -10.5
     - none
   * - skew_ps, fall of A
     - -2.1
     - -3.8
     - none
   * - max_rate_gbps
     - 10
     - 8
     - at least 5, stretch 8

Every binding row holds at tt and ss with the benches' drive, the kit's sg13g2_inv_4
fed by ideal 20 ps edges.

- The rate stretch row is met at ss, by a small margin, and only with that drive. With
  a kit inverter driving the sg13g2_inv_4 it fails at ss, and slower edges on A, still
  within the Liberty's 0.16 ns, can fail even the 5 Gb/s floor there. The 8 Gb/s run
  passes with its worst sample -166.5 mV at bit 50, where the schematic of S3D had
  -247.8 mV, so the wiring costs about 81 mV there. At 10 Gb/s 19 bits fail, the worst
  bit 106 at -98.0 mV against the -150 mV it needs.
- At tt the 12.5 Gb/s run fails 8 bits, the worst bit 50 at -117.0 mV.
- The delay stretch row is missed at both corners and on both edges. The binding edge
  is the fall of A at ss, 131.2 ps against 35 ps. The splitter's two stages before the
  pair take most of it (section Second opinion).
- The skew stays within 11 ps, where the cell with S0 had 52 to 54 ps at ss.

Sign-off's own runs agree, with the kit's sg13g2_inv_4 that sign-off supplies.
``signoff sim signoff/core.toml cmos2cml_x2_rate --corner ss --out
build/signoff/x2rate`` at the same commit gives the same verdicts, latencies and worst
samples at every rate, and meets the 8 Gb/s target row at ss. ``signoff sim
signoff/core.toml cmos2cml_x2_tran --corner ss --out build/signoff/x2tran`` lies
within 0.01 mV, 0.01 uA and 0.01 ps of run X6.

The drawn cell with S0 reached 10 Gb/s at tt and 6.4 Gb/s at ss with 57.9 to 72.7 ps of
delay (run X2 at commit 63a61a8). The splitter gains a rate step at ss for 52 ps more
delay on the rise of A there and 62 ps on the fall. The eyes of run X6 are in ``build/sim/cmos2cml_x2/cmos2cml_x2_rate/``.
The rate bench took 222.5 CPU seconds of ngspice at tt and 208.0 at ss.

Characterisation
----------------

The characteriser times cmos2cml_x2 as it times cmos2cml_x1, on the CML grid with the
largest step a 50th of the slower of ramp and output time constant. Each edge's window
is the 0.75 ns floor plus 7.5 kOhm times the load and 20 fF, half of cmos2cml_x1's 15
kOhm, since the loads have half the resistance. We compared the tables with the x1
window and with coarser steps in run X8, ``thruvo.characterise.characterise`` at tt and
ss on the extracted netlist at commit efa69ae, scored by ``thruvo.study.largest_change``
against the arcs band. The CPU minutes are for two workers on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Window and step
     - CPU minutes
     - Largest change, share of the band
   * - 15 kOhm, a 50th
     - 8.47
     - reference
   * - 7.5 kOhm, a 50th (taken)
     - 6.73
     - 0.032
   * - 15 kOhm, a 35th
     - 6.17
     - 0.164
   * - 7.5 kOhm, a 35th
     - 4.96
     - 0.166
   * - 7.5 kOhm, a 25th
     - 3.58
     - 0.336

A coarser step moves the transitions by about 0.3 to 0.7 ps, a sixth to a third of the
band, so the step stays a 50th.

Second opinion
--------------

``tests/test_cmos2cml_x2_second_opinion.py`` compares the bench's splitter with its
inverters alone, in a deck of their own. S1 drives S2's own devices, S2 drives a
capacitor of the whole oxide, W L Cox, of XMA, XMCTN and XMCTP, and S3 one of XMB,
XMCNN and XMCNP. The full oxide stands in for the gates' Miller and overlap charge.
A is a linear ramp with A's 10% to 90% time in the bench. The cross-coupled pair is
left out. The hand path to AT is S1's delay and S2's, each on its own edge, the path
to AN is S3's, and the hand skew is their difference. The test reads sign-off's run
of the bench where it exists and runs the bench otherwise.

On the extracted netlist at commit 8624843, read from ``signoff sim signoff/core.toml
cmos2cml_x2_tran --corner tt,ss``, the paths are these, in ps on the rise and the
fall of A.

.. list-table::
   :header-rows: 1

   * - Path
     - Corner
     - Bench
     - Stages alone
     - Bench less hand
   * - A to AT
     - tt
     - 62.0, 56.2
     - 63.8, 59.8
     - -2.8%, -6.0%
   * - A to AN
     - tt
     - 67.2, 58.3
     - 68.0, 58.5
     - -1.1%, -0.4%
   * - A to AT
     - ss
     - 98.3, 88.5
     - 100.0, 92.8
     - -1.7%, -4.6%
   * - A to AN
     - ss
     - 108.9, 92.3
     - 111.0, 92.2
     - -2.0%, +0.1%

The hand skew is -4.2 and +1.2 ps at tt and -11.1 and +0.6 ps at ss, against the
bench's -5.2 and -2.1 ps and -10.5 and -3.8 ps. The cross-coupled pair slows AT on the
fall of A a little more than AN, which the hand figure does not see.

Each path must lie within 10% of its hand figure, and the skew within 10% of the
slower hand path, so a factor of 2 on a path lies far outside. With the rise and fall
exchanged, the AN path lies 14% to 18% off and fails the band as it should. The AT
path's two edges lie only about 10% apart, so with them exchanged the fall lies
within the band, 3.8% off at tt and 6.0% at ss. The test cannot tell a swapped edge of
the AT path, and that case stands as an expected failure.
