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
     - 50 uA into the cell, about 0.50 V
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

Both pins sit at the left edge. The chain array abuts cmlbuf_x1 to the right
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
