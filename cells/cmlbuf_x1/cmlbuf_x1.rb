# encoding: utf-8
require_relative "../../layout/template"

T = Thruvo::Template
WIDTH = 15.36

# Device origins, lower left of each active
NMOS_Y = 3.24
PAIR_A_X = 0.72
PAIR_B_X = 2.25
TAIL_X = 3.78

# Finger pitch of the kit's PCells at l = 0.13 and 0.5
THIN_PITCH = 0.51
TAIL_PITCH = 0.88
FINGER = 2.00

# Gate bars: the tail's under its active, the pair's above
LOW_BAR = 2.76
HIGH_BAR = 5.42
BAR_HEIGHT = 0.30
LOW_CONTACT_Y = LOW_BAR + BAR_HEIGHT / 2.0
HIGH_CONTACT_Y = HIGH_BAR + BAR_HEIGHT / 2.0

# Metal2: A rises from track P to XMA's gate contact, A_N falls from track N to a
# line over the pair that reaches XMB's gate contact
A_N_X = 0.45
A_N_LINE_Y = 6.20
TAIL_Y = 3.60
STRAP_WIDTH = 0.30

# Loads, placed turned by 90 degrees with their axis on track N; each load's inner
# end lies 3.78 um left of its placement point
LOAD_Y = T::TRACK_N - 0.25
LOAD_INNER = 3.78
LOAD_Y_X = 6.84
LOAD_Y_N_X = 12.14

layout = T.new_layout
top = layout.create_cell("cmlbuf_x1")
T.row(top, WIDTH, vbn_pin: true)

# devices: XMA, XMB, then the tail
pair = T.device(layout, "nmos", { "w" => "4u", "l" => "0.13u", "ng" => "2" })
tail = T.device(layout, "nmos", { "w" => "24u", "l" => "0.5u", "ng" => "12" })
load = T.device(layout, "rppd", { "w" => "0.5u", "l" => "3.5u", "b" => "0" })
T.place(top, pair, PAIR_A_X, NMOS_Y)
T.place(top, pair, PAIR_B_X, NMOS_Y)
T.place(top, tail, TAIL_X, NMOS_Y)
T.place(top, load, LOAD_Y_X, LOAD_Y, 90)
T.place(top, load, LOAD_Y_N_X, LOAD_Y, 90)
nmos_top = NMOS_Y + FINGER
half = STRAP_WIDTH / 2.0

# Each pair device has its source strips at its sides, the first under its gate
# contact, and its drain strip between them
a_gate_x = T.strip_x(PAIR_A_X, THIN_PITCH, 0)
b_gate_x = T.strip_x(PAIR_B_X, THIN_PITCH, 0)
y_n_x = T.strip_x(PAIR_A_X, THIN_PITCH, 1)
y_x = T.strip_x(PAIR_B_X, THIN_PITCH, 1)
pair_sources = [PAIR_A_X, PAIR_B_X].flat_map { |origin| [0, 2].map { |index| T.strip_x(origin, THIN_PITCH, index) } }

# pair gate bars above the actives, contact over the first source
[PAIR_A_X, PAIR_B_X].each do |origin|
  x = T.strip_x(origin, THIN_PITCH, 0)
  T.box(top, "GatPoly", x - 0.15, HIGH_BAR, origin + 0.98, HIGH_BAR + BAR_HEIGHT)
  T.gate_via(top, x, HIGH_CONTACT_Y)
end

# A: track P, then up to XMA's gate
T.input_pin(top, "A", "P", a_gate_x + 0.145)
T.box(top, "Metal2", a_gate_x - 0.15, T::TRACK_P, a_gate_x + 0.15, HIGH_CONTACT_Y)

# A_N: track N, down to the line, across to XMB's gate
T.input_pin(top, "A_N", "N", A_N_X + half)
T.box(top, "Metal2", A_N_X - half, A_N_LINE_Y - half, A_N_X + half, T::TRACK_N)
T.box(top, "Metal2", A_N_X - half, A_N_LINE_Y - half, b_gate_x + 0.145, A_N_LINE_Y + half)
T.box(top, "Metal2", b_gate_x - 0.145, HIGH_CONTACT_Y - 0.105, b_gate_x + 0.145, A_N_LINE_Y + half)

# TAIL: pair sources and tail drains on one Metal2 strap
tail_strips = pair_sources + [1, 3, 5, 7, 9, 11].map { |index| T.strip_x(TAIL_X, TAIL_PITCH, index) }
tail_strips.each { |x| T.strip_via(top, x, TAIL_Y) }
T.box(top, "Metal2", tail_strips.min - 0.10, TAIL_Y - half, tail_strips.max + 0.10, TAIL_Y + half)

# tail sources to the VSS rail, across the gate bar
(0..12).step(2).each { |index| T.strip(top, T.strip_x(TAIL_X, TAIL_PITCH, index), 2.50, NMOS_Y) }

# VBN: tail gate bar, Via1 under each drain, Metal2 jogs off the rail to the strip
T.box(top, "GatPoly", TAIL_X + 0.34, LOW_BAR, TAIL_X + 0.34 + TAIL_PITCH * 11 + 0.50, LOW_BAR + BAR_HEIGHT)
bias_xs = [1, 3, 5, 7, 9, 11].map { |index| T.strip_x(TAIL_X, TAIL_PITCH, index) }
bias_xs.each do |x|
  T.gate_via(top, x, LOW_CONTACT_Y)
  T.box(top, "Metal2", x - 0.15, 1.10, x + 0.15, LOW_BAR)
  T.via2(top, x, T::VBN_Y)
end
T.box(top, "Metal2", bias_xs.min - 0.15, LOW_BAR, bias_xs.max + 0.15, LOW_BAR + BAR_HEIGHT)

# Y_N: XMA's drain up to track N, then to the right edge past the Y_N load's inner end
T.strip(top, y_n_x, nmos_top, T::TRACK_N)
T.strip_via(top, y_n_x, T::TRACK_N)
T.via1(top, LOAD_Y_N_X - LOAD_INNER, T::TRACK_N)
T.output_pin(top, "Y_N", "N", y_n_x - 0.145, WIDTH)

# Y: XMB's drain on track P, and up to the Y load's inner end
T.strip_via(top, y_x, T::TRACK_P)
T.strip(top, y_x, nmos_top, LOAD_Y + 0.25)
T.output_pin(top, "Y", "P", y_x - 0.145, WIDTH)

# load outer ends to the VDD rail
[LOAD_Y_X, LOAD_Y_N_X].each do |x|
  T.box(top, "Metal1", x + 0.13, LOAD_Y + 0.48, x + 0.43, 8.84)
end

T.write(layout, top)
