Maximum rate
============

Each converter and buffer has a rate bench, ``cells/CELL/bench_rate.sp``, that
sends one PRBS7 pattern at a fixed list of rates, and a post,
``python3 -m thruvo.rate BENCH``, that judges every bit and prints
``max_rate_gbps``. The rule is the one in the architecture, section Proof, and
``thruvo/rate.py`` holds it once for every rate bench. cmos2cml_x1 has the first
bench. cml2cmos_x1 will judge a CMOS output with the same code.

The bench
---------

cmos2cml_x1_rate drives the cell as its transient bench does.

- ``vin`` carries the complement of the pattern with 20 ps edges, and an inv_ref
  shapes it, so A carries the pattern with CMOS edges.
- Y and Y_N drive the inputs of a cmlbuf_x1, as in the transient bench.
- VBN comes from cmlbias on IREF = 50 uA (``doc/cmlbias.rst``).

One ngspice run covers every rate. A ``.control`` loop sets the parameter
``rate`` with ``alterparam``, runs ``reset`` and one ``tran`` with one thread, and
writes ``rate_RATE.txt`` with ``wrdata``. The largest step is a 50th of the bit,
20 ps over the rate in Gb/s, so 4 ps at 5 Gb/s and 2.5 ps at 8 Gb/s, in the decks
of both converters (section Time below). cmlbuf_x1's deck takes 2 ps (run B8 of
``doc/cmlbuf_x1.rst``), and cmlpair_x1's a 25th of the bit (run P1 of
``doc/cmlpair_x1.rst``). The times of the source's PWL points are expressions in
``ui = 1n/rate``. We checked that ngspice 45 evaluates them again after
``alterparam`` and ``reset``: a two-rate probe moved its edges from 250 ps to
125 ps. The deck needs no data file, so it runs the same under ``thruvo sim``
and under ``signoff sim`` or ``signoff run``.

The rates
---------

The specification's floor for cmos2cml_x1 is 5 Gb/s and its stretch target is
8 Gb/s. We list five rates from the floor past the target. The list starts at
the floor, since the figure only counts from there and the lowest rate is the
longest run (architecture, section CI and budgets). cml2cmos_x1's list runs the
same way from its 4 Gb/s floor, 4 to 10 Gb/s.

.. list-table::
   :header-rows: 1

   * - Rate
     - Bit
     - Why
   * - 5 Gb/s
     - 200 ps
     - the floor
   * - 6.4 Gb/s
     - 156.25 ps
     - between floor and target
   * - 8 Gb/s
     - 125 ps
     - the stretch target
   * - 10 Gb/s
     - 100 ps
     - above the target
   * - 12.5 Gb/s
     - 80 ps
     - the top of the list

The pattern
-----------

The pattern is PRBS7, x^7 + x^6 + 1, from the all-ones state: 127 bits, 64 of
them ones, with runs of up to seven ones and six zeros. The run carries the 127
judged bits with four wrapped bits before them (the period's last four) and
four after them (its first four), 135 bits in all.

The four wrapped bits follow from a bound of two bits of input delay and
latency together, 160 ps at 12.5 Gb/s, more than the 141 ps that cmos2cml_x1
shows at ss. The picks check the bound at each rate: an input delay and latency
of L bits together need L + 2 wrapped bits, and a rate that needs more fails
with that reason. cml2cmos_x1, whose input comes through two stages, carries six
wrapped bits each side.

The PWL block of the deck is written by ``python3 -m thruvo.rate --source
cmos2cml_x1_rate``. Its marker lines say so, and a unit test checks that the
block equals what the generator writes now, that the loop lists the rates of
``thruvo/rate.py`` and that the run lasts 135 bits.

Latency and sampling
--------------------

The post pairs edges by count and sense, never by nearness.

1. The crossings of A at VDD/2 are paired with the pattern's transitions. Their
   median delay is the input delay, which places the bit grid at the cell's
   input.
2. The crossings of Y - Y_N at 0 are paired with A's crossings, the n-th with the
   n-th, and each must have the sense of its input transition. The median delay
   is the latency, a time and not a whole number of bits.
3. Each judged bit is sampled at its centre on the grid, shifted by the input
   delay and the latency.

A rate fails when the output has more crossings than the input has transitions
(a glitch), fewer than the transitions up to the last judged bit (a swallowed
pulse or a stuck output), a crossing of the wrong sense, or a crossing before
its transition. A pure delay of 145 ps at 8 Gb/s reads 145 ps this way. Paired
with the nearest crossing it would read 20 ps and fail 63 of 127 bits.

A CML sample passes when Y - Y_N has the sign of the bit sent and at least half
the least swing that the specification states, 300 mV, so 150 mV, read from the
locked limits. A CMOS sample passes within 10% of the right rail, the level of
the sign-off logic check.

The figure
----------

``max_rate_gbps`` is the highest listed rate that passes together with every
lower one, printed once. When the top rate passes, a note says that the figure
is a lower bound and that the list must be extended. When the lowest rate
fails, the figure is 0, which fails the specification's minimum, and a note
says so. The other lines are one a rate, with its verdict, latency, input delay,
worst sample and its bit, the count of failing bits and the time of its run.
None of them reads as a figure.

Results on the schematic
------------------------

We ran ``python3 -m thruvo sim cmos2cml_x1 --schematic --bench
cmos2cml_x1_rate --plot`` on the CDL of cmos2cml_x1 with XMIP in two fingers, at
commit f91ebea. VBN then came from the stand-in mirror of ``doc/cmos2cml_x1.rst``,
the list ran six rates from 4 Gb/s and the largest step was 1 ps. ``signoff sim
signoff/central.toml cmos2cml_x1_rate --schematic`` gave the same lines at tt and
ss.

.. list-table::
   :header-rows: 1

   * - Corner
     - max_rate_gbps
     - Latency
     - Input delay
     - Worst sample at that rate
     - Next rate
   * - tt
     - 10
     - 52.6 ps
     - 36.8 ps
     - +152.1 mV, bit 13
     - 12.5 Gb/s fails, 12 bits, +35.6 mV at bit 106
   * - ss
     - 6.4
     - 72.0 ps
     - 56.6 ps
     - +153.4 mV, bit 13
     - 8 Gb/s fails, 16 bits, +86.8 mV at bit 106

Both corners meet the 5 Gb/s floor. The 8 Gb/s stretch target holds at tt and
not at ss. Both figures rest on about 3 mV over the 150 mV level, so a small
change of the cell moves them by a whole rate.

The binding bit is bit 13, the lone one after six zeros. Its differential
reaches its peak early in the bit and sags before the centre, since A switches
the Y_N side at once and AN the Y side one inverter later. The eye plot shows
it. At its best phase the eye is wider than at the centre that the rule samples
(177 mV against 152 mV at tt and 10 Gb/s, 260 mV against 153 mV at ss and
6.4 Gb/s), but the next rate fails at every phase, so the figures would not
change.

Results on the extracted netlist
--------------------------------

Run V2 of ``doc/cmlbias.rst`` ran the bench on the netlist of ``signoff
extract`` at commit fa9471b, with VBN from cmlbias and a largest step of 1 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - max_rate_gbps
     - Latency
     - Input delay
     - Worst sample at that rate
     - Next rate
   * - tt
     - 8
     - 60.4 ps
     - 38.6 ps
     - +199.3 mV, bit 13
     - 10 Gb/s fails, 16 bits, +117.4 mV at bit 13
   * - ss
     - 5
     - 81.2 ps
     - 59.4 ps
     - +274.6 mV, bit 13
     - 6.4 Gb/s fails, 16 bits, +116.9 mV at bit 13

Runs C1 and C2 of ``doc/cmos2cml_x1.rst``, at commit f91ebea on the stand-in
mirror, gave the same rates. Extraction costs one listed rate at each corner.
The floor holds at ss with no rate to spare, and the stretch target holds at tt
only. Bit 13 binds again.

Time
----

In the schematic run at commit f91ebea, ngspice took 31.1 CPU seconds at tt and
34.5 at ss for the six rates, measured with ``/usr/bin/time`` on the run's
decks. The post prints the time that ngspice reports after each ``tran``, which
summed to 34.8 s at tt and 36.0 s at ss in that run. ngspice 45 as built here
measures that time on the wall clock and has no CPU clock, which we saw when two
runs shared one core and each reported twice its time alone. With one thread on
an idle core the two agree. The CPU times below are those that ``thruvo sim``
prints for each rate bench.

A rate bench stays within about 2 CPU minutes a corner, and the central stage
with its rate sweeps has 20 CPU minutes for all central cells. With a largest
step of 1 ps, the extracted bench took 213.3 CPU seconds at tt and 205.5 at ss,
6.98 CPU minutes (run V2), and cml2cmos_x1's took 9.06. With a 50th of the bit
the two took 2.83 and 2.94 CPU minutes for tt and ss together (run V7 of
``doc/cmlbias.rst``), with every verdict the same, every latency within 0.1 ps
and every worst sample within 0.5 mV. A flat 2 ps gave the same verdicts at 3.44
and 4.30 CPU minutes (run V6 of ``doc/cmlbias.rst``), so the decks take a 50th
of the bit.

The eye
-------

``python3 -m thruvo sim CELL --plot`` draws, for each rate bench, the eye of
Y - Y_N (or of the CMOS output) into
``build/sim/CELL/BENCH/CORNER/eye_RATE.png``. It uses the figure's rate, or the
lowest rate when none passes, and ``--rate`` picks another listed rate. Each
judged bit is drawn from the start to the end of its bit on the shifted grid,
with its centre sample marked and the 150 mV levels (or the 10% levels) drawn.
matplotlib is the only package it needs, and ``tools/install`` installs it.

VBN ripple of the chain
-----------------------

cmlbuf_x1_chain_rate sends the pattern through the chain array, a cmlbias and
two cmlbuf_x1, at the 8 Gb/s floor of cmlbuf_x1 only. Every tail of the bench
sits on the VBN that the array's own cmlbias makes. Its entry in
``thruvo/rate.py`` names a ripple column, ``v(vbn)``, which the deck writes
after ``v(vdd)``.

- For such a bench the post prints ``vbn_ripple_mv`` at each rate, also at a
  failing one. It is the peak-to-peak of the column from the start of the first
  judged bit to the end of the last, in the pattern's own times. The source's
  bit k starts at k ui, as in the deck's PWL.
- A run without the column fails.
- The rate and ripple rows of the chain are the project's own, in
  ``signoff/central.toml``. The post takes the rate row's minimum from there
  when the locked limits have no row on the bench.

With one listed rate, a passing run prints a note that the one listed rate
passes and that the figure is a lower bound, with no call to extend the list.
The note reads as no figure, and the rate row is judged on ``max_rate_gbps``
alone.

Run V2 of ``doc/cmlbias.rst``, ``thruvo sim cmlbuf_x1_chain --corner tt,ss`` at
commit fa9471b, ran the bench on the extracted array.

.. list-table::
   :header-rows: 1

   * - Corner
     - max_rate_gbps
     - Latency
     - Input delay
     - Worst sample
     - vbn_ripple_mv
   * - tt
     - 8
     - 48.0 ps
     - 45.0 ps
     - +355.0 mV, bit 19
     - 6.25
   * - ss
     - 8
     - 49.9 ps
     - 56.5 ps
     - +345.8 mV, bit 19
     - 7.18

ngspice took 46.5 CPU seconds at tt and 43.2 at ss, 1.50 CPU minutes.

Before the array was drawn, we ran the bench on the schematic at tt and ss with
``thruvo.sim.simulate``, since ``thruvo sim`` refuses a cell without a layout
macro, with the cells and the bench as at commit 6441725.

.. list-table::
   :header-rows: 1

   * - Corner
     - max_rate_gbps
     - Latency
     - Input delay
     - Worst sample
     - vbn_ripple_mv
   * - tt
     - 8
     - 38.9 ps
     - 37.6 ps
     - +370.3 mV, bit 13
     - 4.76
   * - ss
     - 8
     - 40.8 ps
     - 48.5 ps
     - +373.1 mV, bit 0
     - 5.64

ngspice took 4.2 CPU seconds a corner.

Tests
-----

``tests/test_rate.py`` covers the pick on unequal verdicts in both orders,
levels just past 150 mV and 10% on each side, a wrong sign, a swallowed pulse,
outputs stuck at each rail and polarity, pure delays of 0.7 and 1.6 bits, a
latency past the wrapped bits, garbled and missing files, and a missing rate.
Its second opinion runs the deck at 8 Gb/s at tt on the schematic and reads the
eye opening from the same file with a few lines of its own, which fold by the
bit period and centre on the mean phase of the zero crossings. At commit
f91ebea, on the stand-in mirror, both gave a pass, with a worst sample of +255.5
mV in the post and an opening of 259.7 mV in the test.

``tests/test_cmlbias.py`` covers the ripple over the judged span with larger
spikes outside it, ripples just under and just past the project's row, the
ripple of a failing rate, a run without the column and the post on a whole
synthetic run.
