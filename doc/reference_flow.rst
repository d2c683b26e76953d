Reference flow: inv_ref
=======================

inv_ref is the lv_nmos/lv_pmos inverter of the Analog Inverter Tutorial, redone
as script output on our cell row template. It is also the output stage of
cml2cmos_x1, so it is sized to drive that cell's 10 fF load at 4 Gb/s and more,
with its threshold near VDD/2 at tt and ss.

Design
------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Place
   * - A
     - input
     - Metal2
     - track P, left edge
   * - Y
     - output
     - Metal2
     - track P, right edge
   * - VDD
     - supply
     - Metal1
     - top rail
   * - VSS
     - ground
     - Metal1
     - bottom rail

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W
     - L
     - Fingers
   * - XMN
     - sg13_lv_nmos
     - 1.0 um
     - 0.13 um
     - 1
   * - XMP
     - sg13_lv_pmos
     - 1.5 um
     - 0.13 um
     - 1

The pmos is 1.5 times the nmos, which puts the threshold at 0.50 of VDD at both
corners. The cell is 2.40 by 11.34 um on the row template (doc/template.rst).

The tutorial's steps and ours
-----------------------------

Each step of the Analog Inverter Tutorial has a command here, and every figure
below is printed by one.

.. list-table::
   :header-rows: 1

   * - Tutorial step
     - Here
   * - Schematic entry in xschem (section 2.1)
     - hand-written ``cells/inv_ref/inv_ref.cdl``
   * - DC and transient benches in ngspice (sections 2.2 to 2.4)
     - ``cells/inv_ref/bench_dc.sp`` and ``bench_tran.sp``, run by
       ``thruvo sim``, with ``wrdata`` output measured by ``thruvo/measure.py``
   * - Layout in KLayout from SG13_dev PCells (section 2.5)
     - ``thruvo build inv_ref``, the Ruby macro ``cells/inv_ref/inv_ref.rb``
       with the kit's nmos and pmos PCells and the template's own ties
   * - Extraction with KLayout-PEX and its Magic engine (sections 3.1 to 3.3)
     - ``signoff extract signoff/central.toml inv_ref``, Magic with wire
       resistance (``parasitics = "rc"``), the netlist that we characterise and
       sign off. ``thruvo pex inv_ref --mode RC`` runs kpex 0.3.15 with its Magic
       engine as the tutorial does, for comparison.
   * - Post-layout simulation (section 3.4)
     - ``thruvo sim inv_ref``, the same decks on the extracted netlist, and
       ``thruvo sim inv_ref --netlist pex`` on kpex's
   * - Convergence helpers (section 5.3)
     - none used, since no ngspice log showed a convergence failure

``thruvo sim`` gives every ngspice run its own folder with the kit's .spiceinit,
one thread and PDK=ihp-sg13g2, and writes the deck as sign-off does, so that
sign-off's own runs of the same benches print the same figures.

Runs
----

All runs were made on 2026-12-19 at commit 919eb82. The figures are copied from
their output.

- Run S: ``thruvo sim inv_ref --corner tt,ss --schematic --against sg13g2_inv_1``
- Run E: ``thruvo sim inv_ref --corner tt,ss --against sg13g2_inv_1``, after
  ``signoff extract signoff/central.toml inv_ref sg13g2_inv_1``
- Run H: ``python3 -m unittest tests.test_second_opinion -v``
- Run O: ``signoff run signoff/central.toml -v``

The runs of the side-by-side table were made on 2026-12-20 at commit 0145ae4,
after ``thruvo build inv_ref`` and ``signoff extract signoff/central.toml
inv_ref``.

- Run S2: ``thruvo sim inv_ref --corner tt,ss --schematic``
- Run E2: ``thruvo sim inv_ref --corner tt,ss``
- Run K2: ``thruvo pex inv_ref --mode CC``, then ``thruvo pex inv_ref --mode RC``
  and ``thruvo sim inv_ref --corner tt,ss --netlist pex``
- Run L: ``thruvo lvs inv_ref``

Transfer curve
--------------

bench_dc sweeps A from 0 to VDD in 1 mV steps. The threshold is where Y equals
A, and the gain is the steepest slope of the curve.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
     - Limit
   * - vm_ratio
     - 0.5026
     - 0.5026
     - 0.5017
     - 0.5017
     - 0.42 to 0.58
   * - gain
     - 17.16
     - 17.15
     - 15.84
     - 15.84
     - at least 5

Runs S and E. The transfer curve is a DC figure, so the extracted wiring leaves
it unchanged to four digits.

Transient
---------

bench_tran drives inv_ref from an ideal 20 ps pulse through one shaping
inv_ref, which also drives three more, so the device under test sees the edge of
a fanout-of-four stage. The device drives four inv_ref, each loaded by four of
its own. Delays are taken at VDD/2 from A to Y, slews from 10% to 90%, and the
energy is what the device's own supply delivers over one period, divided by the
two output transitions.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
   * - tpd_ps (FO4)
     - 75.2
     - 68.6
     - 116.6
     - 107.8
   * - tphl_ps
     - 78.7
     - 72.2
     - 121.2
     - 113.0
   * - tplh_ps
     - 71.7
     - 64.9
     - 112.0
     - 102.6
   * - slew_rise_ps
     - 119.2
     - 110.7
     - 174.7
     - 161.3
   * - slew_fall_ps
     - 84.3
     - 80.7
     - 128.1
     - 123.9
   * - energy_fj
     - 16.90
     - 15.37
     - 13.09
     - 12.11

Runs S and E. The stretch row inv_ref_delay asks for at most 50 ps, which
neither corner meets, and it stands on the pending list with these figures.

Schematic against extracted
---------------------------

The extracted netlist is 8 to 9% faster than the schematic at both corners,
not slower. The kit's MOS models take ``pre_layout=1`` by default and then add their
own estimate of the layout's parasitics, while Magic writes ``pre_layout=0``
with the drawn diffusion areas and the extracted wiring. The drawn cell thus
carries less than the kit's estimate. Sign-off's pex check reports 2.06 fF of wiring
capacitance in inv_ref (run O).

The extracted netlist ties the nmos body to VSS through 2.2 kOhm of substrate,
a path that the schematic lacks. The transfer curve above shows no effect of
it.

Schematic, sign-off's extraction and kpex
-----------------------------------------

The tutorial's last step runs the same benches on the schematic and on kpex's
netlist. We add the netlist of ``signoff extract``, which is the one we
characterise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic (run S2)
     - tt signoff extract (run E2)
     - tt kpex RC (run K2)
     - ss schematic (run S2)
     - ss signoff extract (run E2)
     - ss kpex RC (run K2)
   * - vm_ratio
     - 0.5026
     - 0.5026
     - 0.5026
     - 0.5017
     - 0.5017
     - 0.5017
   * - gain
     - 17.16
     - 17.15
     - 17.15
     - 15.84
     - 15.84
     - 15.84
   * - FO4 tpd_ps
     - 75.21
     - 68.55
     - 73.73
     - 116.60
     - 107.83
     - 116.24
   * - energy_fj
     - 16.90
     - 15.37
     - 16.54
     - 13.09
     - 12.11
     - 13.05

The wiring capacitance of a net is the sum of every capacitor with a terminal
on it, to any other net or to the substrate.

.. list-table::
   :header-rows: 1

   * - Net
     - signoff extract (run E2)
     - kpex Magic CC (run K2)
     - kpex Magic RC (run K2)
   * - A
     - 0.726 fF
     - 0.722 fF
     - 1.031 fF
   * - Y
     - 0.869 fF
     - 0.863 fF
     - 1.265 fF

Sign-off's Magic and kpex's Magic engine in CC mode agree within 1% on both
nets, as they run the same Magic 8.3.629 on the same technology. kpex's RC
netlist carries 0.31 fF more on A and 0.40 fF more on Y. Each of those equals
the net's coupling capacitance: the RC netlist gives every net a capacitance to
the substrate equal to its whole capacitance, and keeps the coupling capacitors
as well. That extra load makes kpex's FO4 delay 7.6% slower than sign-off's at
tt and 7.8% at ss. We keep it as a known miss in the tests and on the pending
list, and we characterise on sign-off's netlist. The threshold and gain are DC
figures and agree to four digits on all three netlists.

Before simulating, ``thruvo sim --netlist pex`` gives every MOS of kpex's netlist
``pre_layout=0``, as sign-off's netlist has, since the extraction already holds
the layout's parasitics. It also gives inv_ref's unconnected VBN strip 1e15 Ohm
to ground, as sign-off does, since a net on capacitors alone makes the matrix
singular.

kpex writes no ``ext2spice rthresh``, so the 100 Ohm threshold is not applied.
``thruvo pex`` reads the thresholds back from the script that kpex wrote and
says so in its log: cthresh 0.01 fF applied, rthresh not applied, and 36 of the
37 resistors under 100 Ohm. Magic 8.3.629 ignores rthresh in our own script too.
Whether the Metal1 sidewall term that all these extractions use is right is the
subject of ``doc/extraction.rst``.

The kit's KLayout LVS deck also matches inv_ref's layout against its CDL
(``thruvo lvs inv_ref``, run L). The deck reads the kit's devices as M lines,
so ``thruvo lvs`` translates the CDL's subcircuit calls of kit devices into a
copy in ``build/lvs/``. The deck extracts the kit's ptap1 and ntap1 PCells as
resistor devices, which is why the template now draws its own ties
(``doc/template.rst``).

Against the kit's inverter
--------------------------

The same two benches ran on sg13g2_inv_1 through a wrapper that gives it
inv_ref's name and port order, on its schematic (run S) and on its layout
extracted by ``signoff extract`` (run E). Every inverter in the bench, device
and loads, is then the kit's, so each cell is timed at its own fanout of four.

.. list-table::
   :header-rows: 1

   * - Figure
     - inv_ref
     - sg13g2_inv_1
     - Run
   * - Area, um2
     - 27.22 (2.40 by 11.34)
     - 5.44 (1.44 by 3.78)
     - O, and the kit's LEF
   * - nmos and pmos W, um
     - 1.0 and 1.5
     - 0.74 and 1.12
     - the netlists
   * - FO4 tpd, tt extracted, ps
     - 68.6
     - 64.2
     - E
   * - FO4 tpd, ss extracted, ps
     - 107.8
     - 101.4
     - E
   * - FO4 tpd, tt schematic, ps
     - 75.2
     - 76.1
     - S
   * - Energy per transition, tt extracted, fJ
     - 15.37
     - 10.70
     - E
   * - Energy per transition, ss extracted, fJ
     - 12.11
     - 8.41
     - E

The two cells have the same width ratio, so their schematic FO4 delays agree
within 1%. Extracted, inv_ref is 7% slower, most likely because its drains join over a
3 um Metal1 column that the row template's height asks for. Its energy is
1.44 times the kit cell's, a little over its width ratio of 1.35. The 50 ps stretch row is
out of reach for an lv inverter at fanout of four on this bench, whichever of
the two cells is used.

Liberty and datasheet row
-------------------------

``thruvo characterise`` makes the NLDM tables of inv_ref from its extracted
netlist at tt and ss, and ``thruvo liberty`` writes them as one Liberty file a
corner. The tables are made as follows.

- Grid. Eight input transitions from 0.01 to 1.28 ns, each twice the last, by
  eight loads of 0.5, 2, 5, 10, 20, 40, 80 and 160 fF. Each grid point is one
  transient in which the input ramps one way and back, so one transient gives
  both edges. The loads of one slew at one corner share one ngspice session
  (section Sessions below).
- Driver. A straight ramp from rail to rail, whose time between 20% and 80% of
  VDD is the table's input transition. The full ramp is thus 1/0.6 of it.
- Thresholds. Delays run from the input's 50% crossing to the output's, and
  transitions from 20% to 80% of VDD with a slew derate of 1, as in the kit's
  libraries.
- Energy. The supply energy over each output edge, less the leakage of the
  state on either side of the output's 50% crossing and, on a rising output,
  less the load's C VDD^2. The tables hold it in pJ per edge.
- Input capacitance. The charge the driver moves into A over one edge, over
  VDD, at the grid point of 0.08 ns and 10 fF. The Liberty ``capacitance`` is
  the mean of the rising and the falling edge.
- Leakage. One DC run with A low and one with A high. ``cell_leakage_power``
  is the mean of the two.

``thruvo datasheet`` gives a cell's row from one Liberty file. The FO4 point is
where a chain of the cell, each loaded by four of its own input capacitance,
passes on the transitions it receives. Delays and transitions are read there,
and the energy per cycle is rise_power plus fall_power at the same slews and
load. It is internal energy, without the load's C VDD^2, so it is not the
bench's energy per transition above.

``thruvo verilog`` writes the specify block of ``cells/inv_ref/inv_ref.v``
from the typical Liberty file, with the FO4 delays rounded to 1 ps,
``(A => Y) = (0.067, 0.065)``. It fails if a delay lies outside the range of
its table in either corner's file, and the rebuilt check holds the committed
model to the one written from a fresh characterisation.

In CI the characterisation of inv_ref at both corners is 128 grid points and 4
leakage runs. On two cores, in the fresh-clone run of ``.ci/run`` at commit
63ad0a5 under ``taskset -c 0,1``, when each grid point was an ngspice run of its
own, the stage took 0.69 wall minutes and 1.26 CPU minutes,
against the architecture's budget of 5 and 10.

We made the following runs on 2026-12-20 at commit 63ad0a5, from a clean
``build/``, on six cores.

- R1: ``make views``. The Liberty files and the Verilog model it writes from a
  fresh extraction and characterisation (132 ngspice runs) are identical to the
  committed ones.
- R2: ``signoff extract signoff/central.toml sg13g2_inv_1``, then
  ``thruvo characterise inv_ref --against sg13g2_inv_1 --corner tt,ss``
  (132 ngspice runs), then ``thruvo liberty --against sg13g2_inv_1``, which
  writes one Liberty file a corner into ``build/against/`` with the area of the
  kit's LEF SIZE, 1.44 by 3.78 um.
- R3: ``thruvo datasheet`` on the Liberty files of R1 for inv_ref, on the
  kit's sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C
  libraries for sg13g2_inv_1, and on those of R2 for sg13g2_inv_1.
- R4: ``python3 -m unittest tests.test_second_opinion -v``.
- R5: ``python3 -m thruvo.study inv_ref``, the grid study below.
- R6: ``python3 -m thruvo.study inv_ref --step``, the step study below.
- O2: ``signoff run signoff/central.toml -v``.

Every figure below is printed by R3. The columns name the Liberty it read:
ours from R1, the kit's own, and ours from R2 with the kit's layout on our
benches. The last column is R2 against the kit's Liberty.

.. list-table:: tt, 1.2 V, 25 C
   :header-rows: 1

   * - Figure
     - inv_ref, R1
     - sg13g2_inv_1, kit
     - sg13g2_inv_1, R2
     - R2 against kit
   * - Area, um2
     - 27.22
     - 5.44
     - 5.44
     - equal
   * - Input capacitance, fF
     - 4.44
     - 2.87
     - 3.09
     - +7.9%
   * - FO4 load, fF
     - 17.77
     - 11.47
     - 12.38
     - +7.9%
   * - FO4 delay, rise and fall, ps
     - 66.9 and 64.7
     - 62.0 and 60.8
     - 62.3 and 60.8
     - +0.5% and +0.0%
   * - FO4 delay, mean, ps
     - 65.8
     - 61.4
     - 61.5
     - +0.2%
   * - Leakage, pW
     - 60.9
     - 63.0
     - 45.8
     - -27.4%
   * - Energy per cycle at FO4, fJ
     - 5.11
     - 3.35
     - 3.52
     - +5.2%

.. list-table:: ss, 1.08 V, 125 C
   :header-rows: 1

   * - Figure
     - inv_ref, R1
     - sg13g2_inv_1, kit
     - sg13g2_inv_1, R2
     - R2 against kit
   * - Area, um2
     - 27.22
     - 5.44
     - 5.44
     - equal
   * - Input capacitance, fF
     - 4.28
     - 2.70
     - 2.98
     - +10.1%
   * - FO4 load, fF
     - 17.13
     - 10.81
     - 11.90
     - +10.1%
   * - FO4 delay, rise and fall, ps
     - 104.7 and 101.9
     - 96.4 and 96.9
     - 97.3 and 96.3
     - +0.9% and -0.6%
   * - FO4 delay, mean, ps
     - 103.3
     - 96.7
     - 96.8
     - +0.1%
   * - Leakage, pW
     - 411.6
     - 306.5
     - 301.3
     - -1.7%
   * - Energy per cycle at FO4, fJ
     - 4.21
     - 2.69
     - 2.91
     - +8.1%

Our bench on the kit's layout and the kit's own Liberty agree on the FO4
delay to 0.2% at tt and 0.1% at ss, and on each edge within 1%. Each column is
taken at its own FO4 point, so the load follows the input capacitance. They
differ as follows.

- Input capacitance. Ours is 7.9% higher at tt and 10.1% at ss.
- Leakage at tt. Ours is 27% lower. By state, our bench gives 54.0 pW with A
  high and 37.5 pW with A low, where the kit's library gives 82.5 and 43.5 pW.
  At ss the two agree within 1.7%.
- Energy. Ours is 5.2% higher at tt and 8.1% at ss.

We have not measured the cause of any of these differences.

Between the two cells, inv_ref's Liberty gives an FO4 delay 7.2% over the
kit's at tt and 6.8% at ss, close to the 6.9% of run E. Its input capacitance
is 1.55 times the kit cell's and its energy 1.53 times at tt. Its leakage is
3% under the kit's at tt and 34% over it at ss.

Grid and step
-------------

Sign-off's arcs check takes one grid point of each table and any sharp bend.
The tables must also hold between grid points, where a timer interpolates, so
we characterised inv_ref once more on a grid with the midpoint of each pair of
neighbouring slews and loads put in (15 by 15 points, 454 ngspice runs), and
compared each midpoint with the bilinear interpolation of the 8 by 8 tables
(run R5). The worst midpoint of any table, at either corner, is 0.65 of the
arcs band of 5% or 2 ps. It is cell_rise at tt, slew 0.96 ns and load 60 fF,
where the table gives 457.9 ps against 473.3 ps in ngspice. The band binds on
the slow, heavily loaded side of the grid, where the delay bends most against
input slew.

Every run limits its largest time step to a fiftieth of the slower of the input
ramp and the output's time constant, and to at most 2 ps. With that step
divided by four (run R6), no table entry moves by more than 0.075 ps, 0.037 of
the band.

Sessions
--------

An ngspice run spends a fixed time before its transient. It starts, loads the
kit's models and parses the cell, its fixture and the deck. The characteriser
therefore runs several grid points in one ngspice session.

- A session holds the loads of one slew at one corner, at most eight of them.
  Where the grid would give a worker fewer than four sessions, each takes fewer
  loads, so that every core stays busy. The costliest sessions start first.
- The first point is the deck's own circuit. Before each further point,
  ``alter`` sets the input sources' breakpoints and the loads to that point's.
  The point then runs its own ``tran``, with the window, ramps and largest step
  that it had as a run of its own, writes its own wave file and drops its
  vectors.
- We do not use ``alterparam`` with ``reset``. A reset parses the cells again,
  which costs a CML cell about 0.1 to 0.2 s a point (run C5).
- ``alter`` takes numbers only, so the levels of a CML input go to it as their
  values at the corner's VDD, where the deck's own circuit has expressions of
  vdd.
- Each point's part of the log begins with a marker line. A log error, a crash,
  or a wave file that is missing, garbled or ends before its stop time fails
  the cell, with the grid point named.

We made the following runs on 2026-12-20 on cores 2 and 3, with ngspice on
other cores beside them.

- Runs C1 and C3: ``taskset -c 2,3 python3 -m thruvo.timed characterise
  python3 -m thruvo characterise inv_ref cmos2cml_x1 cml2cmos_x1 cmlbuf_x1
  cmlpair_x1 --corner tt,ss`` at commit 213e594, one ngspice run a grid point.
- Runs C2 and C4: the same with sessions, C4 at commit 5004bab and C2 on its
  code before the commit, which differed in comments and line breaks only.
- Run C5: the deck of each cell's grid point at tt, 0.01 ns and its fourth load,
  run five times under ``taskset -c 2`` with its ``tran`` taken out, and five
  times with ten ``reset`` commands in its place. For cml2cmos_x1 also with two
  ``op`` commands after the resets, timed by ``rusage``, and a deck of the kit's
  models and one resistor, five times.
- Run C6: the JSON of C1 against C2, and of C3 against C4, every table entry,
  pin capacitance and leakage.

Run C5 puts the start-up of one run at a median of 0.21 s for inv_ref, 0.32 to
0.34 s for cmos2cml_x1, cml2cmos_x1 and cmlbuf_x1, and 0.52 s for cmlpair_x1.
The deck of the models and one resistor takes 0.22 s, so most of it is the
models. The operating point adds about 0.02 s. From
the runs of C1, start-up was 43% of inv_ref's mean run, 16% of cmos2cml_x1's and
25 to 31% of the others', about a quarter of the stage. Sessions of eight points
save seven start-ups in eight, which we estimated at a fifth of the stage.

.. list-table:: Wall and CPU minutes, ngspice children, on 2 workers
   :header-rows: 1

   * - Cell
     - Grid points
     - Runs C1 and C3, one a point
     - Runs C2 and C4, sessions
     - CPU saved
   * - inv_ref
     - 128
     - 0.62 and 1.07, 0.66 and 1.12
     - 0.43 and 0.67, 0.39 and 0.64
     - 40%
   * - cmos2cml_x1
     - 128
     - 2.91 and 4.59, 2.24 and 4.38
     - 1.75 and 3.34, 2.01 and 3.84
     - 20%
   * - cml2cmos_x1
     - 96
     - 1.08 and 2.06, 0.91 and 1.75
     - 0.79 and 1.51, 0.73 and 1.36
     - 25%
   * - cmlbuf_x1
     - 128
     - 1.20 and 2.28, 1.09 and 2.11
     - 0.74 and 1.41, 0.75 and 1.43
     - 35%
   * - cmlpair_x1
     - 80
     - 1.49 and 2.91, 1.37 and 2.68
     - 1.18 and 2.33, 1.37 and 2.47
     - 14%
   * - Stage
     - 560
     - 7.30 and 12.92, 6.26 and 12.04
     - 4.90 and 9.26, 5.25 and 9.74
     - 24%

Each pair of figures is wall, then CPU minutes, and the saving is the mean of
the two runs. The stage line of ``thruvo.timed``, with Python, read 13.21 and
12.33 CPU minutes before and 9.50 and 9.99 after. The same cell varies by up to
15% between runs on this machine, so the savings of single cells are rough.
The two runs of each code gave identical tables.

In run C6 the largest change of any timing entry is 0.5 fs, 2e-10 of the arcs
band (cell_rise of A to Y_N of cmlbuf_x1 at tt). Energies moved by at most
1.3e-10 of their value, pin capacitance by 3.5e-13, and leakage not at all.
The changes lie in the last of the twelve digits that the wave files hold.

Liberty against the FO4 bench
-----------------------------

Sign-off simulates the tables again, but not the FO4 point that the datasheet
row and the Verilog specify block read from them. We therefore compared the FO4
point of the committed typical Liberty with bench_tran on the extracted
netlist (run R4, class LibertyFO4).

.. list-table::
   :header-rows: 1

   * - Figure, tt extracted
     - Liberty at FO4
     - bench_tran
     - Band
     - Verdict
   * - Rise delay, ps
     - 66.9
     - 64.9
     - 15%
     - pass, bench 3.0% under
   * - Fall delay, ps
     - 64.7
     - 72.2
     - 15%
     - pass, bench 11.6% over
   * - Rise transition, 20% to 80%, ps
     - 62.6
     - 60.3
     - 15%
     - pass
   * - Fall transition, 20% to 80%, ps
     - 46.7
     - 51.7
     - 15%
     - pass
   * - Rise over fall transition, 20% to 80%
     - 1.341
     - 1.168
     - 10%
     - known miss, 12.9% under
   * - Rise over fall transition, 10% to 90% on the bench
     - 1.341
     - 1.372
     - 10%
     - pass, 2.2% over
   * - Transitions from the bench's 10% to 90% slews times 0.75
     - 62.6 and 46.7
     - 83.0 and 60.5
     - 15%
     - known miss, 33% and 30% over

A factor of 2 fails the delay and transition bands, and swapped edges fail the
transition and ratio bands, as the test shows on a synthetic bench. The bench's
input edge is not the FO4 fixed point. Its input rises in 71.8 ps between 20%
and 80%, against the Liberty's 62.6 ps, which may account for the fall delay
and the 20% to 80% ratio. We have not shown that it does. The factor 0.75 holds
for a straight edge only, and a real edge spends 0.55 to 0.64 of its 10% to
90% time between 20% and 80%, so that comparison misses by design. Both misses
stay in the tests as expected failures and stand on the pending list.

Second opinion
--------------

Run H compares the bench figures at tt on the schematic with hand
calculations.

- Threshold. An inverter with its input tied to its output settles at 0.50256
  of VDD, as the transfer curve gives. The hand formula for velocity-saturated
  devices, Vm = (Vtn + s (VDD - abs(Vtp))) / (1 + s) with s = K_p / K_n, the
  model's Vt of 0.457 and 0.417 V at VDD/2 and saturation currents of 401.1
  and 315.4 uA, gives 0.4968, 1.2% under the curve's 0.5026.
- Step delay. With R_eq = (3/4) VDD / I_dsat (2244 and 2853 Ohm) and the load
  taken from the charge that node Y draws (22.2 fF), 0.69 R_eq C gives tphl
  34.4 ps and tplh 43.7 ps. The bench with an ideal step at the device input
  gives 31.2 and 40.9 ps.
- FO4 delay. The fanout-of-four input edge is 131 ps rising and 89 ps falling,
  full swing. With t = sqrt(t_step^2 + (t_in/2)^2) the hand delays are 73.9 and
  62.4 ps against the bench's 78.7 and 71.7 ps.

The bands are 35% on each edge and 15% on their ratio, which a factor of 2 or
swapped edges both leave (the test checks that too). The plain step formula
against the FO4 bench misses by 129% and 64%, since it ignores the input edge.
That case stays in the tests as a known miss.

Sign-off
--------

Run O ends in SIGNOFF OPEN. inv_ref passes lock, drc, lvs, pex, lef, original,
rebuilt and logic, and both binding rows at tt and ss. Sign-off's own runs of
the two benches on the extracted netlist give the threshold (0.502576 at tt)
and the gain (15.8435 at ss) that run E gives. Everything that fails is
another cell's row, and stands on the pending list.

Run O2, with the Liberty files named in ``signoff/central.toml``, also ends in
SIGNOFF OPEN, with 10 checks passed and only spec open. liberty passes 19
items, among them OpenSTA and Yosys reading both files, area, pins, senses and
the specify delays. arcs passes 18 items at tt and ss.

- Delays and slews, at one grid point of each edge, within 0.7% of ngspice.
  For example cell_fall at tt, slew 20 ps and load 160 fF, is 272.3 ps in the
  table and 272.9 ps in ngspice.
- Pin capacitance, 4.442 fF at tt and 4.283 fF at ss, against 4.442 and 4.282 fF.
- Leakage in both states and their mean. At tt with A high, the table's
  68.41 pW is the supply's, while all sources in ngspice give 103.9 pW, the
  rest being drawn from the input source at A.
- Rise plus fall energy, 4.826 fJ at tt against 4.816 fJ.

rebuilt passes on lef, both Liberty files and the Verilog model.
