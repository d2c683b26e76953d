Cell row template
=================

Every compact cell of the library is drawn on one row template, so that cells
abut left to right and wire themselves through their rails, their bias strip
and their signal tracks. The numbers live in ``layout/template.rb`` and are
given once here. Later cells do not change them.

Numbers
-------

All values are in um, measured from the lower left corner of the outline.

.. list-table::
   :header-rows: 1

   * - Item
     - Layer
     - Value
   * - Outline height
     - prBoundary
     - 11.34, three sg13g2 rows of 3.78
   * - Outline width
     - prBoundary
     - a whole number of 0.48 sites
   * - VSS rail
     - Metal1
     - y 0 to 2.60, full width
   * - VDD rail
     - Metal1
     - y 8.74 to 11.34, full width
   * - VBN strip
     - Metal3
     - centre y 1.30, 0.60 wide, full width
   * - Track P (A, Y)
     - Metal2
     - centre y 4.41, 0.30 wide
   * - Track N (A_N, Y_N)
     - Metal2
     - centre y 6.93, 0.30 wide
   * - n-well
     - NWell
     - y 5.67 to 11.34, full width
   * - Substrate tie
     - Activ, pSD
     - Activ y 0.80 to 1.80, 0.24 in from each side, pSD 0.03 around it
   * - Well tie
     - Activ
     - Activ y 9.54 to 10.54, 0.24 in from each side

Rails
-----

Both rails lie wholly inside the outline and run the full width, so abutted
cells join them. A slot draws up to about 2.5 mA, and the architecture takes
about 1 mA per um of Metal1, so each rail is 2.60 um wide. VSS at the bottom
and VDD at the top fall on the rail lines of the first and third kit rows, so
a cell placed among sg13g2 standard cells meets their rails on both edges.

Bias strip
----------

VBN runs on Metal3 over the VSS rail, where the grounded Metal1 shields it from
the signal tracks, and near the tail devices that it feeds. Cells with a VBN
port label the strip as a pin. Cells without one, inv_ref among them, draw the
same strip as bare metal so that a row of cells carries the bias through.

Signal pins
-----------

Inputs are Metal2 pins that reach the left edge and outputs are Metal2 pins
that reach the right edge. Track P carries A and Y, track N carries A_N and
Y_N, so an output abutted to the next cell's input joins it without wiring.

Ties and wells
--------------

Every cell ties its own substrate and well: a p+ tie under the VSS rail and an
n+ tie under the VDD rail. Each tie is a 1 um tall Activ with three rows of
contacts at 0.34 um pitch, 0.20 um in from its ends and 0.08 um from its long
sides (Cnt.c), and Metal1 over them that reaches 0.05 um past the outer rows
(M1.c1). The p+ tie has pSD 0.03 um around its Activ.

The template draws the ties itself, as the kit's standard cells do. The kit's
ptap1 and ntap1 PCells carry ``sub!`` and ``well`` labels, and the kit's KLayout
LVS deck extracts a labelled tie as a resistor device (ptap1 or ntap1) between
the rail and the body, which no cell schematic has. The ntap1 PCell also draws
nBuLay under the tie, which a plain well tie does not need.

Abutment
--------

What meets at a side edge either merges with the neighbour's shape or keeps
its spacing rule across the edge.

- The n-well, both rails and the VBN strip reach both side edges and merge.
- Tie actives stay 0.24 um and the p+ tie's pSD 0.21 um inside each side, so
  two abutted cells keep 0.48 um (Act.b 0.21) and 0.42 um (pSD.b 0.31) apart.
- Device actives stay at least 0.6 um inside each side. An abutted kit cell's
  n-well reaches 0.24 um past its own edge, and NW.d asks 0.31 um to nActiv.

Sign-off judges each cell alone (design review R5), so every junction that a
structure uses is also drawn as an abutment array and signed off as a cell of
its own. cmlbuf_x1_chain is the first such array, and cmlpair_x1 the second.

inv_ref on the template
-----------------------

inv_ref is 2.40 um wide (five sites). The nmos sits above the VSS rail and the
pmos below the VDD rail, with one gate line between them. The gate contact and
the joined drains each carry a Via1 to track P, where A reaches the left edge
and Y the right edge.

The CML cells
-------------

The three CML cells share one way of drawing their nmos row, and
``layout/cml.rb`` holds it on top of the template: the row's heights and finger
pitches, the tail device of 12 fingers with its sources on the VSS rail and its
gates on the VBN strip, the Metal2 strap of the tail node, the pair's gate bars
and the straps from each load to the VDD rail. Moving the cells onto it left
their GDS unchanged under KLayout's LayoutDiff. The tail's fingers, the Metal1
from its sources to the rail, its gate bar and the gate contacts under its drains
come from one helper with a finger count, which cmlbias also uses for its smaller
0.5 um devices. That change too left the GDS of the three CML cells unchanged
under LayoutDiff.

cmos2cml_x1 on the template
---------------------------

cmos2cml_x1 is 24.48 um wide (51 sites). The splitter fills the left 7.3 um as
five columns, each an inverter with its pmos in the n-well below the VDD rail and
its nmos hanging from a gate bar between the two rows. The pair, the tail and both
loads follow to the right in the places they had before the splitter went in,
moved right by 5.76 um (12 sites). Every pair and tail nmos has 2 um fingers with
its active from y 3.24 to 5.24, between the VSS rail and the n-well. The loads lie
in the n-well below the VDD rail, turned along x with their axis on track N, so
their body is VDD. All values are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Active or body, x
     - Active or body, y
   * - XM3N
     - 1 of 0.55
     - 0.72 to 1.53
     - 4.69 to 5.24
   * - XM3P
     - 1 of 1.2
     - 0.72 to 1.53
     - 6.10 to 7.30
   * - XM1N
     - 1 of 1
     - 1.76 to 2.57
     - 4.24 to 5.24
   * - XM1P
     - 2 of 1
     - 1.76 to 3.08
     - 6.10 to 7.10
   * - XM2N
     - 2 of 1.5
     - 3.30 to 4.62
     - 3.74 to 5.24
   * - XM2P
     - 3 of 1.5
     - 3.30 to 5.13
     - 6.10 to 7.60
   * - XMCTN
     - 1 of 0.25
     - 5.34 to 6.21
     - 4.965 to 5.265
   * - XMCTP
     - 1 of 0.38
     - 5.40 to 6.21
     - 6.10 to 6.48
   * - XMCNN
     - 1 of 0.25
     - 6.44 to 7.31
     - 4.965 to 5.265
   * - XMCNP
     - 1 of 0.38
     - 6.50 to 7.31
     - 6.10 to 6.48
   * - XMA
     - 4 of 2
     - 7.68 to 10.02
     - 3.24 to 5.24
   * - XMB
     - 4 of 2
     - 10.23 to 12.57
     - 3.24 to 5.24
   * - XMT
     - 12 of 2, l 0.5
     - 12.80 to 23.66
     - 3.24 to 5.24
   * - XRY
     - body 3.3 by 0.5
     - 11.17 to 14.47
     - 6.68 to 7.18
   * - XRYN
     - body 3.3 by 0.5
     - 16.27 to 19.57
     - 6.68 to 7.18

No pmos finger is wider than 1.5 um, since a wider one does not fit between the
n-well edge, less its 0.31 spacing, and the VDD rail. Each splitter nmos is placed
so that the PCell's gate poly ends on the gate bar at y 5.42, which puts its
active top at y 5.24. The PCell draws a 0.25 um nmos with a 0.30 um active at its
contacts and its two strips 0.57 apart, not 0.51, so XMCTN and XMCNN sit 0.06 left
of their pmos to put each drain strip under the pmos drain. The finger counts are
the schematic's.

The nets are wired as follows.

- Each splitter column joins its gates on a poly bar at y 5.42 to 5.72 with one
  contact at y 5.57 over its first source strip, and joins its nmos and pmos
  drains on Metal1 across the bar. Sources drop on Metal1 to the VSS rail and rise
  to the VDD rail.
- A enters on track P at the left edge and rises on Metal2 to the gate contacts
  of XM3 and XM1, each with a Via1.
- A1 runs on Metal1 along y 5.57 from XM1's drain to XM2's gate contact.
- AT runs on Metal1 along y 5.57 from XM2's drains to XMCT's gate contact. XM2's
  last drain and XMCN's drain each drop on Metal2 from a Via1 at y 5.57 to a
  Metal2 line at y 2.76 to 3.06 under the splitter, which ends on the contact of
  the poly bar under XMA at x 7.31. The contact carries a Metal1 label AT
  without a pin shape, as MID in cml2cmos_x1, so that extraction keeps the name
  for the benches and the LEF has no pin AT.
- AN runs on Metal1 along y 5.57 from XMCT's drain to XMCN's gate contact, where
  it carries a Metal1 label AN, also without a pin shape. The drains of XM3 and XMCT take a Via1 to track N,
  which runs to x 7.90, drops on Metal2 at x 7.75 and reaches XMB's gate contact
  on a Metal2 strap at y 5.57 over XMA. XMB's poly bar lies above its active.
- TAIL joins the sources of XMA and XMB and the drains of XMT on one Metal2 strap
  at y 3.60, with a Via1 on each strip.
- Y takes XMB's drains through Via1s on track P and runs to the right edge over
  XMT. XMB's first drain rises on Metal1 to the inner end of XRY.
- Y_N rises from XMA's drains on Metal1 to track N and runs to the right edge over
  both loads. It takes the inner end of XRYN through a Via1. XRY's ends lie
  under track N without a via.
- VBN reaches XMT's gates through a poly bar under the active. Each of its six
  contacts, one under each drain strip, carries a Via1 to a Metal2 strap at
  y 2.91, and a Metal2 jog from each runs down over the VSS rail to a Via2 on the
  VBN strip. The VSS rail is Metal1 there, so the bias cannot take Metal1.
- The outer ends of both loads rise on Metal1 to the VDD rail. The sources of
  XMT drop on Metal1 to the VSS rail, crossing XMT's gate bar.

The tail-source node has the contact cuts of the kit's PCell, six on each of
XMT's seven source strips, 42 in all.

cml2cmos_x1 on the template
---------------------------

cml2cmos_x1 is 17.76 um wide (37 sites). The gain stage fills the first 15.36 um
(32 sites) on its own row part, and inv_ref sits at the right end as an instance
of our inv_ref cell, read from its GDS, with its outline from x 15.36 to 17.76.
The row part and the instance abut as two cells of a row do. Their ties keep
0.48 um apart, their n-wells and their VBN strips merge, and the cell draws its
outline, both rails and the VBN pin once more over the whole width, so that each
rail and the bias strip is one pin. All values are in um.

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
     - 12 of 2, l 0.5
     - 3.78 to 14.64
     - 3.24 to 5.24
   * - XM3
     - 1 of 2
     - 0.72 to 1.53
     - 6.10 to 8.10
   * - XM4
     - 1 of 2
     - 2.25 to 3.06
     - 6.10 to 8.10
   * - XOUT
     - inv_ref
     - outline 15.36 to 17.76
     - outline 0 to 11.34

Each pmos of the mirror sits over the pair device that it loads, with its drain
strip over the pair's drain strip, so D1 and MID each rise on one Metal1 strip.
No finger count changed from the schematic. The nets are wired as follows.

- The pair's gates sit on poly bars above their actives, with their contacts at
  y 5.57. A Metal2 line runs along XM1's contact row, and a second at y 6.20
  rises from XM2's contact and runs back over XM1.
- A enters on track P at the left edge and rises on Metal3 at x 1.50 across both
  lines. A_N enters on track N and drops on Metal3 at x 0.45 across both. One
  Via2 on each picks its gate, A_N's on XM1's line and A's on XM2's, so the metal
  is the same whichever input drives which gate.
- D1 joins the drains of XM1 and XM3 on Metal1 and goes on up to the contact of
  the mirror's gate bar above both pmos at y 8.43, which makes XM3 a diode.
- MID joins the drains of XM2 and XM4 on Metal1 and takes a Via1 to track P,
  which runs over the tail to inv_ref's A at x 9.12. It carries a Metal1 label
  MID at x 2.40, y 5.67, without a pin shape, so that extraction keeps the name
  for the benches and the LEF has no pin MID.
- TAIL joins the sources of XM1 and XM2 and the drains of XMT on one Metal2 strap
  at y 3.60.
- VBN reaches XMT's gates as in cmos2cml_x1: a poly bar under the active, a
  contact and Via1 under each of the six drain strips, and a Metal2 jog from
  each down to a Via2 on the VBN strip.
- Y is inv_ref's own output pin, labelled once more in the top cell from inv_ref's
  own pin to the right edge.

``thruvo build cml2cmos_x1`` builds inv_ref first and the macro reads
``build/gds/inv_ref.gds``, failing with a plain message when it is missing. The
macro also checks that inv_ref is 2.40 um wide and that its A and Y pins lie on
track P at its left and right edges, since the abutment depends on both.

cmlbuf_x1 on the template
-------------------------

cmlbuf_x1 is 15.36 um wide (32 sites), the width of cml2cmos_x1's gain stage,
with the same pair and tail positions. Both loads sit in the n-well below the VDD
rail, turned along x with their axis on track N, as in cmos2cml_x1. All values
are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Active or body, x
     - Active or body, y
   * - XMA
     - 2 of 2
     - 0.72 to 2.04
     - 3.24 to 5.24
   * - XMB
     - 2 of 2
     - 2.25 to 3.57
     - 3.24 to 5.24
   * - XMT
     - 12 of 2, l 0.5
     - 3.78 to 14.64
     - 3.24 to 5.24
   * - XRY
     - body 3.5 by 0.5
     - 3.34 to 6.84
     - 6.68 to 7.18
   * - XRYN
     - body 3.5 by 0.5
     - 8.64 to 12.14
     - 6.68 to 7.18

The nets are wired as follows.

- A enters on track P at the left edge and rises on Metal2 to XMA's gate contact
  at y 5.57, on a poly bar above its active.
- A_N enters on track N at the left edge, drops on Metal2 at x 0.45 to a line at
  y 6.20 and runs over XMA to a Metal2 riser on XMB's gate contact. The two
  inputs need no third metal, since A stays under the line and A_N above it.
- TAIL joins the sources of XMA and XMB and the drains of XMT on one Metal2 strap
  at y 3.60, with a Via1 on each of its ten strips.
- Y takes XMB's drain through a Via1 on track P and runs to the right edge over
  XMT. The drain also rises on Metal1 to the inner end of XRY.
- Y_N rises from XMA's drain on Metal1 to track N and runs to the right edge over
  both loads. It takes the inner end of XRYN through a Via1.
- VBN reaches XMT's gates as in cmos2cml_x1, through six Via1 and Via2 stacks.
- The outer ends of both loads rise on Metal1 to the VDD rail, and XMT's sources
  drop on Metal1 to the VSS rail.

The tail-source node has the contact cuts of the kit's PCell, six on each of
XMT's seven source strips, 42 in all, as in the converters. The tail fault in
``tests/faults/cmlbuf_tail_contacts.patch`` flattens the cell and removes all 42.

cmlbias on the template
-----------------------

cmlbias is 41.28 um wide (86 sites), most of it the VBN capacitor XMC. The four
nmos sit in one row, the replica pair XMRP and the replica tail XMRT at the left,
the reference XMREF next to them and XMC to the right. The four loads and XRI lie
in one row over the n-well, turned along x with their axis on track N, so their
body is VDD. All values are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers
     - Active or body, x
     - Active or body, y
   * - XMRP
     - 1 of 1, l 0.13
     - 0.66 to 1.47
     - 3.24 to 4.24
   * - XMRT
     - 3 of 2, l 0.5
     - 1.71 to 4.65
     - 3.24 to 5.24
   * - XMREF
     - 3 of 1.97, l 0.5
     - 4.89 to 7.83
     - 3.24 to 5.21
   * - XMC
     - 6 of 3, l 5
     - 8.07 to 40.65
     - 2.24 to 5.24
   * - XRL4
     - body 3.5 by 0.5
     - 1.98 to 5.48
     - 6.68 to 7.18
   * - XRL3
     - body 3.5 by 0.5
     - 6.68 to 10.18
     - 6.68 to 7.18
   * - XRL2
     - body 3.5 by 0.5
     - 11.38 to 14.88
     - 6.68 to 7.18
   * - XRL1
     - body 3.5 by 0.5
     - 16.08 to 19.58
     - 6.68 to 7.18
   * - XRI
     - body 1 by 0.5
     - 20.76 to 21.76
     - 6.68 to 7.18

XMC's 3 um fingers do not fit between the VSS rail and the n-well, so its active
reaches down over the rail. Its seven source and drain strips, all VSS, join the
rail's Metal1 there, and its active keeps 0.41 um from the substrate tie's pSD,
where pSD.d asks 0.18. No size changed from the schematic.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Pin
   * - IREF
     - Metal2
     - track P, from the left edge to x 20.63
   * - SWREF
     - Metal2
     - track N, from the left edge to x 1.465
   * - VBN
     - Metal3
     - the bias strip, full width
   * - VDD, VSS
     - Metal1
     - the rails

The nets are wired as follows.

- IREF enters on track P at the left edge, runs over the nmos row and rises on
  Metal2 at x 20.48 to a Via1 on XRI's left end.
- SWREF enters on track N at the left edge and takes XMRP's drain, which rises on
  Metal1 to a Via1 at x 1.32. The Metal1 goes on to XRL4's left end.
- L3, L2 and L1 join each load's right end to the next one's left end on Metal1.
  XRL1's right end rises on Metal1 to the VDD rail.
- XMRP's gate sits on a poly bar above its active at y 4.42, and its contact
  rises on Metal1 to the VDD rail.
- RT joins XMRP's source and XMRT's two drains on one Metal2 strap at y 3.60.
- XMRT's gates reach VBN as the x1 tail's do: a poly bar under the active, a
  contact and Via1 under each of its two drain strips, and a Metal2 jog from each
  down to a Via2 on the VBN strip.
- XMREF is drawn as XMRT, with each drain strip carried down on Metal1 onto the
  gate contact under it, which makes it a diode. Its two gate vias and a second
  Via1 on each drain strip at y 3.60 land on one Metal2 plate from y 1.10 to 3.75,
  and a row of five Via2 joins the plate to the VBN strip. That row is XMREF's only
  link to VBN. The planted fault in ``tests/faults/cmlbias_mirror_cut.patch``
  removes it.
- XMC's gates join on a poly bar above the active, from y 5.42 to 5.72, with 18
  contacts under one Metal1 strap. XRI's right end drops on Metal1 onto the strap.
  Four Via1 on the strap, over the fingers right of IREF's riser, carry Metal2
  jogs down to four Via2 on the VBN strip. The first two fingers lie under IREF's
  line, so they have no jog of their own and reach the others along the strap.

The mirror's node thus has 2 gate contacts, 4 Via1 and 5 Via2 of its own. The
cell's Metal2 ends at x 37.96, 3.32 um inside its right edge, so the A and A_N
pins of a cmlbuf_x1 abutted there meet nothing of it.

cmlbuf_x1_chain on the template
-------------------------------

cmlbuf_x1_chain is 72.00 um wide (150 sites): cmlbias at x 0 and two cmlbuf_x1 at
x 41.28 and 56.64, all three instances of our cells read from their GDS, as
inv_ref in cml2cmos_x1. The array has no shapes of its own besides its outline,
its pins and their labels. The rails, the n-wells and the VBN strips of the three
cells merge, and stage 1's Y and Y_N end on the tracks where stage 2's A and A_N
start, which makes MID and MID_N. The top cell draws its outline, both rails and
the VBN pin over the whole width, and a pin and label for each signal port on the
pin box of the instance that carries it, since the sign-off tools read the ports
from the top cell's labels. All values are in um.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Pin
   * - IREF
     - Metal2
     - cmlbias's, track P, x 0 to 20.63
   * - SWREF
     - Metal2
     - cmlbias's, track N, x 0 to 1.465
   * - A
     - Metal2
     - stage 1's, track P, x 41.28 to 42.295
   * - A_N
     - Metal2
     - stage 1's, track N, x 41.28 to 41.88
   * - Y
     - Metal2
     - stage 2's, track P, x 59.405 to 72.00
   * - Y_N
     - Metal2
     - stage 2's, track N, x 57.875 to 72.00
   * - VBN
     - Metal3
     - the bias strip, full width
   * - VDD, VSS
     - Metal1
     - the rails, full width

``thruvo build cmlbuf_x1_chain`` builds cmlbias and cmlbuf_x1 first, and the
macro reads ``build/gds/cmlbias.gds`` and ``build/gds/cmlbuf_x1.gds``, failing
with a plain message when either is missing. It also checks both widths, that
cmlbuf_x1's A and A_N start at its left edge on the tracks where its Y and Y_N
end at its right edge, and that cmlbias keeps its Metal2 at least 0.3 um inside
its right edge.

cmlpair_x1 on the template
--------------------------

cmlpair_x1 is 42.24 um wide (88 sites): cmos2cml_x1 at x 0 and cml2cmos_x1 at
x 24.48, both instances of our cells read from their GDS, as in
cmlbuf_x1_chain. cmos2cml_x1's Y and Y_N end on the tracks where cml2cmos_x1's A
and A_N start, which makes the inner CML pair CML and CML_N. The top cell draws
the same frame as the chain's, the outline, both rails and the VBN pin over the
whole width (``Thruvo::Instance.frame``), and a pin and label for A and Y on the
instances' pin boxes. The inner pair has no pin.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Pin
   * - A
     - Metal2
     - cmos2cml_x1's, track P, x 0 to 2.06
   * - Y
     - Metal2
     - cml2cmos_x1's, track P, x 41.075 to 42.24
   * - VBN
     - Metal3
     - the bias strip, full width
   * - VDD, VSS
     - Metal1
     - the rails, full width

``thruvo build cmlpair_x1`` builds cmos2cml_x1 and cml2cmos_x1 first, each once a
command, and the macro fails with a plain message when either GDS is missing or
lacks its cell. It also checks both widths, that A starts at cmos2cml_x1's left
edge and Y ends at cml2cmos_x1's right edge, and that each output of cmos2cml_x1
ends at its right edge on the track where the matching input of cml2cmos_x1 starts
at its left edge. ``thruvo drc`` abuts it to every cell, and the 147 junctions of
the seven cells were clean at commit e298b0c.

The x2 converters on the template
---------------------------------

cmos2cml_x2 and cml2cmos_x2 use the template unchanged, with the pins of their x1
cells, so that each abuts the cells that its x1 cell abuts. Their layouts are
described in their own notes, ``doc/cmos2cml_x2.rst`` and ``doc/cml2cmos_x2.rst``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Sites
     - Pins
   * - cmos2cml_x2
     - 44.64
     - 93
     - A on track P at the left edge, Y on track P and Y_N on track N at the right edge
   * - cml2cmos_x2
     - 28.80
     - 60
     - A on track P and A_N on track N at the left edge, Y on track P at the right edge

Both tails are 48 um in 24 fingers, twice the x1 tail, through ``Thruvo::Cml.tail``
with its finger count. ``thruvo drc`` abuts both cells to every cell of the library.
