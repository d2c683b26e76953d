# encoding: utf-8
require_relative "../../layout/cml"

T = Thruvo::Template
C = Thruvo::Cml
WIDTH = 41.28

# Device origins in x, lower left of each active
REPLICA_PAIR_X = 0.66
REPLICA_TAIL_X = 1.71
MIRROR_X = 4.89
CAPACITOR_X = 8.07

# XMC's 3 um fingers reach down over the VSS rail, so its sources and drains join it
CAPACITOR_Y = 2.24
CAPACITOR_PITCH = 5.38

# XMRP's active, 1 um tall, and its gate bar above it
REPLICA_PAIR_TOP = C::NMOS_Y + 1.00
REPLICA_BAR = 4.42
REPLICA_CONTACT_Y = REPLICA_BAR + C::BAR_HEIGHT / 2.0

# Loads in series from SWREF at the left to VDD, XRL4 first, then XRI; each
# placement point is the right end of its body
LOAD_X = 5.48
LOAD_PITCH = 4.70
LOAD_LENGTH = 3.50
INPUT_RESISTOR_X = 21.76
INPUT_RESISTOR_LENGTH = 1.00

# Metal1 of each resistor end: 0.13 to 0.43 past its body along x, and its extent in y
END_INNER = 0.13
END_OUTER = 0.43
END_BOTTOM = C::LOAD_Y + 0.02
END_TOP = C::LOAD_Y + 0.48

# XMC's gate contacts: three on each finger, 1.5 um apart
CAPACITOR_CONTACTS = [-1.50, 0.0, 1.50]

# The mirror's Via2 row on the VBN strip, under its Metal2 plate
MIRROR_VIA_PITCH = 0.44

# XMC's Metal2 jogs start this far right of IREF's riser
JOG_CLEARANCE = 1.00

layout = T.new_layout
top = layout.create_cell("cmlbias")
T.row(top, WIDTH, vbn_pin: true)

# devices: XMRP, XMRT, XMREF and XMC in the nmos row, the loads and XRI over the n-well
replica_pair = T.device(layout, "nmos", { "w" => "1u", "l" => "0.13u", "ng" => "1" })
replica_tail = T.device(layout, "nmos", { "w" => "6u", "l" => "0.5u", "ng" => "3" })
mirror = T.device(layout, "nmos", { "w" => "5.91u", "l" => "0.5u", "ng" => "3" })
capacitor = T.device(layout, "nmos", { "w" => "18u", "l" => "5u", "ng" => "6" })
load = T.device(layout, "rppd", { "w" => "0.5u", "l" => "3.5u", "b" => "0" })
input_resistor = T.device(layout, "rppd", { "w" => "0.5u", "l" => "1u", "b" => "0" })
T.place(top, replica_pair, REPLICA_PAIR_X, C::NMOS_Y)
T.place(top, replica_tail, REPLICA_TAIL_X, C::NMOS_Y)
T.place(top, mirror, MIRROR_X, C::NMOS_Y)
T.place(top, capacitor, CAPACITOR_X, CAPACITOR_Y)
loads = (0...4).map { |index| LOAD_X + LOAD_PITCH * index }
loads.each { |x| T.place(top, load, x, C::LOAD_Y, 90) }
T.place(top, input_resistor, INPUT_RESISTOR_X, C::LOAD_Y, 90)
half = C::STRAP_WIDTH / 2.0

# XMRT and XMREF as the x1 tail's fingers: sources to the rail, gates on a bar below
replica_drains = C.bar_fingers(top, REPLICA_TAIL_X, 3)
mirror_drains = C.bar_fingers(top, MIRROR_X, 3)

# XMRT's gates to the VBN strip
C.bias_jogs(top, replica_drains)

# RT: XMRP's source and XMRT's drains on one Metal2 strap
replica_source = T.strip_x(REPLICA_PAIR_X, C::THIN_PITCH, 0)
C.tail_strap(top, [replica_source] + replica_drains)

# XMRP's gate bar above its active, its contact over the source and Metal1 up to VDD
replica_gate_right = REPLICA_PAIR_X + 0.47
T.box(top, "GatPoly", replica_source - 0.15, REPLICA_BAR, replica_gate_right, REPLICA_BAR + C::BAR_HEIGHT)
T.gate_contact(top, replica_source, REPLICA_CONTACT_Y)
T.box(top, "Metal1", replica_source - 0.13, REPLICA_CONTACT_Y, replica_source + 0.13, 8.84)

# SWREF: XMRP's drain up to track N, to the left edge and to XRL4's left end
replica_drain = T.strip_x(REPLICA_PAIR_X, C::THIN_PITCH, 1)
T.strip(top, replica_drain, REPLICA_PAIR_TOP, END_TOP)
T.strip_via(top, replica_drain, T::TRACK_N)
T.input_pin(top, "SWREF", "N", replica_drain + 0.145)
T.box(top, "Metal1", replica_drain - 0.08, END_BOTTOM, loads.first - LOAD_LENGTH - END_INNER, END_TOP)

# L3, L2, L1: each load's right end to the next one's left end
loads.each_cons(2) do |left, right|
  T.box(top, "Metal1", left + END_INNER, END_BOTTOM, right - LOAD_LENGTH - END_INNER, END_TOP)
end

# XRL1's right end to the VDD rail
C.load_straps(top, [loads.last])

# IREF: track P, then up to XRI's left end
iref_x = INPUT_RESISTOR_X - INPUT_RESISTOR_LENGTH - (END_INNER + END_OUTER) / 2.0
T.input_pin(top, "IREF", "P", iref_x + half)
T.box(top, "Metal2", iref_x - half, T::TRACK_P, iref_x + half, T::TRACK_N)
T.via1(top, iref_x, T::TRACK_N)

# XMREF as a diode: each drain strip down onto its gate contact
mirror_drains.each { |x| T.strip(top, x, C::LOW_CONTACT_Y, C::NMOS_Y) }

# The mirror's node: a second Via1 on each drain strip, and one Metal2 plate over
# both drains, from the gate vias down over the rail
mirror_drains.each { |x| T.strip_via(top, x, C::TAIL_Y) }
T.box(top, "Metal2", mirror_drains.min - 0.15, 1.10, mirror_drains.max + 0.15, C::TAIL_Y + half)

# VBN: the mirror's plate down to the strip through a row of Via2s
mirror_vias = (0..((mirror_drains.max - mirror_drains.min) / MIRROR_VIA_PITCH).round).map { |index| mirror_drains.min + MIRROR_VIA_PITCH * index }
mirror_vias.each { |x| T.via2(top, x, T::VBN_Y) }

# XMC's gate bar above its active, a contact row and a Metal1 strap along it
capacitor_gates = (0...6).map { |index| CAPACITOR_X + 0.34 + 2.50 + CAPACITOR_PITCH * index }
T.box(top, "GatPoly", CAPACITOR_X + 0.34, C::HIGH_BAR, CAPACITOR_X + 32.24, C::HIGH_BAR + C::BAR_HEIGHT)
capacitor_contacts = capacitor_gates.flat_map { |x| CAPACITOR_CONTACTS.map { |offset| x + offset } }
capacitor_contacts.each { |x| T.contact(top, x, C::HIGH_CONTACT_Y) }
T.box(top, "Metal1", capacitor_contacts.min - 0.13, C::HIGH_CONTACT_Y - 0.13, capacitor_contacts.max + 0.13, C::HIGH_CONTACT_Y + 0.13)

# XRI's right end down onto XMC's strap
vbn_end_x = INPUT_RESISTOR_X + (END_INNER + END_OUTER) / 2.0
T.box(top, "Metal1", vbn_end_x - 0.15, C::HIGH_CONTACT_Y, vbn_end_x + 0.15, END_TOP)

# XMC's gates to the VBN strip, from each finger clear of IREF's riser and line
capacitor_gates.select { |x| x > iref_x + JOG_CLEARANCE }.each do |x|
  T.via1(top, x, C::HIGH_CONTACT_Y)
  T.box(top, "Metal2", x - half, 1.10, x + half, C::HIGH_CONTACT_Y)
  T.via2(top, x, T::VBN_Y)
end

T.write(layout, top)
