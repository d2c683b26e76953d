Design review
=============

The plan was reviewed before any design work, and a second review of the plan
added three cases. This note keeps our own table of the serious findings: the
case that failed, how serious it is, what we changed, and the test or run that
now covers it. A finding whose part is not built yet says so, and the part
stands on the pending list (``signoff/pending``) until it is.

Severity is one of three words.

- Blocking: every run of a check or a tool fails or judges the wrong thing.
- Silent: a wrong circuit or figure passes with nothing to show it.
- Budget: the work cannot finish within CI's hour.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 28 29

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The machine sets PDK=sky130A, so the kit's .spiceinit loads sky130A's
       OSDI models and ngspice stops. kpex without ``--magicrc`` reads the
       sky130A magicrc.
     - Blocking
     - ``thruvo.kit.child_env`` sets PDK=ihp-sg13g2, PDK_ROOT and KLAYOUT_PATH
       for every KLayout, ngspice, DRC, LVS, Magic and kpex process that thruvo
       starts, and ``thruvo pex`` gives kpex ``--magicrc`` at the kit's magicrc.
     - ``tests/test_sim.py``, the run of ``thruvo sim inv_ref --corner tt``
       under PDK=sky130A, which must give the tt figures.
       ``tests/test_pex.py`` and ``tests/test_lvs.py`` run ``thruvo pex`` and
       ``thruvo lvs`` on inv_ref under PDK=sky130A, which must pass with no
       sky130A in the tools' logs.
   * - R2
     - A locked row with no bound, or an analog configuration with only tt and
       ss, stops ``signoff validate``, and nobody can mend a locked file.
     - Blocking
     - Unbounded figures are stretch rows, and each limits file passed
       ``signoff validate`` before it was locked. die.limits.toml is written
       with the die.
     - The lock check of ``signoff run signoff/central.toml`` in CI, which
       reads central.limits.toml whole. The die is not built yet.
   * - R3
     - A CML output sent straight to an IOPadOut4mA never crosses the pad's
       threshold, so the pad shows a constant level.
     - Silent
     - CML outputs are converted in the slot or go to a pair of analog pads,
       and the die note holds a pad table for each slot.
     - Not built yet. The slots and the die are pending.
   * - R4
     - A bench stands in for the logic check only with a binding row, and
       cmlbias and ro_loop had none.
     - Blocking
     - Binding rows cmlbias_mirror and ro_loop_frequency, ro_loop_stages and
       ro_loop_divide are in the locked limits.
     - cmlbias's [[cell]] entry names cmlbias_dc, whose mirror row binds at tt
       and ss, and sign-off takes it in place of logic and arcs in run V1 of
       ``doc/cmlbias.rst``. ro_loop is pending.
   * - R5
     - Two cells that each keep their n-well 0.25 um inside the side edge are
       clean alone and break NW.b (0.62 um) when they abut.
     - Silent
     - The row template runs the n-well, the rails and the VBN strip to both
       side edges, and keeps every tie 0.24 um inside (doc/template.rst).
       Every junction a structure uses becomes an abutment array signed off as
       a cell.
     - ``thruvo drc inv_ref`` in CI (each cell abutted to itself, plain and
       mirrored, through the kit's deck) and ``tests/test_drc.py``, where
       n-wells cut back to 0.61 um apart fail NW.b and 0.62 um pass. The
       first abutment array, cmlbuf_x1_chain, passes sign-off's drc and lvs as
       a cell in run V1 of ``doc/cmlbias.rst``. cmlpair_x1 is pending.
   * - R6
     - The plan's parallel stages take 74 to 150 minutes on 2 cores.
     - Budget
     - The budget is set in CPU and wall minutes on 2 cores, 52 in all. Every
       make stage prints its wall and CPU time.
     - ``.ci/run`` under ``taskset -c 0,1``, timed in each closing note.
   * - R7
     - srchain32 has over 1,000 devices, so its tables would take about 28
       CPU-hours.
     - Budget
     - srchain32 is judged by its PRBS bench in place of logic and arcs, with
       a fixed pattern, clock and step.
     - Not built yet. srchain32 is pending.
   * - R8
     - A kit flip-flop toggles correctly only up to about 2.0 GHz at ss, so a
       divider fed at the ring's rate shows a ratio near 84.
     - Silent
     - div64 starts in CML and its ratio row is checked at the ring's own
       frequency in the same run.
     - Not built yet. div64 and the rings are pending.
   * - R9
     - The CML low level (0.80 V at tt) is above any allowed inv_ref
       threshold, so cml2cmos without gain keeps its output low.
     - Silent
     - cml2cmos gets a gain stage ahead of inv_ref, and rows bound the level
       at inv_ref's input.
     - inv_ref's threshold and gain rows at tt and ss in
       ``signoff run signoff/central.toml``, and cml2cmos_x1's rows on MID,
       mid_low_ratio and mid_high_ratio, printed on each edge at tt and ss
       (run M1 of ``doc/cml2cmos_x1.rst``). ``tests/test_measure.py`` picks the
       least high and the greatest low over edges and corners.
   * - R10
     - A least-swing figure hides an output that swings 523 mV over the
       500 mV bound.
     - Silent
     - The design aims at 380 mV at tt, the tail row is 10%, and each output
       and edge is printed under one name.
     - cmos2cml_x1_tran and cmlbuf_x1_tran each print swing_mv four times, Y
       and Y_N on the rise and on the fall of A, and ``signoff run
       signoff/central.toml`` judges each at tt and ss (run C1 of
       ``doc/cmos2cml_x1.rst`` and run B1 of ``doc/cmlbuf_x1.rst``). cmlbuf_x1
       swings 380 to 382 mV at tt. tests/test_measure.py picks the least and
       greatest swing over outputs, edges and corners.
       ``tests/test_measure.py`` (CmlTransient) checks that every output and
       edge is printed, on unequal swings in both orders and just past 300 and
       500 mV. The other CML cells are pending.
   * - R11
     - A ring stage timed alone with an ideal edge predicts a correct ring 13
       to 17% off.
     - Silent
     - Each stage is driven by two copies of its predecessor and loaded by its
       successor.
     - Not built yet. The rings are pending.
   * - R12
     - A patch to a layout macro alone leaves the old GDS, so a layout fault
       is never seen. One contact cut removed from a multi-finger tail leaves
       the node connected.
     - Silent
     - Each layout fault has ``build = "thruvo build CELL"``, and the tail
       fault removes every contact cut of the tail-source node.
     - ``thruvo build`` writes the GDS from the macro alone. In run B1 of
       ``doc/cmlbuf_x1.rst`` sign-off catches the cmlbuf_x1 tail fault, all 42
       cuts of XMT's source strips removed, by lvs, and the half-length load by
       the swing row. In run V1 of ``doc/cmlbias.rst`` sign-off catches the
       cmlbias mirror cut by lvs. The seal-ring fault is pending with its
       cell.

Second review
-------------

The three cases of the second review were read against the plan. Each is a
rule for the part it names, and a part not built yet stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - A rate bench that only asks whether each sampled bit is at a level
       passes an output stuck at one rail, or a CML output stuck at one
       polarity, at every listed rate.
     - Silent
     - Each sampled bit must have the level and the polarity of the bit sent,
       after one fixed latency found once per run. The rate picks get a test
       with one swallowed pulse and one with a stuck output.
     - ``thruvo/rate.py`` judges every bit of cmos2cml_x1_rate and of
       cml2cmos_x1_rate this way, in run C1 of ``doc/cmos2cml_x1.rst`` and run
       M1 of ``doc/cml2cmos_x1.rst``.
       ``tests/test_rate.py`` has a swallowed pulse, an output stuck at each
       rail and at each polarity, and a wrong sign, each of which fails the
       rate, for a CML and a CMOS output.
   * - S2
     - With one CML divide-by-two, the first CMOS toggle stage of div64 sees
       2 GHz at a 4 GHz input, the kit flip-flop's limit at ss, with nothing
       left for wiring or duty cycle.
     - Silent
     - div64 has two CML divide-by-two stages before its cml2cmos and then four
       CMOS toggle stages, so the first flip-flop sees at most 1 GHz.
     - Not built yet. div64 is pending.
   * - S3
     - Nothing says what EN low does to a ring. Tying EN to RST_N stops OUT
       while nine CML stages still run and draw 1.8 mA.
     - Silent
     - EN low stops the loop itself in a known state through a gated ring
       stage, and a binding bench checks the ring node through start, stop
       and restart at tt and ss.
     - Not built yet. The rings are pending.

Later findings
--------------

A later review of the plan, after the ring and converter probes, added seven
findings. Each is a rule for the part it names, and a part not built yet stands
on the pending list with its rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - A nine-stage ring of x1 stages ran at 1.59 GHz with 6 um pairs at ss,
       and 3 um pairs dropped the tail to 179 uA, under the tail row. The
       plan's 3 to 4 GHz for the CML ring was twice what a stage can do.
     - Silent
     - No limit moves. The x1 stage is sized on a schematic ring at ss with
       the gated stage and the divider tap before any ring layout, and narrow
       pairs get a wider tail device.
     - Not run yet. cmlbuf_x1 is drawn with 4 um pairs for its own rows, and
       the ring probe at ss that may resize it is pending with the rings and
       cmlgate_x1.
   * - R14
     - The CML latches of div64 and the CML AND of the gated ring stage had no
       rows, no logic check and no abutment. A stacked stage with 3 um pairs
       at ss drew 166 uA and swung 309 mV against 371 mV of I times R.
     - Silent
     - cmllatch_x1 and cmldiv2_x1 are cells with swing, tail and divide-ratio
       rows in the sequential limits, and the gated stage is cmlgate_x1,
       single-level with an NMOS clamp, so the latch is the only stacked cell.
     - Not built yet. cmllatch_x1, cmldiv2_x1 and cmlgate_x1 are pending, with
       the sequential configuration.
   * - R15
     - srchain32 has IREF but no VBN, so a cmlbias must sit inside it, and
       block timing at the kit's fast corner found no Liberty for the macros.
     - Blocking
     - cmlbias is a second macro with a Liberty of pin directions, VBN is a
       routed net the resizer leaves alone, and the macros get fast-corner
       Liberty or a pending row with that reason.
     - Not built yet. srchain32 is pending. cmlbias is drawn, and its Liberty
       of pin directions comes with the block.
   * - R16
     - Eight kit flip-flops and eight buffers over 20 ns took 63 s with a 2 ps
       step, which scales to 46 CPU minutes a corner for srchain32. The die
       DRC and the seal-ring fault ran the full ring twice.
     - Budget
     - srchain32 runs 128 cycles at a 10 ps maximum step, measured before it
       joins CI. The seal ring is its own cell, so its fault runs a DRC of the
       ring alone, and the budget has rows for the flow and the block stage.
     - Not built yet. srchain32, the seal ring and the die are pending.
   * - R17
     - With EN low and A high at ss, a 1 um clamp from Y to VSS left the ring
       running, and a 2 um clamp drew 554 uA against a 220 uA row and left
       Y_N at a level the logic check reads wrongly.
     - Silent
     - The override runs from Y to the cell's own tail node, so the tail
       current is steered and not added, sized so that Y_N reaches its
       declared level at ss.
     - Not built yet. cmlgate_x1 and the ring enable rows are pending.
   * - R18
     - A converter pair with 145 ps of latency samples bit 126 after one PRBS7
       period ends, and at 8 Gb/s a latency paired with the next crossing
       reads 20 ps, so a perfect delayed copy fails 63 of 127 bits.
     - Silent
     - The rate picks judge wrapped pattern bits before and after the judged
       ones, pair the latency by count and sense, and are tested with a pure
       delay between half a bit and a bit and above a bit.
     - ``thruvo/rate.py`` pairs the latency by count and sense and carries
       four wrapped bits each side. ``tests/test_rate.py`` passes a pure delay
       between half a bit and a bit and one above a bit, and fails a latency
       that needs more wrapped bits than the run carries.
   * - R19
     - The fast corner and 30 mismatch samples of two converters' rate sweeps
       add about 52 CPU minutes, which takes CI to 74 to 82 wall minutes on 2
       cores.
     - Budget
     - Budget rows for the fast corner and mismatch, the fast corner only on
       rows that bind there, mismatch on offset and duty cycle at one rate,
       and every stage measured before that step.
     - Not built yet. The fast corner and mismatch runs are pending. The
       stages built so far print their wall and CPU time in every CI run.

Review of the plan for the bias, the pair, the x2 converters and the block
--------------------------------------------------------------------------

A review of the plan for cmlbias, cmlpair_x1, the x2 converters, cmlterm and
srchain32 as a block added five findings after four cells had landed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The lock gained four x2 stretch rows in core and srchain32.limits.toml,
       and sign-off's lock check compares every locked file, so every central
       run fails until the whole lock is copied.
     - Blocking
     - The cmlbias work copies the whole lock first, and the new rows and the
       block stand on the pending list with their reasons.
     - The lock check of ``signoff run signoff/central.toml`` in CI, which
       passes 2 of 2 in run V1 of ``doc/cmlbias.rst``.
   * - R26
     - The budget let CI run past its 60 minutes, and characterisation and the
       central sign-off stage were nearly full before five more logic cells
       arrive.
     - Budget
     - The rows add up to 56 wall minutes with step 6, and each new part pays
       with cheaper runs. For cmlbias and the chain array, the rate lists of
       cmos2cml_x1 and cml2cmos_x1 start at their rows' floors, cmlbias is
       extracted with capacitance only, and the two converters' rate decks take
       a largest step of 2 ps.
     - The stage times of the closing CI run, and runs V6 and V7 of
       ``doc/cmlbias.rst`` (the step study).
   * - R27
     - core signs off srchain32 and div64 as cells, whose GDS comes from the
       flow, so a flow run after core leaves core with no GDS on a fresh clone.
     - Blocking
     - The flow runs in the build stage, ahead of extraction. Only the block
       sign-off of srchain32 runs after core.
     - Not built yet. srchain32 and div64 are pending, and the row
       ``thruvo:case:flow_in_build_stage`` stands on the pending list.
   * - R28
     - VBN is a diode node. A capacitor on it cuts a kick but slows its decay,
       so a middling capacitor leaves more error at the characteriser's 0.75 ns
       window than none.
     - Silent
     - XMC, about 1 pF, is sized by the chain's ripple at ss and by the
       residual at the characteriser's window, and the window study and the
       settle checks run again on cmlbias's VBN. The note of the cell gives
       VBN's time constant.
     - Runs K1 and K2 (sizing), V1 (the chain's ripple row at tt and ss) and
       V3 to V5 (window studies) of ``doc/cmlbias.rst``. The characteriser's
       settle check passes on every run of the characterisation stage.
   * - R29
     - cmlpair_x1's rate would be measured on one kit flip-flop's D input,
       about 1.55 fF, against the 10 fF that its row states.
     - Silent
     - Y drives the flip-flop's input plus a capacitor that brings the load to
       10 fF.
     - The bench cmlpair_x1_rate, whose Y drives the D input of one
       sg13g2_dfrbp_1 and 8.45 fF, in ``signoff run signoff/central.toml``
       (run P2 of ``doc/cmlpair_x1.rst``).

Findings from the cells
-----------------------

Building the cells found nine more cases. Each has its fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - Sign-off builds the planted faults side by side, and the kit's PCell
       library writes each device's code to one fixed name in the temporary
       folder and deletes it. One of two cmlbuf_x1 fault builds failed with a
       missing ``via_stack_code_pre.py``, which sign-off counts as no catch.
     - Blocking
     - ``thruvo build`` runs KLayout with a temporary folder of its own.
     - ``tests/test_template.py`` (PrivateTemporaryFolder). Run B1 of
       ``doc/cmlbuf_x1.rst`` builds both cmlbuf_x1 faults and catches both.
   * - R21
     - A cmos2cml_x1 driven through an inv_ref swallows bits above 6.4 Gb/s at
       ss, so a rate bench of a CML cell fed that way judges its source, not
       the cell.
     - Blocking
     - The pattern drives the source cmos2cml_x1 directly with its 20 ps edges,
       the source's outputs crossed for the complemented pattern.
     - Run B2 of ``doc/cmlbuf_x1.rst``: the input pairs with the pattern at
       every rate up to 20 Gb/s at ss.
   * - R22
     - With cmlbuf_x1, characterisation would take about 12.7 CPU minutes,
       the sum of the four cells' runs, over its 10.
     - Budget
     - The CML output runs' window floor went from 1.5 to 0.75 ns and their
       largest step from 2 to 10 ps, and cmlbuf_x1's runs bound their step by
       a 25th of ramp or time constant in place of a 50th.
     - Runs B3 to B5 and B7 of ``doc/cmlbuf_x1.rst`` (window and step
       studies) and the characterisation stage's time in every CI run.
   * - R23
     - The unit tests take 4.2 wall and 4.1 CPU minutes under ``taskset -c
       0,1`` (CI at ee9fdec), over their 3 wall and 4 CPU minutes. Most of it
       is the simulation, LVS and KLayout runs that the tests make for
       themselves.
     - Budget
     - The placement tests build each plain cell once, which took 14 s back.
       cmlpair_x1's tests added about a minute (its second opinion, its
       placement and the datasheet's). cmlbuf_x1's second opinion reads
       sign-off's bench figures in place of running the bench again (23 s),
       the calling-cell LVS test reads the lvs stage's runs (15 s), the
       placement tests build each cell once on cells built in the module, and
       the pair's second opinion takes a 2 ps step (10 s). Not cut back
       further yet.
     - The unit stage's time in every CI run. The row
       ``thruvo:budget:unit_tests`` stands on the pending list.
   * - R24
     - On a slow day of the CI machine, with cmlbuf_x1's rate bench at a
       largest step of 1 ps, the central sign-off stage took 24.90 CPU and
       12.76 wall minutes, over its 24 and 12.
     - Budget
     - cmlbuf_x1's rate deck takes a largest step of 2 ps, which saves about
       2 of its 4.76 CPU minutes.
     - Run B8 of ``doc/cmlbuf_x1.rst`` (the same verdicts as at 1 ps) and the
       stage's time in every CI run.
   * - R30
     - With an exact 1:4 mirror, the x1 tail's output conductance spreads its
       current over 35 of the mirror row's 40 uA between a tail node of 0.25 V
       and of 0.6 V, and the ss current at 0.25 V reads 179.5 uA, under the
       row.
     - Blocking
     - cmlbias's reference device has fingers of 1.97 um in place of 2 um,
       which gives the tails about 1.5% more current and centres the band.
     - The mirror row of cmlbias_dc at tt and ss in ``signoff run
       signoff/central.toml`` (run V1 of ``doc/cmlbias.rst``).
       ``tests/test_cmlbias.py`` judges tail currents just past 180 and 220 uA,
       and ``tests/test_cmlbias_second_opinion.py`` holds the bench's current
       to the mirror's current by hand within 5%.
   * - R31
     - An ideal current source into IREF leaves IREF and VBN with no DC path at
       ngspice's first guess. On cmlbias extracted with wiring resistance, the
       operating point of cml2cmos_x1's leakage run and of cmos2cml_x1_tran at
       tt logged a singular matrix on IREF's wiring piece, which voids a run.
       A nodeset on VBN cured it, but left XMREF's operating point 0.3% off,
       within ngspice's tolerance yet biased towards the nodeset.
     - Blocking
     - cmlbias is extracted with capacitance only, for the budget (R26), which
       leaves IREF no wiring piece, and no deck carries a nodeset.
     - Every bench run and characterisation run, whose log check fails on a
       singular matrix (``thruvo.sim.check_log``), in run V1 of
       ``doc/cmlbias.rst`` and in every CI run. The second opinion
       ``tests/test_cmlbias_second_opinion.py`` checks that XMREF carries IREF
       within 0.1% in its operating point.
   * - R32
     - With cmlbias and the chain array, the design-time drc, lvs and pex
       stages took 3.14 and 3.24 wall and 5.12 and 5.04 CPU minutes under
       ``taskset -c 0,1`` in the fresh-clone CI runs at ee9fdec and e800b3e,
       over their 3 wall and 5 CPU minutes. The kit's DRC deck runs one KLayout
       process for each rule table and its extra rules, about 3.8 CPU minutes
       whatever the cells.
     - Budget
     - Not cut back yet.
     - The stages' times in every CI run. The row
       ``thruvo:budget:design_checks`` stands on the pending list.
   * - R33
     - cmlpair_x1 characterised on inv_ref's window, 60 kOhm times the load
       after each edge, with the largest step a 50th of the ramp and at most
       2 ps, took 10.93 CPU minutes (run P3 of ``doc/cmlpair_x1.rst``), which
       would take the characterisation stage from about 5.5 to about 11 wall
       minutes on 2 cores, over its 7.
     - Budget
     - The pair's window is cml2cmos_x1's, 20 kOhm times the load, since the
       same inv_ref drives Y, with a floor of 0.75 ns for the VBN kick of both
       tails. Its largest step is a 10th of the ramp or the load's time
       constant and at most 10 ps, and its slew axis stops at 0.16 ns, as
       cmos2cml_x1's does.
     - Run P3 of ``doc/cmlpair_x1.rst``, which compares the tables with the
       60 kOhm, 50th-of-the-ramp characterisation, and the characterisation
       stage's time in every CI run.
   * - R34
     - The issue asked for a matched-delay splitter in cmos2cml_x2 on the view that
       cmos2cml_x1's two-step edge binds its rate at ss. On the schematic at ss the
       x1 way at x2 size (S0) passed 8 Gb/s with 62 ps of delay, and the first
       splitters (S1, S2, S2W) cost 50 to 75 ps more. Drawn, S0 reached only
       6.4 Gb/s at ss, 8 Gb/s failing at the lone 1 of bit 13 by 4 mV. Behind the
       kit's sg13g2_inv_4 in place of inv_ref, cmos2cml_x1 as it stood passed 10
       Gb/s at ss, so its bench's driver bound it more than the two-step edge.
     - Silent
     - cmos2cml_x2 takes S3W, two inverter paths tied by a small cross-coupled pair,
       sized in the trials: drawn, it passes 8 Gb/s at ss at about twice S0's
       delay. The splitter lifted cmos2cml_x1's rate at ss from 5 to 6.4 Gb/s
       behind inv_ref, so cmos2cml_x1 takes it at half size, as the issue asks.
     - The splitter trials X1 to X7 of ``doc/cmos2cml_x2.rst`` and runs W2 and W3 of
       ``doc/cmos2cml_x1.rst`` (rows before and after), the rate rows of both cells
       in every CI run of signoff central and core, and
       ``tests/test_cmos2cml_x2_second_opinion.py``.
   * - R35
     - One Liberty file a corner for every cell: signoff central's liberty check
       fails a library that holds a cell outside its configuration's
       ``library.cells`` (tried with a renamed copy of cmlbuf_x1), so the core cells
       could not join it.
     - Blocking
     - One library a configuration and corner: ``thruvo_typ_1p20V_25C.lib`` and
       ``thruvo_slow_1p08V_125C.lib`` for central, ``thruvo_core_typ_1p20V_25C.lib``
       and ``thruvo_core_slow_1p08V_125C.lib`` for core. A core cell's specify block
       takes inv_ref, cmlbuf_x1 and cmos2cml_x1 from central's typical library.
     - The liberty checks of signoff central and core in every CI run,
       ``tests/test_configs.py`` and ``tests/test_cml_characterise.py`` (reference
       cells from another library).
   * - R36
     - A splitter's delay hardly follows the load, so at fanout of four the typical
       fall of cmos2cml_x1 (130 ps), cmos2cml_x2 (116 ps), cmlpair_x1 at 20 fF (231
       ps) and cml2cmos_x2 at four inv_ref inputs (74 ps) lay under the slow
       library's least entry, which sign-off's liberty check refuses for a specify
       delay.
     - Blocking
     - cmos2cml_x1 is read at six cmlbuf_x1 inputs, cmos2cml_x2 at eight,
       cmlpair_x1 and cml2cmos_x2 at 40 fF (``thruvo/specify.py``), and
       ``thruvo verilog`` still refuses any delay outside a table.
     - ``thruvo verilog`` in every views build, the liberty checks of signoff
       central and core, and the specify tests of ``tests/test_cml_characterise.py``
       and ``tests/test_cml_inputs.py``.
   * - R37
     - cmos2cml_x1 with its splitter failed its characterisation at ss, 0.02 ns and
       15 fF: ngspice stopped with a timestep too small at the run's stop time,
       which lay a sliver past a whole largest step, and the log check voided the
       cell.
     - Blocking
     - Every characterisation run stops on a whole number of its largest steps,
       printed as ngspice reads them.
     - ``tests/test_characterise.py`` (a stop on a whole number of steps, either
       side of the window) and every characterisation run in CI.
   * - R38
     - With the splitters, ngspice's first guess left IREF without a DC path in
       cmos2cml_x1's schematic rate deck and in both cmos2cml_x2 benches at ss, and
       the log check voided the runs on a singular matrix.
     - Blocking
     - Those decks give IREF 100 MOhm to ground, 5 nA of its 50 uA, as an
       instrument's source has.
     - ``tests/test_rate.py`` (the schematic rate deck against its own opening) and
       the cmos2cml_x2 benches in every CI run of signoff core.
   * - R39
     - Both x2 converters, cmos2cml_x1's splitter and the pair's grown netlist took
       the characterisation stage to 10.65 wall and 20.70 CPU minutes under
       ``taskset -c 0,1`` (commit 40eec19, before sign-off), over its 7 and 14.
     - Budget
     - Paid in part: the characteriser runs the loads of one slew in one ngspice
       session (24% of the stage's CPU), cmos2cml_x2's window is 7.5 kOhm times the
       load (run X8 of ``doc/cmos2cml_x2.rst``) and cml2cmos_x2's step and window
       are those of an inverter output (run X3 of ``doc/cml2cmos_x2.rst``). Not cut
       back to the row yet.
     - The stage's time in every CI run. The row
       ``thruvo:budget:characterisation`` stands on the pending list.
   * - R40
     - cml2cmos_x2's tail carries 341 uA at tt and 232 uA at ss with A low, since the
       1:2 mirror's 2 um diode drops enough to put the tail in its linear region (tail
       node 0.17 V at tt and 0.09 V at ss). No locked row binds its supply current.
     - Silent
     - Not changed yet: a 4 um diode into 8 um raised the ss current to 287 uA but
       slowed the slower edge at ss from 115 to 140 ps (``doc/cml2cmos_x2.rst``).
     - The row ``thruvo:case:cml2cmos_x2_tail_headroom`` stands on the pending list.
   * - R41
     - With cmos2cml_x1's splitter, signoff central took 10.58 wall and 19.59 CPU
       minutes under ``taskset -c 0,1`` in the fresh-clone CI run at 5f2ff9b, over its
       10 wall minutes (8.82 and 16.33 at 213e594). The splitter's devices and nets
       enter every central bench that takes cmos2cml_x1 as source or load, and its
       logic and arcs runs.
     - Budget
     - Not cut back yet. The rate decks' steps and the cell's step share are the
       places to study first.
     - The stage's time in every CI run. The row ``thruvo:budget:central`` stands on
       the pending list.
   * - R42
     - Rate rows named no drive or input swing. At ss, slower A edges within 0.16 ns,
       or a 300 mV pair into cml2cmos_x1, fail the floor.
     - Silent
     - Datasheet and notes name each drive and failure.
     - ``tests/test_datasheet.py``, RateDrives.
