# encoding: utf-8
require_relative "../../layout/cml"
require_relative "../../layout/instance"

T = Thruvo::Template
C = Thruvo::Cml

# The gain stage on its own row part, inv_ref abutted at its right end
STAGE_WIDTH = 15.36
INVERTER_WIDTH = 2.40
WIDTH = STAGE_WIDTH + INVERTER_WIDTH

# inv_ref's GDS, which thruvo build makes first, or -rd inverter_gds=PATH in tests
INVERTER_GDS = $inverter_gds || File.expand_path("../../build/gds/inv_ref.gds", __dir__)

# Device origins in x, lower left of each active
LEFT_X = 0.72
RIGHT_X = 2.25
TAIL_X = 3.78

# The mirror's gate bar above the pmos
MIRROR_BAR = 8.28
MIRROR_CONTACT_Y = MIRROR_BAR + C::BAR_HEIGHT / 2.0

# Input crossing: A and A_N run on Metal3 across a Metal2 line from each pair gate,
# XM1's at the gate contacts and XM2's above them. One Via2 on each Metal3 picks
# its gate, so the metal, and with it the LEF, is the same whichever input drives
# which gate, and the inputs-swapped fault moves only these two vias.
A_N_X = 0.45
A_X = 1.50
XM1_LINE_Y = C::HIGH_CONTACT_Y
XM2_LINE_Y = 6.20

# inv_ref, read from its own GDS
inverter_source = Thruvo::Instance.read_cell(INVERTER_GDS, "inv_ref", INVERTER_WIDTH)
inverter_a = Thruvo::Instance.pin_box(inverter_source, "Metal2", "A")
inverter_y = Thruvo::Instance.pin_box(inverter_source, "Metal2", "Y")

# MID reaches inv_ref's A and its Y is ours only if both pins lie on track P at its edges
[inverter_a, inverter_y].each do |box|
  raise "inv_ref pin #{box} is not on track P" unless (box.center.y - T::TRACK_P).abs < 1e-6
end
raise "inv_ref's A does not start at its left edge" unless inverter_a.left.abs < 1e-6
raise "inv_ref's Y does not end at its right edge" unless (inverter_y.right - INVERTER_WIDTH).abs < 1e-6

layout = T.new_layout
top = layout.create_cell("cml2cmos_x1")
inverter = Thruvo::Instance.copy(layout, inverter_source)

# row of the gain stage, then outline, rails and bias pin over the whole width
T.row(top, STAGE_WIDTH, vbn_pin: true)
T.box(top, "prBoundary", 0.0, 0.0, WIDTH, T::HEIGHT)
T.pin(top, "Metal1", "VSS", 0.0, 0.0, WIDTH, T::RAIL_WIDTH)
T.pin(top, "Metal1", "VDD", 0.0, T::HEIGHT - T::RAIL_WIDTH, WIDTH, T::HEIGHT)
T.pin(top, "Metal3", "VBN", 0.0, T::VBN_Y - T::VBN_WIDTH / 2.0, WIDTH, T::VBN_Y + T::VBN_WIDTH / 2.0)

# output stage
T.place(top, inverter, STAGE_WIDTH, 0.0)

# devices: XM1 and XM3 on the left, XM2 and XM4 on the right, then the tail
pair = T.device(layout, "nmos", { "w" => "4u", "l" => "0.13u", "ng" => "2" })
mirror = T.device(layout, "pmos", { "w" => "2u", "l" => "0.13u", "ng" => "1" })
T.place(top, pair, LEFT_X, C::NMOS_Y)
T.place(top, pair, RIGHT_X, C::NMOS_Y)
T.place(top, mirror, LEFT_X, C::PMOS_Y)
T.place(top, mirror, RIGHT_X, C::PMOS_Y)
tail_drains = C.tail(top, TAIL_X)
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

# mirror gates: one bar above both pmos, its contact on the drain of XM3
T.box(top, "GatPoly", LEFT_X + 0.34, MIRROR_BAR, RIGHT_X + 0.47, MIRROR_BAR + C::BAR_HEIGHT)
T.gate_contact(top, left_drain, MIRROR_CONTACT_Y)

# D1: XM1 drain up to XM3 drain, and on to the mirror's gate contact
T.strip(top, left_drain, C::NMOS_TOP, C::PMOS_Y)
T.strip(top, left_drain, pmos_top, MIRROR_CONTACT_Y)

# MID: XM2 drain up to XM4 drain, labelled for the benches, and track P to inv_ref
T.strip(top, right_drain, C::NMOS_TOP, C::PMOS_Y)
T.label(top, "Metal1", "MID", right_drain, (C::NMOS_TOP + C::PMOS_Y) / 2.0)
T.strip_via(top, right_drain, T::TRACK_P)
half = T::TRACK_WIDTH / 2.0
T.box(top, "Metal2", right_drain - 0.145, T::TRACK_P - half, STAGE_WIDTH, T::TRACK_P + half)

# pmos sources to the VDD rail, across the mirror bar
[LEFT_X, RIGHT_X].each { |origin| T.strip(top, T.strip_x(origin, C::THIN_PITCH, 0), pmos_top, 8.84) }

# TAIL: pair sources and tail drains
C.tail_strap(top, pair_sources + tail_drains)

# Y: inv_ref's output pin, labelled in this cell
T.output_pin(top, "Y", "P", STAGE_WIDTH + inverter_y.left, WIDTH)

T.write(layout, top)
