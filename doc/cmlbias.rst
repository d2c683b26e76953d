cmlbias
=======

cmlbias makes VBN, the gate voltage of every x1 tail, from the reference current
IREF that an analog pad brings in. It also carries a replica of the x1 tail under
a reference load, whose drain SWREF shows the swing of a CML output at DC, so
that the team can read the swing on silicon with a voltmeter through a second
analog pad. Every CML bench and the sign-off fixture of every CML cell take VBN
from this cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Where
   * - IREF
     - bias input
     - 50 uA into the cell, about 0.47 V at tt
     - Metal2, track P, left edge
   * - SWREF
     - analog output
     - VDD minus the swing of a cmlbuf_x1 output, for a voltmeter
     - Metal2, track N, left edge
   * - VBN
     - bias output
     - gate voltage of the x1 tails, 0.44 V at tt and 0.46 V at ss
     - Metal3 strip, full width
   * - VDD, VSS
     - supply
     - 1.20 V at tt, 1.08 V at ss
     - Metal1 rails

IREF and SWREF sit at the left edge. The chain array abuts cmlbuf_x1 to the right
edge, where that cell's inputs start on tracks P and N, so nothing of cmlbias
comes within 0.3 um of its right edge on Metal2.

Design
------

IREF flows through XRI into XMREF, a diode-connected nmos whose gate is VBN.
Every x1 tail is a 24 um, 0.5 um long device on VBN, so it carries about four
times IREF.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - Reference, XMREF
     - 5.91 um in 3 fingers, 0.5 um long
     - a quarter of the x1 tail, each finger 1.97 um wide in place of 2 um
       to centre the mirror row (below)
   * - Capacitor, XMC
     - sg13_lv_nmos, 18 um in 6 fingers, 5 um long, gate on VBN, source,
       drain and body on VSS
     - about 1.0 pF at VBN's 0.44 to 0.46 V, which holds VBN's ripple well
       under 10 mV while a chain switches at ss (below)
   * - Pad resistor, XRI
     - rppd, 0.5 um wide, 1 um long
     - keeps IREF's pin and the VBN strip two nets, so that each is a port
   * - Replica tail, XMRT
     - 6 um in 3 fingers, 0.5 um long
     - a quarter of the x1 tail, at a quarter of its current
   * - Replica pair device, XMRP
     - 1 um, 1 finger, 0.13 um long, gate on VDD
     - a quarter of a cmlbuf_x1 pair device that holds the tail, so the
       replica's tail node sits where an x1 tail node does
   * - Reference load, XRL1 to XRL4
     - four rppd of 0.5 by 3.5 um in series, from VDD to SWREF
     - four cmlbuf_x1 loads, so that a quarter of the tail current drops the
       swing of a cmlbuf_x1 output across them

The capacitor is a thin-oxide nmos gate, in inversion at VBN, which gives about
11 fF/um2. It refers VBN to VSS, where the tails' sources are, so ground bounce
moves both alike. A capacitor to VDD would couple supply noise into the bias,
and a MIM capacitor (cap_cmim, 1.5 fF/um2 in the kit's typical corner) would
need seven times the area and the MIM layers over the cell.

The mirror row
~~~~~~~~~~~~~~

The specification holds the current into an x1 tail between 180 and 220 uA with
its drain at 0.25 V and at 0.6 V. A tail node of 0.25 V is near the edge of
saturation for a 0.5 um device, and its output conductance is large, so with an
exact 1:4 mirror the band reached 180.0 to 214.4 uA at tt and 179.5 to 210.9 uA
at ss on the schematic. That is 35 uA of the 40 uA the row allows, and the ss
current at 0.25 V is under the row. Making the reference device's fingers
1.97 um wide gives the tails about 1.5% more current and centres the band, at
183.1 to 217.9 uA at tt and 182.5 to 214.3 uA at ss on the schematic. A longer
reference device would do the same, at the cost of a second finger pitch in the
row.

The capacitor
~~~~~~~~~~~~~

Each edge of a CML stage moves its tail node, and the tail's gate-drain
capacitance kicks VBN. VBN is a diode node, so it returns with the time constant
of its capacitance over the reference device's gm. A capacitor cuts the kick in
proportion but slows the return in the same proportion, so it has to be sized by
both the ripple while a chain switches and the residual that is left when the
characteriser or a bench reads a level (design review R28).

- Run K1, the ripple: the chain bench's circuit on the schematic at 8 Gb/s, a
  cmos2cml_x1 source, two cmlbuf_x1 and a cmlbuf_x1 load on one VBN, with an
  ideal capacitor in place of XMC, on a first schematic of the cell with XMREF at
  6 um and XRI an ideal 1 kOhm. VBN's peak-to-peak from 3 ns to the end was
  18.1, 14.5, 10.3, 5.2 and 2.2 mV at ss for 0, 0.1, 0.3, 1 and 3 pF, and 15.5,
  12.5, 9.0, 4.6 and 1.9 mV at tt. Under 0.35 pF the ripple misses 10 mV at ss.
- Run K2, the residual: cmos2cml_x1 alone in the characteriser's deck on the
  same first schematic at ss, its input falling over 0.16 ns into 5 fF. A lone
  diode lets
  VBN dip 42.8 mV. At the end of the characteriser's window, 1.4 ns after the
  edge starts, the output is 1.74 mV from its final level with no capacitor,
  2.32 mV with 0.3 pF, 0.63 mV with 1 pF and 0.17 mV with 2 pF. Every case is
  within the characteriser's 1% of the swing (about 4 mV), and the middling
  capacitor is the worst, as R28 foresaw. With a 10 ps edge every residual is
  under 0.45 mV.

We took about 1 pF: the ripple is half of its limit at ss, and the residual is a
third of that with no capacitor. A capacitor of 2 pF would halve the ripple again
at twice the cell's width.

VBN's time constant with two x1 tails on the strip is 2.23 ns at tt and 2.79 ns at
ss on the extracted netlist (run K3, an AC current into VBN with the tails' drains
at 0.4 V). VBN's resistance is 1/gm of XMREF, 1.81 kOhm at tt and 2.36 kOhm at
ss, so the node holds about 1.2 pF with the tails' gates. By hand, each further x1
tail adds about 0.1 pF, two thirds of its 12 um2 gate at 11 fF/um2.

A hazard for every deck
~~~~~~~~~~~~~~~~~~~~~~~

An ideal current source into IREF leaves IREF and VBN with no DC path at
ngspice's first guess, since XMREF is off there and XMC and the tails are gates.
With the cell extracted with wiring resistance, IREF's wiring piece made some
operating points log a singular matrix before gmin stepping found the answer
(design review R31), and our log check voids such a run. A nodeset on VBN cured
it but left XMREF's current 0.3% off in an operating point, within ngspice's
tolerance yet biased towards the nodeset. Sign-off extracts cmlbias with
capacitance only, which has no such piece, and no deck carries a nodeset. A deck
of the team's own that drives IREF from an ideal source should do the same, or
give the source a resistance of its own, as an instrument has.

Layout
------

The cell is 41.28 um wide, 86 sites (``doc/template.rst``, section cmlbias on the
template). XMRP, XMRT, XMREF and XMC sit in one row above the VSS rail. XMC's
3 um fingers start at 2.24 um, so its source and drain strips join the VSS rail
directly, and its gate bar runs above the active with 18 contacts under one Metal1
strap. XMREF's gates and drains meet on a Metal2 plate, which joins the VBN strip
through a row of five Via2. The four loads and XRI lie in one row over the n-well.

The planted fault ``tests/faults/cmlbias_mirror_cut.patch`` leaves out the row of
five Via2, so XMREF's gate and drain become a net of their own while IREF still
reaches the strip through XRI.

cmlbuf_x1_chain
---------------

cmlbuf_x1_chain is the abutment array that proves the row: cmlbias at the left,
then two cmlbuf_x1, each placed as an instance of its own GDS. The rails and the
VBN strip join at both junctions, and the second stage takes the first stage's Y
and Y_N on tracks P and N at their common edge. The array is 72.00 um wide and
has its own CDL, with ports A, A_N, Y, Y_N, IREF, VBN, SWREF, VDD and VSS. A and
A_N are the first stage's input pins, at the junction with cmlbias.

Sign-off takes the array's rate bench in place of logic and arcs, since its stages
are cmlbuf_x1, whose logic and arcs are signed off as a cell. Two rows of the
project's own bind at tt and ss in ``signoff/central.toml``: the rate at the
8 Gb/s floor of cmlbuf_x1, and VBN's ripple under 10 mV.

Benches
-------

- cmlbias_dc sweeps the drain of one x1 tail device on VBN from 0 to 0.7 V and
  prints tail_ua at 0.25 V and at 0.6 V, knee_mv, the drain voltage where the
  tail reaches 95% of its current at 0.6 V, and swref_mv, VDD minus SWREF.
- cmlbias_startup ramps VDD and IREF together from zero over 1 ns, with the tail's
  drain at half of VDD, and prints startup_ns, the time from the start of the
  ramps until the tail first carries 90% of its final current. No row binds it,
  so sign-off does not run it, and ``thruvo sim cmlbias`` does.
- cmlbuf_x1_chain_rate sends PRBS7 at 8 Gb/s from a cmos2cml_x1 through the
  extracted array into a cmlbuf_x1 load, all four tails on the array's VBN. It
  prints max_rate_gbps on the shared rate picks (``doc/rate.rst``) and
  vbn_ripple_mv, the peak-to-peak of VBN over the judged bits.

knee_mv is not the saturation voltage. The 0.5 um tail's output conductance is
large, so its current keeps rising past the knee of its curve, and 95% of the
current at 0.6 V is reached near 0.47 V. The tail rows of the CML cells hold with
their tail nodes at 0.31 to 0.44 V.

Results
-------

The runs were made on 2026-12-20 on the netlist of ``signoff extract``, with
cmlbias extracted with capacitance only.

- Run V1: ``make signoff`` at commit d900295, which runs ``signoff run
  signoff/central.toml`` with ``bin/`` on PATH.
- Run V2: ``thruvo sim CELL --corner tt,ss`` for cmlbias, cmos2cml_x1,
  cml2cmos_x1, cmlbuf_x1 and cmlbuf_x1_chain at commit fa9471b, where the
  converters' rate decks still took a largest step of 1 ps. The benches and the
  cells are as at d900295 otherwise.
- Runs V3 to V5: ``python3 -m thruvo.study CELL --window`` for cmlbuf_x1,
  cmos2cml_x1 and cml2cmos_x1 at commit d900295.
- Runs V6 and V7: the rate benches of cmos2cml_x1 and cml2cmos_x1 through
  ``thruvo sim`` with a largest step of 2 ps (V6) and of a 50th of the bit (V7),
  the decks of commit f4ba13e.
- Runs K1 to K3: the sizing probes above, whose decks are not committed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - tail_ua, drain at 0.25 V
     - 183.1
     - 182.5
     - 180 to 220
   * - tail_ua, drain at 0.6 V
     - 217.9
     - 214.3
     - 180 to 220
   * - knee_mv
     - 478.0
     - 463.2
     - none
   * - swref_mv
     - 385.8
     - 398.3
     - none
   * - startup_ns
     - 9.31
     - 11.05
     - none
   * - cmlbuf_x1_chain_rate.max_rate_gbps
     - 8
     - 8
     - at least 8
   * - cmlbuf_x1_chain_rate.vbn_ripple_mv
     - 6.25
     - 7.18
     - at most 10

Runs V1 and V2 give the same figures. In run V1 sign-off passes drc, lvs, pex,
lef and original for cmlbias and cmlbuf_x1_chain, takes their benches in place of
logic and arcs, and passes the mirror row and both rows of the chain at tt and ss.
Every central row of the other cells passes on cmlbias's VBN, and the run ends
``SIGNOFF OPEN`` with only cmlpair_x1's rate row open. Sign-off's logic and arcs
checks of the three CML cells ran with the fixture that places cmlbias itself,
with IREF and cmlbias's VDD on the fixture's own source VBIAS, so sign-off can
take our cell's netlist there and no copy of its devices is needed. Its faults check catches
all four planted faults. The mirror cut leaves 7 nets in the layout against 6 in
the schematic, with XMREF's gate and drain unmatched.

The tail band lies 2.1 uA inside the row at its top at tt and 2.5 uA at its
bottom at ss. Extracted with wiring resistance, the same cell gave 184.1 to
218.9 uA at tt, about 0.5% higher, 1.1 uA under the row's top. Fingers of 1.98 um
centred that netlist, but sign-off judges the capacitance-only netlist, so the
reference device's size follows it.

SWREF reads 385.8 mV at tt and 398.3 mV at ss, where cmlbuf_x1's swing is 386.6
to 388.3 mV and 396.8 to 398.4 mV (run V2). The replica tracks the swing within
0.7% at tt and 0.4% at ss. The chain passes 8 Gb/s at both corners, with VBN moving
6.25 mV at tt and 7.18 mV at ss, 72% of the ripple row. The schematic of the
same bench moved it 4.76 and 5.64 mV, so extraction adds about 30%.

Window and settling
~~~~~~~~~~~~~~~~~~~

Every characterisation run of the stage passes the characteriser's check that
each edge ends within 1% of the swing from its DC level, and every transient
bench passes its check that each level moved less than 1% of VDD over the
200 ps before it is read. The window studies double every edge's window floor
and compare whole tables at tt and ss against the arcs check's band of 5% or
2 ps.

.. list-table::
   :header-rows: 1

   * - Run
     - Cell
     - Largest change
     - Where
   * - V3
     - cmlbuf_x1
     - 0.016 of the band
     - cell_rise of A_N to Y_N at ss, 0.031 ps, 0.12 ns and 5 fF
   * - V4
     - cmos2cml_x1
     - 0.157 of the band
     - cell_rise of A to Y_N at tt, 0.314 ps, 0.03 ns and 15 fF
   * - V5
     - cml2cmos_x1
     - 0.018 of the band
     - cell_fall of A_N to Y at tt, 0.137 ps, 0.32 ns and 0.5 fF

On the stand-in mirror the same studies gave 0.031 for cmlbuf_x1 and 0.158 for
cmos2cml_x1 (runs B3 and B4 of ``doc/cmlbuf_x1.rst``), so the capacitor leaves the
0.75 ns floor as good as it was.

Second opinions
~~~~~~~~~~~~~~~

``tests/test_cmlbias_second_opinion.py`` runs an operating point of the schematic
at tt with the bench's tail at each drain voltage and compares the bench on the
extracted netlist with hand figures.

- The mirror. IREF times the ratio of the tail's W/L to XMREF's, corrected by
  XMREF's own gds/ids for the tail's drain voltage, gives 184.6 uA at 0.25 V and
  218.4 uA at 0.6 V. The bench's 183.1 and 217.9 uA are 0.992 and 0.998 of that,
  within the test's 5%. The expansion about XMREF's point is poorer at 0.25 V,
  where the tail's own output conductance has grown.
- SWREF. XMRT's 50.31 uA through four rppd loads of 0.5 by 3.5 um by hand,
  7754 Ohm from the kit's sheet and head resistance, gives 390.1 mV. The bench's
  385.8 mV is 0.989 of that, within the test's 10%.

Budget
------

cmlbias and the chain added the chain's rate bench, about 1.5 CPU minutes, two
more cells to every drawn check and a fourth fault. cmlbias in every CML deck
also made each CML run dearer: with the cell extracted with wiring resistance, the
central sign-off stage took 28.2 CPU minutes on 8 cores against 19.4 before. Three
cheaper runs pay for it, and no check was dropped.

- The rate lists of cmos2cml_x1 and cml2cmos_x1 start at their rows' floors, 5
  and 4 Gb/s, since the figure only counts from there. The runs at 4 and 3 Gb/s
  were the longest of each list.
- cmlbias is extracted with capacitance only, which saved about 13% of a CML
  rate run (cmlbuf_x1_rate at 8 Gb/s and tt took 32.2 s with wiring resistance,
  28.0 s without and 24.8 s on the stand-in).
- The converters' rate decks take a largest step of a 50th of the bit in place of
  1 ps. Against run V2, run V7 gives every rate the same verdict at tt and ss,
  every latency within 0.1 ps and every worst sample within 0.5 mV, at 2.83 in
  place of 6.98 CPU minutes for cmos2cml_x1_rate and 2.94 in place of 9.06 for
  cml2cmos_x1_rate. A flat 2 ps (run V6) gave the same verdicts at 3.44 and 4.30.

In run V1, on six cores, the central sign-off stage took 14.1 CPU minutes and the
characterisation stage 7.9. In ``.ci/run`` on a fresh clone at commit ee9fdec,
under ``taskset -c 0,1`` with an empty HOME, characterisation took 4.88 wall and
9.67 CPU minutes against its row of 7 and 14, and the central sign-off stage 7.48
wall and 14.11 CPU minutes against its 10 and 20. The unit tests took 4.18 wall
and 4.13 CPU minutes, and the design-time drc, lvs and pex stages 3.14 wall and
5.12 CPU minutes. Both are over their rows and stand on the pending list (design
review R23 and R32).
