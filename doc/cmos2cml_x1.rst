cmos2cml_x1
===========

cmos2cml_x1 turns a CMOS signal into a CML pair, Y = A and Y_N = !A. It is the
first CML cell of the library, so it also sets the patterns that the other CML
cells reuse: the VBN fixture, the swing bench and the rate sweep.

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

An internal inverter makes AN from A. A drives the pair transistor on the Y_N
side and AN the one on the Y side, so the pair steers the whole tail current into
one load and the other output rests at VDD. The loads are rppd resistors over the
n-well, and the tail is an NMOS whose gate is VBN, never a supply.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - Inverter, XMIN and XMIP
     - 2 um and 3 um, 0.13 um long
     - drives the 8 um gate of XMB with little skew against A
   * - Pair, XMA and XMB
     - 8 um each, 4 fingers, 0.13 um long
     - a low gate-source voltage keeps the tail node high enough for the tail
       to stay saturated at ss
   * - Tail, XMT
     - 24 um, 12 fingers, 0.5 um long
     - saturation voltage 0.23 V at ss, under the 0.25 V the architecture asks
   * - Loads, XRY and XRYN
     - rppd, 0.5 um wide, 3.3 um long
     - about 1.8 kOhm at tt, for a swing near 380 mV with the tail's 206 uA

The schematic sizing runs, on the CDL with VBN from the stand-in mirror that came
before cmlbias (below), gave a tail current of 206 uA at tt and 194 uA at ss, a
tail node of 0.52 V and 0.40 V, and a tail saturation voltage of 0.18 V and
0.23 V.

Bias fixture
------------

The benches and sign-off feed VBN from cmlbias on IREF = 50 uA
(``doc/cmlbias.rst``). The fixture is the ``fixture`` key of the cell in
``signoff/central.toml``. There cmlbias and IREF have a source of their own, as
the chip's bias has, so that sign-off counts neither the 50 uA nor the SWREF
replica as the cell's leakage. The benches give the cell a supply of its own,
vdut, so they take IREF and cmlbias from the bench's VDD. Every deck that feeds
cmlbias from an ideal IREF sets a nodeset on VBN, for the reason in
``doc/cmlbias.rst``.

Until cmlbias was drawn, VBN came from a stand-in, a 1:4 mirror of IREF = 50 uA
with a lone 6 um by 0.5 um NMOS diode in 3 fingers, a quarter of the tail.
cmlbias gives the tails about 1.5% more current than the stand-in and holds VBN
with a 1 pF capacitor.

Load
----

Every CML output is specified with one cmlbuf_x1 as its load, and both benches
load Y and Y_N with a real cmlbuf_x1 on the same VBN. Until cmlbuf_x1 was drawn
they used a schematic copy of its input pair. Run B2 of ``doc/cmlbuf_x1.rst``
made the rows again with the real cell.

Layout
------

The cell is 18.72 um wide, 39 sites, on the row template (``doc/template.rst``,
section cmos2cml_x1 on the template). All NMOS fingers are 2 um, so the pair
takes four fingers a side and the tail twelve. The tail gates reach the VBN strip
through six Via1 and Via2 stacks, and the tail-source node has 42 contact cuts.

Results
-------

The figures below are from run V2 of ``doc/cmlbias.rst``, ``thruvo sim
cmos2cml_x1 --corner tt,ss`` at commit fa9471b on the netlist of ``signoff
extract``, with VBN from cmlbias. The earlier runs were made on 2026-12-20 at
commit f91ebea, also on the extracted netlist, with VBN from the stand-in
mirror.

- Run C1: ``signoff run signoff/central.toml -v``, which ends in SIGNOFF OPEN with
  only other cells' rows open.
- Run C2: ``thruvo sim cmos2cml_x1 --corner tt,ss --plot``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - swing_mv, Y on the rise of A
     - 382.9
     - 398.2
     - 300 to 500
   * - swing_mv, Y on the fall
     - 383.0
     - 398.6
     - 300 to 500
   * - swing_mv, Y_N on the rise
     - 383.6
     - 399.0
     - 300 to 500
   * - swing_mv, Y_N on the fall
     - 383.6
     - 399.0
     - 300 to 500
   * - tail_ua, A low
     - 208.7
     - 196.3
     - 180 to 220
   * - tail_ua, A high
     - 208.8
     - 196.4
     - 180 to 220
   * - delay_ps, rise of A
     - 66.3
     - 84.1
     - at most 40, stretch
   * - delay_ps, fall of A
     - 54.6
     - 78.3
     - at most 40, stretch
   * - max_rate_gbps
     - 8
     - 5
     - at least 5, stretch 8

Every swing, tail and rate figure of run V2 lies within its row. On the
stand-in mirror, runs C1 and C2 gave the same figures as each other, and in run
C1 sign-off passed drc, lvs, pex, lef, original, logic, liberty (30 items), arcs
(70 items) and rebuilt for the cell, and its swing, tail and rate rows at tt and
ss. Its wiring is 22.3 fF and its area 212.3 um\ :sup:`2` (run C1).

The two stretch rows are missed and stand on the pending list. Both come from
the same cause. A switches the Y_N side of the pair at once and AN switches the Y
side one inverter delay later, so each differential edge comes in two steps, and
the crossing waits for the second. A lone one after six zeros (bit 13 of the
pattern) is the bit that binds the rate at both corners (``doc/rate.rst``).

The rate bench's largest step is a 50th of the bit (``doc/rate.rst``). With it,
run V7 of ``doc/cmlbias.rst`` gives every rate the same verdict as run V2 at
1 ps, every latency within 0.1 ps and every worst sample within 0.5 mV, and
ngspice took 2.83 CPU minutes for tt and ss together, against 6.98 in run V2.

Liberty
-------

The characteriser gives arcs from A to Y (positive unate) and from A to Y_N
(negative unate) at tt and ss, timed as sign-off times a CML output: at 50%, 20%
and 80% of the output's own swing in each run. The input capacitance of A is
18.7 fF at tt and 18.4 fF at ss, about four inv_ref inputs, since A drives the
8 um pair gate and the inverter. The table axes are input slews of 10 to 160 ps
and loads of 5 to 80 fF, from one cmlbuf_x1 input to a pad driver's.

The slew axis stops at 160 ps. On the schematic at ss, slower input edges into a
light load pull Y down to 0.53 V while AN lags A, under VDD/2, where a CML output
should never go. That case stands on the pending list. Between grid points the
tables miss the arcs band by up to 2.7 times (the grid study, tt, A to Y rise
transition at 50 ps and 8.5 fF), from the same two-step edges, and that also
stands on the pending list. Sign-off judges grid points and bends, which pass.

Second opinion
--------------

``tests/test_cml_second_opinion.py`` runs cmos2cml_x1_tran at tt and ss and
compares each swing with the tail current times the load resistance by hand,
from the kit's rppd model (260 and 286 Ohm per square, 3.3 um over 0.506 um,
and 70 Ohm at each end). They agree within 10%, which a factor of 2 leaves.
The rate sweep's verdict at 8 Gb/s agrees with an eye opening read from the same
samples by a few lines in ``tests/test_rate.py``.

The eye at ss and 5 Gb/s, from run C2, is in
``build/sim/cmos2cml_x1/cmos2cml_x1_rate/ss/eye_5.png``.
