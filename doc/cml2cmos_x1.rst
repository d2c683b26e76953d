cml2cmos_x1
===========

cml2cmos_x1 turns a CML pair back into a CMOS signal, Y = A for legal inputs,
where A_N is the complement of A. It is the receiver half of the converter pair.
A CML low level (about 0.82 V at tt and 0.69 V at ss) sits above any inverter
threshold, so the cell needs a gain stage ahead of its CMOS output stage (design
review R9).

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
     - CML, VDD down to VDD minus the swing. The rate row holds with a library CML
       output as source. Fed a pair at the 300 mV end of the CML swing band, the cell
       fails the 4 Gb/s floor at ss.
     - Metal2, track P, left edge
   * - A_N
     - input
     - CML, the complement of A
     - Metal2, track N, left edge
   * - Y
     - output
     - CMOS, full swing
     - Metal2, track P, right edge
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

A pair XM1 and XM2 with a PMOS current-mirror load (XM3, XM4) turns the CML pair
into one node, MID. When A is high, XM2 takes the tail current and the mirror
sources almost none, so MID falls close to ground. When A is low, the mirror
sources the tail current into MID and pulls it close to VDD. Our inv_ref, placed
as an instance of the cell and never as a copy of its shapes, restores MID to a
full CMOS level, so Y follows A. The rows bound MID at the input of inv_ref: at
most 0.35 of VDD low and at least 0.65 of VDD high.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - Pair, XM1 and XM2
     - 4 um each, 2 fingers, 0.13 um long
     - sized with the tail in the schematic rate trials, with the low level of MID still well under 0.35 of VDD
   * - Mirror, XM3 and XM4
     - PMOS, 2 um each, 0.13 um long
     - the high level of MID near VDD
   * - Tail, XMT
     - 24 um, 12 fingers, 0.5 um long
     - the x1 tail of about 200 uA on the same VBN
   * - Output stage, XOUT
     - inv_ref
     - threshold near VDD/2 at tt and ss

The schematic sizing runs at DC, with A and A_N at the levels of a 380 mV CML
pair at tt and 400 mV at ss, gave MID at 0.175 and 0.943 of VDD at tt and at
0.100 and 0.915 of VDD at ss. The tail then sits in its linear region with MID
low, which the cell has no row on.

Layout
------

The cell is 17.76 um wide, 37 sites (``doc/template.rst``, section cml2cmos_x1 on
the template). The gain stage takes the first 15.36 um and our inv_ref sits at
the right end as an instance, so its Y pin is the cell's Y. MID carries a Metal1
label with no pin shape, so the extracted netlist keeps its name and the benches
probe ``v(xdut.mid)``. A and A_N each rise on Metal3 and pick their pair gate
with one Via2, so the pins are the same metal whichever gate each drives.

Benches
-------

Both benches drive the cell from a real cmos2cml_x1, itself driven through an
inv_ref, so A and A_N have its levels and its edges. Y carries 10 fF, and VBN
comes from cmlbias, as in ``doc/cmos2cml_x1.rst``.

- cml2cmos_x1_tran prints MID as a share of VDD in each settled state,
  mid_high_ratio with A low (twice) and mid_low_ratio with A high, and delay_ps
  from the differential input crossing to Y at VDD/2 on each edge.
- cml2cmos_x1_rate sends PRBS7 at 4, 5, 6.4, 8 and 10 Gb/s, from the 4 Gb/s
  floor past the 6 Gb/s target, and judges Y within 10% of the right rail
  (``doc/rate.rst``). The list starts at the floor, since the figure only counts
  from there and the lowest rate is the longest run. Its input comes through two
  stages, so it carries six wrapped bits each side. Its largest step is a 50th
  of the bit.

Results
-------

The figures below are from run V2 of ``doc/cmlbias.rst``, ``thruvo sim
cml2cmos_x1 --corner tt,ss`` at commit fa9471b on the netlist of ``signoff
extract``, with VBN from cmlbias. The earlier runs were made on 2026-12-20 at
commit 6704dbd, also on the extracted netlist, with VBN from the stand-in mirror
of ``doc/cmos2cml_x1.rst``.

- Run M1: ``signoff run signoff/central.toml -v`` with ``bin/`` on PATH.
- Run M2: ``thruvo sim cml2cmos_x1 --corner tt,ss --plot``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - mid_high_ratio, A low, two states
     - 0.948, 0.947
     - 0.919, 0.922
     - at least 0.65
   * - mid_low_ratio, A high
     - 0.165
     - 0.096
     - at most 0.35
   * - delay_ps, each edge
     - 102.4, 92.5
     - 118.7, 137.0
     - at most 60, stretch
   * - max_rate_gbps
     - 5
     - 4
     - at least 4, stretch 6

Every gain and rate figure of run V2 lies within its row. On the stand-in
mirror, runs M1 and M2 gave the same figures as each other, and in run M1
sign-off passed drc, lvs, pex, lef, original, logic, liberty, arcs and rebuilt
for the cell, and its gain and rate rows at tt and ss. The planted fault (A and
A_N swapped at the pair's gates, in the macro and the CDL together) is caught by
the logic check: in run M1 all three steps of cml2cmos_x1's first logic item at
tt differ, with Y at 1.200 V where the model says 0.

The rate meets its floor at ss with no listed rate to spare. At 5 Gb/s and ss, 8
of 127 bits fail, the worst at bit 25, a lone one after four zeros, at 0.960 V
against the 0.972 V that a one needs. At tt the first rate to fail is 6.4 Gb/s,
with 16 bits, the worst again at bit 25. In run M2, on the stand-in mirror, the
worst bit at 5 Gb/s and ss was bit 13, the lone one after six zeros, which
arrives with the driving cmos2cml_x1's two-step edge while MID falls slowly
through the pair, so Y rises late. Both stretch rows are missed and stand on the
pending list.

At ss and 4 Gb/s the worst centre sample of Y is 1.055 V, again at bit 25 (run
V2). The eye of Y there, from run M2, is in
``build/sim/cml2cmos_x1/cml2cmos_x1_rate/ss/eye_4.png``.

With the largest step at a 50th of the bit, run V7 of ``doc/cmlbias.rst`` gives
every rate the same verdict as run V2 at 1 ps, every latency within 0.1 ps and
every worst sample within 0.5 mV. ngspice took 2.94 CPU minutes for tt and ss
together, against 9.06 in run V2.

Since cmos2cml_x1 took its splitter (``doc/cmos2cml_x1.rst``), the bench's source
kicks VBN about 150 ps before its crossing at ss, so the transient bench reads each
state 300 ps before the crossing, as for every cell driven by a cmos2cml_x1 source.
``signoff run signoff/central.toml`` at commit 9c2ce16 gives MID at 0.947 of VDD high
and 0.165 low at tt, 0.921 to 0.922 and 0.095 at ss, delays of 97.7 and 100.6 ps at
tt and 107.3 and 147.5 ps at ss, and 6.4 Gb/s at tt and 4 at ss.

Liberty
-------

Sign-off drives a CML input pair with a straight ramp between the pin's levels,
A and A_N together in opposite senses, and times a delay from the crossing at
50% of the levels. Only the legal vectors A = 1, A_N = 0 and A = 0, A_N = 1 are
used. The characteriser does the same. It writes arcs from A (positive unate)
and from A_N (negative unate) to Y, with identical tables, at tt and ss. The
input capacitance is 13.5 fF on A and 6.9 fF on A_N at tt (run M1, charge over
the pin's own 0.38 V swing); A is larger because the mirror's Miller charge sits
on XM2's side. The table axes are input slews of 10 to 320 ps and inv_ref's loads
of 0.5 to 160 fF.

Each edge's largest step is a 10th of 3 kOhm times the load, at most 5 ps, and does
not follow the input ramp, since the gain stage sharpens the edge that reaches
inv_ref whatever A does. Against the step of a 50th of the slower of ramp and load
time constant, at most 2 ps, the tables moved by at most 0.078 of the arcs band.
The cell took 1.48 CPU minutes, where it took 3.50 in the fresh-clone CI run at
44fb0f8 (run P3 of ``doc/cmlpair_x1.rst``, design review R33). cmlpair_x1 takes the
same step.

Second opinions
---------------

- ``tests/test_cml2cmos_second_opinion.py`` runs an AC analysis from A - A_N to
  MID at the input common mode, VDD - 0.19 V at tt, and compares it with gm of
  XM2 over gds of XM2 plus gds of XM4 from the schematic's operating point. At
  commit 6704dbd, on the stand-in mirror, the hand gain was 1.75 and the AC gain
  1.65 extracted, within the test's 15%. At the common mode XM2 is close to its
  linear region, so the stage's small-signal gain is low. It works as a switch,
  as the levels above show.
- ``tests/test_cml_inputs.py`` compares the Liberty delay with the transient
  bench's delay at its slew and 10 fF, within 15%.
