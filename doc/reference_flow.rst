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
       with the kit's nmos, pmos, ptap1 and ntap1 PCells
   * - Extraction with KLayout-PEX and its Magic engine (sections 3.1 to 3.3)
     - ``signoff extract signoff/central.toml inv_ref``, Magic with wire
       resistance (``parasitics = "rc"``). kpex is not built yet and stands on
       the pending list.
   * - Post-layout simulation (section 3.4)
     - ``thruvo sim inv_ref``, the same decks on the extracted netlist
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
and the gain (15.8435 at ss) that run E gives. liberty and arcs show
N/A until the characteriser writes a Liberty file. Everything that fails is
another cell's row, and stands on the pending list.
