cmlpair_x1
==========

cmlpair_x1 is cmos2cml_x1 abutted to cml2cmos_x1, CMOS in and CMOS out, Y = A. It
is the converter pair that srchain32 puts after every eighth flip-flop, the first
cell of ours whose every arc is an ordinary Liberty arc, and the proof that the row
template abuts with the signal crossing the junction (architecture, Cells and Cell
row).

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
     - CMOS, full swing, edges of up to 0.16 ns. The rate row holds with the edges of
       inv_ref, and slower edges within 0.16 ns can fail it at ss.
     - Metal2, track P, left edge
   * - Y
     - output
     - CMOS, full swing
     - Metal2, track P, right edge
   * - VBN
     - bias input
     - gate voltage of both tails, from cmlbias
     - Metal3 strip, full width
   * - VDD, VSS
     - supply
     - 1.20 V at tt, 1.08 V at ss
     - Metal1 rails

Design
------

The cell holds no device of its own. Its macro reads the GDS of cmos2cml_x1 and
cml2cmos_x1 and places each as an instance, cml2cmos_x1 at x = 24.48 um, never as
a copy of its shapes. Before it places them, the macro checks that each output of
cmos2cml_x1 ends at its right edge on the track where the matching input of
cml2cmos_x1 starts, so that Y joins A and Y_N joins A_N by abutment. The top cell
adds the outline, the rails and the VBN strip over the whole width, and pins A and
Y over the instances' own pins.

The CDL is the two subcircuits, with the CML pair between them named CML and CML_N.
That pair is internal: it has no pin, and the Verilog model is ``assign Y = A`` with
a specify block from the typical Liberty.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Width
     - 42.24 um, 88 sites
   * - Height
     - 11.34 um, the row template's
   * - Area
     - 479.00 um2, the width times the height

The pair was 36.48 um wide, 76 sites, until cmos2cml_x1 took its splitter and grew
from 18.72 to 24.48 um.

Sign-off signs the cell off as a cell of its own. Its logic and arcs checks run with
the VBN fixture of the other CML cells, cmlbias itself on IREF = 50 uA from a supply
of its own.

Rate bench
----------

cmlpair_x1_rate runs PRBS7 through the extracted cell at 4, 5 and 6.4 Gb/s. An
inv_ref turns the ideal pattern into CMOS edges at A, as a kit flip-flop's Q drives
the pair in srchain32. Y drives the D input of one sg13g2_dfrbp_1, 1.55 fF in the
kit's typical Liberty, and 8.45 fF, so that the load is the 10 fF that the rate row
states (design review R29). thruvo.rate judges every bit of Y at its centre, as for
the other rate benches (``doc/rate.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - 4 Gb/s
     - 5 Gb/s
     - 6.4 Gb/s
     - max_rate_gbps
     - ngspice time
   * - tt
     - pass
     - pass
     - 16 of 127 bits fail, worst at bit 25
     - 5
     - 46.7 s
   * - ss
     - pass
     - 10 of 127 bits fail, worst at bit 37
     - 22 of 127 bits fail
     - 4
     - 45.0 s

These are run P2, ``signoff sim signoff/central.toml cmlpair_x1_rate`` at each corner
on this deck. The row asks for at least 4 Gb/s. The pair is bound by its
cml2cmos_x1, whose own rate is 5 Gb/s at tt and 4 Gb/s at ss.

Run P2 is of the pair with cmos2cml_x1's single inverter. With the splitter in
cmos2cml_x1 (cmos2cml_x1, section Why the splitter), run W3 of that note gives
6.4 Gb/s at tt, the top of the list, and 4 Gb/s at ss, where 5 Gb/s fails 16 of
127 bits, worst at bit 89 by +260.2 mV. thruvo.rate notes that the list must be
extended at tt, and the deck is unchanged so far.

The deck's largest step is a 25th of the bit. Run P1 ran the same bench with 8 Gb/s
added, at a 50th and at a 25th of the bit. Every verdict held, every latency moved by
at most 0.2 ps and every passing rate's worst sample by at most 0.2 mV, and the ss run
took 60.3 s in place of 112.6 s. 8 Gb/s failed at both corners by a swallowed pulse,
so the list stops at 6.4 Gb/s.

Characterisation
----------------

The pair has the CMOS grid's loads, 0.5 fF to 0.16 pF, and slews of 0.01 to 0.16 ns.
The slew axis stops where cmos2cml_x1's does, since slower edges let its inner AN
lag A and dip the CML pair (the pending case cmos2cml_x1_slow_input_dip).

Each edge's window is cml2cmos_x1's, 20 kOhm times the load, since the same inv_ref
drives Y, on a floor of 0.75 ns, since each edge kicks VBN through both tails behind
the pair's own delay of up to 0.25 ns at ss. The largest step is a 10th of 3 kOhm
times the load and at most 5 ps. It does not follow the input ramp, since the gain
stage ahead of inv_ref sharpens the edge whatever A does. cml2cmos_x1 takes the same
step, for the same output stage.

Run P3 compared these tables with a characterisation on inv_ref's window of
60 kOhm times the load and a step of a 50th of the slower of ramp and load time
constant, at most 2 ps (design review R33).

.. list-table::
   :header-rows: 1

   * - Cell
     - Window and step
     - CPU minutes
     - Largest table change, of the arcs band
   * - cmlpair_x1
     - 60 kOhm, a 50th, at most 2 ps (the reference)
     - 10.93
     - none
   * - cmlpair_x1
     - 20 kOhm, a 25th, at most 2 ps
     - 5.12
     - 0.055
   * - cmlpair_x1
     - 20 kOhm, a 10th, at most 2 ps
     - 4.39
     - 0.055
   * - cmlpair_x1
     - 20 kOhm, a 10th, at most 10 ps, following the ramp
     - 1.72
     - 0.985, in the transitions at 0.5 fF and 0.08 ns
   * - cmlpair_x1
     - 20 kOhm, a 10th of the load's time constant alone, at most 5 ps (taken)
     - 2.03
     - 0.121, in the fall transition at tt, 0.08 ns and 10 fF
   * - cml2cmos_x1
     - its own window, a 50th, at most 2 ps (the reference, as committed)
     - 3.50 in CI
     - none
   * - cml2cmos_x1
     - its own window, a 25th, at most 2 ps
     - 3.10
     - 0.021
   * - cml2cmos_x1
     - its own window, a 25th, at most 10 ps, following the ramp
     - 1.36
     - 0.644, in the transitions at 0.5 fF and 0.16 ns
   * - cml2cmos_x1
     - its own window, a 10th of the load's time constant alone, at most 5 ps (taken)
     - 1.48
     - 0.078, in the fall transition at tt, 0.01 ns and 10 fF

The band is sign-off's arcs band, 5% or 2 ps. The runs of P3 are
``thruvo.characterise.characterise`` with each setting into build/study, compared
by ``thruvo.study.largest_change``, at tt and ss, on 4 workers for cmlpair_x1 and 2
for cml2cmos_x1.

Run P5 ran the project's three grid studies on the taken settings at commit
c18f921, ``python3 -m thruvo.study cmlpair_x1`` with no flag, ``--step`` and
``--window``, at tt and ss on 6 workers.

.. list-table::
   :header-rows: 1

   * - Study
     - Worst, of the arcs band
     - Where
   * - Midpoints between grid points against the tables
     - 0.24
     - tt, rise transition, 0.16 ns and 15 fF
   * - Largest step divided by 4
     - 0.126
     - tt, fall transition, 0.08 ns and 10 fF
   * - Window floor doubled to 1.5 ns
     - 0.049
     - ss, fall transition, 0.01 ns and 2 fF

Second opinion
--------------

``tests/test_cmlpair_second_opinion.py`` runs the extracted pair beside its two cells,
each extracted alone, in one deck on the same VBN, each chain driven from an inv_ref
of its own and loaded with 10 fF, with a largest step of 2 ps. A step of 1 ps moved no
delay below by more than 0.1 ps and took 32 in place of 22 CPU seconds. The figures
below are run P4, ``python3 -m unittest tests.test_cmlpair_second_opinion`` on the
extracted cells of this note. The sum of cmos2cml_x1's delay to the CML pair's
crossing and cml2cmos_x1's delay from it is the second opinion on the pair's delay.

.. list-table::
   :header-rows: 1

   * - Corner, edge of A
     - Pair
     - cmos2cml_x1 + cml2cmos_x1
     - A's 20% to 80% time
   * - tt, rise
     - 170.7 ps
     - 67.2 + 102.9 = 170.1 ps
     - 76.3 ps
   * - tt, fall
     - 148.6 ps
     - 55.6 + 93.0 = 148.6 ps
     - 40.3 ps
   * - ss, rise
     - 205.4 ps
     - 85.7 + 119.0 = 204.7 ps
     - 112.9 ps
   * - ss, fall
     - 216.4 ps
     - 78.9 + 137.6 = 216.6 ps
     - 65.1 ps

The Liberty's delay at A's transition and 10 fF reads 162.3 and 142.5 ps at tt and
198.3 and 208.6 ps at ss, 3.1% to 4.6% under the sum. The tables were made with a
straight input ramp and the chains take inv_ref's edge of the same 20% to 80% time. We
take that to be the difference but have not checked it further. The test holds it to the sum
within 15% on each edge, and the simulated pair to the sum within 2% on each edge, which
catches swapped edges: at ss the rise and fall differ by only 5%.
