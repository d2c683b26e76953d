cml2cmos_x2
===========

cml2cmos_x2 turns a CML pair back into a CMOS signal, Y = A for legal inputs,
where A_N is the complement of A, with twice the drive of cml2cmos_x1. It carries
the 400 uA tail of the x2 cells and drives 20 fF. As in cml2cmos_x1, a CML low
level sits above any inverter threshold, so a gain stage turns the pair into one
node near the rails, MID, ahead of the CMOS output stage.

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
into MID, as in cml2cmos_x1. The mirror has a current gain of 2: XM4 has two
fingers where XM3 has one. When A is high, XM2 takes the tail current and the
mirror is off, so MID falls close to ground. When A is low, XM1 takes the tail
current and XM4 sources twice it into MID, which rises close to VDD. An inverter
drawn in the cell, larger than inv_ref, restores MID to a full CMOS level into
20 fF, so Y follows A. The rows bound MID at the input of the output stage: at
most 0.35 of VDD low and at least 0.65 of VDD high.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Why
   * - Pair, XM1 and XM2
     - 4 um each, 2 fingers, 0.13 um long
     - the x1 pair, with half the load on A of the pair scaled to the tail (G1 below)
   * - Mirror input, XM3
     - PMOS, 2 um, 1 finger, 0.13 um long
     - the diode of the mirror
   * - Mirror output, XM4
     - PMOS, 4 um, 2 fingers, 0.13 um long
     - current gain of 2, so that MID's rise keeps pace with its fall
   * - Tail, XMT
     - 48 um, 24 fingers, 0.5 um long
     - the x2 tail of about 400 uA on cmlbias's VBN
   * - Output NMOS, XMON
     - 3 um, 2 fingers, 0.13 um long
     - one and a half times the width of G1's output stage, for 20 fF
   * - Output PMOS, XMOP
     - 4.5 um, 3 fingers, 0.13 um long
     - 1.5 um fingers, since a wider finger does not fit between the n-well edge and the VDD rail

The supply current in a settled state is under the tail's 400 uA: 341 uA at tt
and 232 uA at ss with A low (run T3 below). With A high nothing loads MID, so XM2
and the tail leave saturation and MID settles near ground, as in cml2cmos_x1.
With A low the tail current flows through the diode XM3, whose drop leaves the
tail in its linear region too. Run T4, an operating point of the CDL at commit
f024889 with VBN from the extracted cmlbias, A_N at VDD and A 0.38 V under it,
puts D1 at 0.228 V and the tail node at 0.174 V at tt, and at 0.140 V and 0.090
V at ss; its deck was not kept. A mirror of 4 um into 8 um, tried in the sweep
below, raises the supply current at ss to 287 uA but slows MID's fall, and the
slower edge at ss grows from 115 to 140 ps. The cell has no row on its supply
current.

Gain-stage trials
-----------------

We tried four gain stages on the schematic before any layout, each with its own
output inverter, at tt and ss. The decks and the script are in
``cells/cml2cmos_x2/trials/``: ``tran.sp`` reads MID's levels, the delay, MID's
edges with the current into MID, the supply current and the charge into A, and
``rate.sp`` runs PRBS7 at 4, 5, 6.4, 8 and 10 Gb/s with a largest step of a 50th
of the bit, judged by thruvo.rate's picks. ``run.py`` puts zero-volt sources
between MID and the drains on it, so that the current into MID is read apart
from the gates on MID. VBN comes from an extracted cmlbias on IREF = 50 uA, and
the source cells are their extracted netlists.

- G1 is the x1 gain stage scaled to the tail: 8 um pair, 4 um mirror devices,
  output inverter of 2 um and 3 um.
- G2 is G1 with a PMOS helper XM5 (0.5 um, 0.5 um long) from VDD to D1, its gate
  on MID, which lifts D1 and turns the mirror off as MID falls. It is weak enough
  that XM1 still pulls D1 down with MID low, so the stage does not latch.
- G3 is a push-pull stage: two PMOS diodes on the pair's drains, one mirrored
  into MID as its pull-up and one into an NMOS mirror as its pull-down, so that
  each edge of MID gets the tail current and the pair's drains stay off MID.
- G4 is the stage taken: the 4 um x1 pair with a mirror of current gain 2 (2 um
  into 4 um) and an output inverter of 3 um and 4.5 um.

G1 to G3 were set before the first run. G4 came out of an exploratory sweep of
G1 on tt and ss transients alone (pair 4 or 8 um, mirror 2 to 8 um, mirror ratio
1 or 2, output NMOS 2 to 6 um), which showed that G1's delay is set by the slower
edge at ss, MID's rise through the mirror, and that the 8 um pair's 21 to 24 fF
on A slows the source's edge. The sweep's decks were not kept.

Each trial is driven as the benches drive the cell: a CMOS edge into a
cmos2cml_x1, then a cmlbuf_x1. The trials ran twice, with an inv_ref shaping
the edge ahead of the cmos2cml_x1 and with the 20 ps edge straight into it.

- Run T1: ``taskset -c 6-7 python3 cells/cml2cmos_x2/trials/run.py`` at commit
  f024889, every stage at tt and ss with the inv_ref.
- Run T2: the same with ``--direct``, the 20 ps edge straight into the
  cmos2cml_x1.
- Run T3: ``run.py --netlist extracted --stages g4``, with and without
  ``--direct``, at the same commit, on the netlist of ``signoff extract
  signoff/core.toml cml2cmos_x2``: the chosen stage as drawn.

.. list-table:: Gain-stage trials, runs T1 and T2 on the schematic and T3 as drawn
   :header-rows: 1

   * - Stage, corner
     - MID low, high (of VDD)
     - Rate, inv_ref / direct (Gb/s)
     - Delay, A rise / fall (ps)
     - MID fall (ps) at current (uA)
     - MID rise (ps) at current (uA)
     - Supply, A low / high (uA)
     - A (fF)
   * - G1, tt
     - 0.161, 0.951
     - 6.4 / 6.4
     - 97.9 / 110.9
     - 51.8 at 81
     - 82.6 at 63
     - 372 / 340
     - 24.1
   * - G1, ss
     - 0.095, 0.923
     - 5 / 5
     - 110.3 / 161.8
     - 57.8 at 63
     - 92.9 at 43
     - 318 / 228
     - 21.3
   * - G2, tt
     - 0.158, 0.951
     - 6.4 / 6.4
     - 101.7 / 116.2
     - 55.7 at 97
     - 87.0 at 73
     - 372 / 339
     - 24.2
   * - G2, ss
     - 0.092, 0.923
     - 4 / 4
     - 114.1 / 168.6
     - 61.4 at 77
     - 98.1 at 52
     - 318 / 224
     - 21.4
   * - G3, tt
     - 0.041, 0.957
     - 5 / 5
     - 137.9 / 115.0
     - 70.8 at 73
     - 67.2 at 79
     - 482 / 682
     - 15.4
   * - G3, ss
     - 0.063, 0.944
     - 0 / 4
     - 194.0 / 142.8
     - 91.9 at 44
     - 79.7 at 52
     - 414 / 544
     - 14.3
   * - G4, tt
     - 0.164, 0.928
     - 6.4 / 8
     - 94.0 / 80.7
     - 59.2 at 99
     - 58.1 at 118
     - 343 / 330
     - 12.2
   * - G4, ss
     - 0.101, 0.929
     - 5 / 6.4
     - 110.8 / 114.6
     - 64.7 at 79
     - 67.6 at 82
     - 234 / 197
     - 11.2
   * - G4 as drawn, tt
     - 0.166, 0.927
     - 6.4 / 6.4
     - 97.7 / 86.7
     - 58.7 at 131
     - 63.3 at 136
     - 341 / 328
     - 12.7
   * - G4 as drawn, ss
     - 0.102, 0.929
     - 5 / 6.4
     - 117.2 / 124.5
     - 65.9 at 108
     - 76.4 at 98
     - 232 / 196
     - 11.9

The rate is the highest listed rate that passes with every lower one, with the
inv_ref and direct. Every other figure is from the run with the inv_ref. The
delay runs from the differential crossing of A - A_N to Y at VDD/2. MID's edges
run from 20% to 80% of its settled swing, and the current is the mean current
into MID from its drains over that span, out of MID for the fall. The supply
current is the cell's, in each settled state. A's capacitance is the charge into
A over A's own step, the mean of both edges.

The first failing rate of each run fails as follows. A one needs Y at 0.9 of VDD
and a zero at most 0.1 of VDD at the bit's centre.

.. list-table:: First failing rate (Gb/s), runs T1 to T3
   :header-rows: 1

   * - Stage, corner
     - With the inv_ref
     - Direct
   * - G1, tt
     - 8: 16 bits, worst Y 0.715 V at bit 41
     - 8: 19 bits, worst Y 0.211 V at bit 81
   * - G1, ss
     - 6.4: a swallowed pulse, 52 crossings of Y for 70 transitions
     - 6.4: 16 bits, worst Y 0.540 V at bit 81
   * - G2, tt
     - 8: 24 bits, worst Y 0.691 V at bit 41
     - 8: 20 bits, worst Y 0.308 V at bit 81
   * - G2, ss
     - 5: 3 bits, worst Y 0.110 V at bit 81
     - 5: 6 bits, worst Y 0.112 V at bit 81
   * - G3, tt
     - 6.4: 16 bits, worst Y 0.884 V at bit 13
     - 6.4: 16 bits, worst Y 1.043 V at bit 37
   * - G3, ss
     - 4: 16 bits, worst Y 0.931 V at bit 13
     - 5: 32 bits, worst Y 0.609 V at bit 121
   * - G4, tt
     - 8: 16 bits, worst Y 0.718 V at bit 76
     - 10: 26 bits, worst Y 0.732 V at bit 106
   * - G4, ss
     - 6.4: a swallowed pulse, 54 crossings of Y for 70 transitions
     - 8: 24 bits, worst Y 0.776 V at bit 76
   * - G4 as drawn, tt
     - 8: 16 bits, worst Y 0.642 V at bit 76
     - 8: 16 bits, worst Y 1.050 V at bit 106
   * - G4 as drawn, ss
     - 6.4: a swallowed pulse, 50 crossings of Y for 70 transitions
     - 8: 24 bits, worst Y 0.711 V at bit 76

We took G4, for the best rate and delay at ss.

- Rate. With the inv_ref, G4 and G1 pass 5 Gb/s at ss, G2 4 and G3 none. At
  5 Gb/s and ss G4's worst sample is Y at 1.066 V in a one, 94 mV above the
  0.972 V that a one needs, and G1's is Y at 65 mV in a zero, 43 mV under the
  108 mV that a zero allows. Without the inv_ref, G4 passes 6.4 Gb/s at ss and
  8 at tt, a listed rate above G1 at both corners.
- Delay. G4's slower edge at ss is 115 ps against G1's 162, G2's 169 and G3's
  194. Its two edges lie within 14 ps of each other at both corners.
- A's load is half G1's, 11 to 12 fF, which speeds the driving cmlbuf_x1.
- G2's helper raises the current out of MID over its fall from 81 to 97 uA at
  tt, but its gate sits on MID and it holds D1 up as MID rises, so both of its
  delays are longer than G1's. G3's second mirror adds a pole to the pull-down
  path, and its edges are the slowest of the four at ss.

No stage meets the 60 ps delay of the stretch row, nor 8 Gb/s at ss. In G1 and
G4 the output inverter takes most of the delay: in G4 at ss, MID crosses VDD/2
37 to 44 ps after the input and Y crosses 66 to 76 ps after MID (run T2), and in
G1 at tt Y crosses 63 to 69 ps after MID (run T1). MID's
currents are well under the tail's because MID swings while the input is still
steering the pair: over G4's fall at tt the mirror still sources 211 uA, and
over its rise XM2 still sinks 154 uA (run T3, with the inv_ref).

With the inv_ref, the source chain itself shrinks the lone bits at ss: at 6.4
Gb/s the least |A - A_N| at a bit centre is 165 mV against 304 mV at 5 Gb/s, and
at 8 Gb/s A - A_N loses crossings (G4 in run T1). So the benches drive the cmos2cml_x1 straight
from the 20 ps edges, as cmlbuf_x1's benches do, and the rate figure at ss then
belongs to the cell.

Layout
------

The cell is 28.80 um wide, 60 sites, on the row template. It follows
cml2cmos_x1's gain stage: the pair and the mirror on the left, the tail to their
right, and the output inverter at the right end, drawn in the cell. No finger
count changed from the schematic. All values are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Active, x
     - Active, y
   * - XM1
     - 2 of 2
     - 0.72 to 2.04
     - 3.24 to 5.24
   * - XM2
     - 2 of 2
     - 2.25 to 3.57
     - 3.24 to 5.24
   * - XMT
     - 24 of 2, l 0.5
     - 3.78 to 25.20
     - 3.24 to 5.24
   * - XM3
     - 1 of 2
     - 0.72 to 1.53
     - 6.10 to 8.10
   * - XM4
     - 2 of 2
     - 2.25 to 3.57
     - 6.10 to 8.10
   * - XMON
     - 2 of 1.5
     - 26.16 to 27.48
     - 3.74 to 5.24
   * - XMOP
     - 3 of 1.5
     - 26.16 to 27.99
     - 6.10 to 7.60

- The inputs cross as in cml2cmos_x1. A enters on track P and A_N on track N at
  the left edge, each rises or drops on Metal3 across the Metal2 lines from both
  pair gates, and one Via2 on each picks its gate.
- The mirror's gate bar runs above both pmos, over XM4's two fingers, with its
  contact on D1, which makes XM3 a diode. XM4's drain strip sits over XM2's.
- MID joins the drains of XM2 and XM4 on Metal1, carries a Metal1 label MID
  without a pin shape, and runs on track P over the tail to the output stage.
- The tail is the shared tail of the CML cells, with 24 fingers in place of 12.
- The output nmos sits 0.50 um higher than the row's nmos, so that its 1.5 um
  fingers end under the gate bar as a 2 um finger does. One bar above the nmos
  joins both nmos gates and the three pmos gates, and its contact sits left of
  both devices, where MID rises from track P on Metal2. Y takes a Via1 from the
  nmos drain onto track P to the right edge, and the pmos's second drain joins
  its first below the pmos.

``thruvo build``, ``thruvo drc`` on the three abutted pairs of the cell, ``thruvo
lvs`` and ``thruvo pex --mode RC`` pass at commit f024889. kpex gives 2.15 fF of
wiring on A, 1.61 fF on A_N and 2.11 fF on Y. At commit 7939874, after the merge
of main's shared tail, the cell's GDS is the same as at f024889, and ``thruvo
drc cml2cmos_x2 cml2cmos_x1 cmos2cml_x1 cmlbuf_x1``, the 48 abutted pairs of the
four cells, finds no violation.

Benches
-------

Both benches drive the cell from a cmos2cml_x1 followed by a cmlbuf_x1, the chain
a SerDes has. The 20 ps edges of the pattern drive the cmos2cml_x1 straight, its
outputs crossed, as in cmlbuf_x1's benches (see Gain-stage trials). Y carries 20
fF, and VBN comes from cmlbias on IREF = 50 uA for every tail.

- cml2cmos_x2_tran prints MID as a share of VDD in each settled state,
  mid_high_ratio with A low (twice) and mid_low_ratio with A high, and delay_ps
  from the differential input crossing to Y at VDD/2 on each edge, with
  cml2cmos_x1's measurement. Each state is read 300 ps before the differential
  crossing. Since cmos2cml_x1 took its splitter, its tail's kick reaches VBN, and
  with it the cell's tail, about 150 ps before the crossing at ss, and MID moved
  11.4 mV in the 200 ps before a reading at 100 ps (signoff run at 40eec19), so
  every cell driven by a cmos2cml_x1 source is read at 300 ps
  (``thruvo.measure.CML_SOURCE_SETTLED``).
- cml2cmos_x2_rate sends PRBS7 at 4, 5, 6.4, 8 and 10 Gb/s, from the 4 Gb/s floor
  past the 8 Gb/s target, and judges Y within 10% of the right rail. Its input
  comes through two stages, so it carries six wrapped bits each side.

The rate bench's largest step is a 100th of the bit. Run S1, ``taskset -c 6-7
python3 cells/cml2cmos_x2/trials/step.py 1p '20p/$rate' '10p/$rate'`` at commit
0bf144c, ran the bench at 1 ps, at a 50th and at a 100th of the bit, at tt and ss
on the extracted netlist.

.. list-table:: Against 1 ps, run S1
   :header-rows: 1

   * - Largest step
     - Verdicts
     - Latency, worst change
     - Worst sample, worst change
     - ngspice CPU, tt and ss
   * - a 50th of the bit
     - all the same
     - 0.074 ps
     - 2.85 mV
     - 1.87 and 2.16 minutes
   * - a 100th of the bit
     - all the same
     - 0.054 ps
     - 0.46 mV
     - 3.96 and 3.81 minutes
   * - 1 ps
     - reference
     -
     -
     - 5.89 and 5.42 minutes

A 50th of the bit, cml2cmos_x1's step, moves the worst samples by more than 0.5
mV, by 1.02 mV at 6.4 Gb/s and ss and by up to 2.85 mV at the failing rates, so
the bench takes a 100th. At 10 Gb/s a 100th of the bit is 1 ps.

Results
-------

The figures below are from run X1, ``taskset -c 6-7 python3 -m thruvo sim
cml2cmos_x2 --corner tt,ss`` at commit 0bf144c on the netlist of ``signoff
extract signoff/core.toml cml2cmos_x2``, with the rate bench at a 100th of the
bit. The transient bench then read each state 300 ps before its edge. Its
figures are the same to the digits shown with cml2cmos_x1's 100 ps, from the
same command with ``--bench cml2cmos_x2_tran`` at commit 12004fc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - mid_high_ratio, A low, two states
     - 0.927, 0.927
     - 0.929, 0.929
     - at least 0.65
   * - mid_low_ratio, A high
     - 0.166
     - 0.102
     - at most 0.35
   * - delay_ps, A rise and A fall
     - 101.2, 84.7
     - 120.5, 120.4
     - at most 60, stretch
   * - max_rate_gbps
     - 6.4
     - 6.4
     - at least 4, stretch 8

Every gain and rate figure lies within its row at both corners. At 8 Gb/s, 16
bits fail at tt, the worst at bit 76 with Y at 1.052 V where a one needs 1.080
V, and 24 bits fail at ss, the worst at bit 106 with Y at 0.712 V. Both stretch
rows are missed. The rate bench took 3.86 CPU minutes at tt and 3.81 at ss.
Since then cmos2cml_x1 took its splitter, which changes the bench's source. Run
X4, ``signoff run signoff/core.toml`` at commit 9c2ce16, gives the figures below,
and the run that CI makes gives them again each time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - mid_high_ratio, A low, two states
     - 0.927, 0.927
     - 0.929, 0.929
     - at least 0.65
   * - mid_low_ratio, A high
     - 0.166
     - 0.102
     - at most 0.35
   * - delay_ps, A rise and A fall
     - 100.1, 85.7
     - 119.6, 124.6
     - at most 60, stretch
   * - max_rate_gbps
     - 6.4
     - 6.4
     - at least 4, stretch 8

At 8 Gb/s and tt, 16 bits fail, the worst at bit 76 with Y at 1.023 V, and at ss Y
swallows pulses, 36 crossings for the 70 transitions up to the last judged bit.

Characterisation
----------------

The characteriser times cml2cmos_x2 as it times cml2cmos_x1: its own output inverter
sharpens whatever edge the gain stage gives it, so the largest step is a 10th of 3 kOhm
times the load, at most 5 ps, whatever the input ramp. Each edge's window is a 0.5 ns
floor plus 10 kOhm times the load and 5 fF, half of cml2cmos_x1's 20 kOhm, since the
output inverter has about twice inv_ref's drive. Run X3, ``thruvo.characterise.characterise``
at tt and ss on the extracted netlist at commit efa69ae, compared these tables with the
default's, a 50th of the slower of ramp and time constant at most 2 ps with a 20 kOhm
window, scored by ``thruvo.study.largest_change`` against the arcs band.

.. list-table::
   :header-rows: 1

   * - Window and step
     - CPU minutes
     - Largest change, share of the band
   * - 20 kOhm, a 50th, at most 2 ps
     - 4.67
     - reference
   * - 20 kOhm, a 10th of the load's, at most 5 ps
     - 2.35
     - 0.124
   * - 10 kOhm, a 10th of the load's, at most 5 ps (taken)
     - 1.70
     - 0.122

The change lies in the transitions at light loads, 0.24 ps at most, and the step
alone makes it. The window adds nothing to it.

Second opinion
--------------

``tests/test_cml2cmos_x2_second_opinion.py`` checks MID's fall against C dV / I
at tt and ss on the extracted netlist. It reads the bench's ``tran.txt`` from
sign-off's core run when that exists, and otherwise runs the bench itself.

- I is the current that XM2 less XM4 draws out of MID at the middle of its span,
  with A and A_N held at the bench's settled levels for A high.
- C is MID's capacitance from an AC run at each settled state, MID held at its
  settled level, the mean of both: the gates of the output stage, the drains on
  MID and the extracted wiring.
- dV is 60% of MID's settled swing, the span from 80% down to 20%.

.. list-table:: MID's fall, run X2
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - I, out of MID (uA)
     - 360.2
     - 318.5
   * - C (fF)
     - 28.56
     - 23.43
   * - Hand fall, C dV / I (ps)
     - 43.4
     - 39.4
   * - Bench fall (ps)
     - 57.4
     - 59.9
   * - Fall with a 2 ps CML step (ps)
     - 37.3
     - 37.9

Run X2 is ``taskset -c 6-7 python3 -m unittest
tests.test_cml2cmos_x2_second_opinion`` at commit 7939874. With no sign-off run
of the core configuration, the test ran the bench itself, and it took 19.7 s.

The test's band is 25%. Twice the fall lies outside it, and so does the rise's
hand figure, 1.28 times the fall's at tt and 1.56 at ss, since the current into
MID with A low is 0.78 and 0.64 of the current out of it with A high. So the band
catches a factor of 2 and a swapped edge.

- The bench's fall is 32% over the hand figure at tt and 52% at ss, outside the
  band. The test is kept as an expected failure on the pending list with this
  error.
- Driven by a 2 ps CML step at the bench's levels in place of its source, the
  same cell and load fall 14% under the hand figure at tt and 4% under at ss,
  inside the band.

So C and I hold for a settled input, and the gap is the input's edge. Over the
bench's fall the pair is still steering: the mean current out of MID is 135 uA
at tt and 119 uA at ss against the 360 and 319 uA of the hand figure, while XM4
still sources 213 and 180 uA (run T3, direct).
