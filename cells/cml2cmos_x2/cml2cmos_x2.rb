# encoding: utf-8
require_relative "../../layout/cml"

T = Thruvo::Template
C = Thruvo::Cml

# The gain stage of cml2cmos_x1 with XM4 of two fingers and a tail of 24, then the
# output inverter at the right end
WIDTH = 28.80
TAIL_FINGERS = 24

# Device origins in x, lower left of each active
LEFT_X = 0.72
RIGHT_X = 2.25
TAIL_X = 3.78
INVERTER_X = 26.16

# The mirror's gate bar above the pmos
MIRROR_BAR = 8.28
MIRROR_CONTACT_Y = MIRROR_BAR + C::BAR_HEIGHT / 2.0

# Input crossing as in cml2cmos_x1: A and A_N run on Metal3 across a Metal2 line from
# each pair gate, and one Via2 on each Metal3 picks its gate
A_N_X = 0.45
A_X = 1.50
XM1_LINE_Y = C::HIGH_CONTACT_Y
XM2_LINE_Y = 6.20

# Output inverter: 1.5 um fingers, the nmos raised so that its top meets the gate bar
# above it as a 2 um finger's does, and the gate contact left of both devices
INVERTER_NMOS_Y = C::NMOS_Y + 0.50
INVERTER_FINGER = 1.50
INVERTER_GATE_X = INVERTER_X - 0.25

layout = T.new_layout
top = layout.create_cell("cml2cmos_x2")
T.row(top, WIDTH, vbn_pin: true)

# devices: XM1 and XM3 on the left, XM2 and XM4 on the right, the tail, then the inverter
pair = T.device(layout, "nmos", { "w" => "4u", "l" => "0.13u", "ng" => "2" })
mirror_in = T.device(layout, "pmos", { "w" => "2u", "l" => "0.13u", "ng" => "1" })
mirror_out = T.device(layout, "pmos", { "w" => "4u", "l" => "0.13u", "ng" => "2" })
output_n = T.device(layout, "nmos", { "w" => "3u", "l" => "0.13u", "ng" => "2" })
output_p = T.device(layout, "pmos", { "w" => "4.5u", "l" => "0.13u", "ng" => "3" })
T.place(top, pair, LEFT_X, C::NMOS_Y)
T.place(top, pair, RIGHT_X, C::NMOS_Y)
T.place(top, mirror_in, LEFT_X, C::PMOS_Y)
T.place(top, mirror_out, RIGHT_X, C::PMOS_Y)
T.place(top, output_n, INVERTER_X, INVERTER_NMOS_Y)
T.place(top, output_p, INVERTER_X, C::PMOS_Y)
tail_drains = C.tail(top, TAIL_X, TAIL_FINGERS)
pmos_top = C::PMOS_Y + C::FINGER

# Each pair device has its two source strips at its sides, the first under its
# gate contact, and its drain strip between them, under the drain of the pmos above.
left_source = T.strip_x(LEFT_X, C::THIN_PITCH, 0)
left_drain = T.strip_x(LEFT_X, C::THIN_PITCH, 1)
right_source = T.strip_x(RIGHT_X, C::THIN_PITCH, 0)
right_drain = T.strip_x(RIGHT_X, C::THIN_PITCH, 1)
pair_sources = [LEFT_X, RIGHT_X].flat_map { |origin| C.pair_sources(origin, 2) }

# pair gate bars above the nmos, joining both fingers
[LEFT_X, RIGHT_X].each { |origin| C.pair_gate(top, origin) }

# gate lines: XM1's along its contact row, XM2's up from its contact and over XM1
line_half = C::STRAP_WIDTH / 2.0
T.box(top, "Metal2", A_N_X - line_half, XM1_LINE_Y - line_half, A_X + line_half, XM1_LINE_Y + line_half)
T.box(top, "Metal2", right_source - 0.145, C::HIGH_CONTACT_Y - 0.105, right_source + 0.145, XM2_LINE_Y + line_half)
T.box(top, "Metal2", A_N_X - line_half, XM2_LINE_Y - line_half, right_source + 0.145, XM2_LINE_Y + line_half)

# A_N: track N, Metal3 down across both gate lines
T.input_pin(top, "A_N", "N", A_N_X + line_half)
T.via2(top, A_N_X, T::TRACK_N)
T.box(top, "Metal3", A_N_X - line_half, XM1_LINE_Y - line_half, A_N_X + line_half, T::TRACK_N + line_half)

# A: track P, Metal3 up across both gate lines
T.input_pin(top, "A", "P", A_X + line_half)
T.via2(top, A_X, T::TRACK_P)
T.box(top, "Metal3", A_X - line_half, T::TRACK_P - line_half, A_X + line_half, XM2_LINE_Y + line_half)

# A_N to the gate of XM1, A to the gate of XM2
T.via2(top, A_N_X, XM1_LINE_Y)
T.via2(top, A_X, XM2_LINE_Y)

# mirror gates: one bar above both pmos, over XM4's two fingers, its contact on the drain of XM3
T.box(top, "GatPoly", LEFT_X + 0.34, MIRROR_BAR, RIGHT_X + 0.47 + C::THIN_PITCH, MIRROR_BAR + C::BAR_HEIGHT)
T.gate_contact(top, left_drain, MIRROR_CONTACT_Y)

# D1: XM1 drain up to XM3 drain, and on to the mirror's gate contact
T.strip(top, left_drain, C::NMOS_TOP, C::PMOS_Y)
T.strip(top, left_drain, pmos_top, MIRROR_CONTACT_Y)

# MID: XM2 drain up to XM4 drain, labelled for the benches, and track P to the inverter
T.strip(top, right_drain, C::NMOS_TOP, C::PMOS_Y)
T.label(top, "Metal1", "MID", right_drain, (C::NMOS_TOP + C::PMOS_Y) / 2.0)
T.strip_via(top, right_drain, T::TRACK_P)
half = T::TRACK_WIDTH / 2.0
T.box(top, "Metal2", right_drain - 0.145, T::TRACK_P - half, INVERTER_GATE_X + 0.15, T::TRACK_P + half)

# pmos sources to the VDD rail, across the mirror bar
[[LEFT_X, 0], [RIGHT_X, 0], [RIGHT_X, 2]].each do |origin, index|
  T.strip(top, T.strip_x(origin, C::THIN_PITCH, index), pmos_top, 8.84)
end

# TAIL: pair sources and tail drains
C.tail_strap(top, pair_sources + tail_drains)

# inverter sources to the rails
inverter_nmos_bottom = INVERTER_NMOS_Y
inverter_pmos_top = C::PMOS_Y + INVERTER_FINGER
[0, 2].each { |index| T.strip(top, T.strip_x(INVERTER_X, C::THIN_PITCH, index), 2.50, inverter_nmos_bottom) }
[0, 2].each { |index| T.strip(top, T.strip_x(INVERTER_X, C::THIN_PITCH, index), inverter_pmos_top, 8.84) }

# inverter gate: one bar above the nmos, reaching left to its contact, joined to the
# three pmos fingers; MID rises from track P to the contact
T.box(top, "GatPoly", INVERTER_GATE_X - 0.15, C::HIGH_BAR, INVERTER_X + 0.47 + 2 * C::THIN_PITCH, C::HIGH_BAR + C::BAR_HEIGHT)
(0..2).each do |finger|
  left = INVERTER_X + 0.34 + finger * C::THIN_PITCH
  T.box(top, "GatPoly", left, C::HIGH_BAR + C::BAR_HEIGHT, left + 0.13, C::PMOS_Y)
end
T.gate_via(top, INVERTER_GATE_X, C::HIGH_CONTACT_Y)
T.box(top, "Metal2", INVERTER_GATE_X - 0.15, T::TRACK_P, INVERTER_GATE_X + 0.15, C::HIGH_BAR + C::STRAP_WIDTH)

# Y: the nmos drain up to the pmos's first drain, its second drain joined below the
# pmos, and track P from the nmos drain to the right edge
y_x = T.strip_x(INVERTER_X, C::THIN_PITCH, 1)
y_second = T.strip_x(INVERTER_X, C::THIN_PITCH, 3)
T.strip(top, y_x, INVERTER_NMOS_Y + INVERTER_FINGER, C::PMOS_Y)
T.strip(top, y_second, 5.60, C::PMOS_Y)
T.box(top, "Metal1", y_x - 0.08, 5.60, y_second + 0.08, 5.76)
T.strip_via(top, y_x, T::TRACK_P)
T.output_pin(top, "Y", "P", y_x - 0.145, WIDTH)

T.write(layout, top)
