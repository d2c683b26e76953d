# encoding: utf-8
require_relative "../../layout/cml"

T = Thruvo::Template
C = Thruvo::Cml
WIDTH = 15.36

# Device origins in x, lower left of each active
PAIR_A_X = 0.72
PAIR_B_X = 2.25
TAIL_X = 3.78

# Metal2: A rises from track P to XMA's gate contact, A_N falls from track N to a
# line over the pair that reaches XMB's gate contact
A_N_X = 0.45
A_N_LINE_Y = 6.20

# Loads: each load's inner end lies 3.78 um left of its placement point
LOAD_INNER = 3.78
LOAD_Y_X = 6.84
LOAD_Y_N_X = 12.14

layout = T.new_layout
top = layout.create_cell("cmlbuf_x1")
T.row(top, WIDTH, vbn_pin: true)

# devices: XMA, XMB, the loads, then the tail with its bias
pair = T.device(layout, "nmos", { "w" => "4u", "l" => "0.13u", "ng" => "2" })
load = T.device(layout, "rppd", { "w" => "0.5u", "l" => "3.5u", "b" => "0" })
T.place(top, pair, PAIR_A_X, C::NMOS_Y)
T.place(top, pair, PAIR_B_X, C::NMOS_Y)
T.place(top, load, LOAD_Y_X, C::LOAD_Y, 90)
T.place(top, load, LOAD_Y_N_X, C::LOAD_Y, 90)
tail_drains = C.tail(top, TAIL_X)
half = C::STRAP_WIDTH / 2.0

# Each pair device has its source strips at its sides, the first under its gate
# contact, and its drain strip between them
a_gate_x = T.strip_x(PAIR_A_X, C::THIN_PITCH, 0)
b_gate_x = T.strip_x(PAIR_B_X, C::THIN_PITCH, 0)
y_n_x = T.strip_x(PAIR_A_X, C::THIN_PITCH, 1)
y_x = T.strip_x(PAIR_B_X, C::THIN_PITCH, 1)
pair_sources = [PAIR_A_X, PAIR_B_X].flat_map { |origin| C.pair_sources(origin, 2) }

# pair gate bars above the actives
[PAIR_A_X, PAIR_B_X].each { |origin| C.pair_gate(top, origin) }

# A: track P, then up to XMA's gate
T.input_pin(top, "A", "P", a_gate_x + 0.145)
T.box(top, "Metal2", a_gate_x - 0.15, T::TRACK_P, a_gate_x + 0.15, C::HIGH_CONTACT_Y)

# A_N: track N, down to the line, across to XMB's gate
T.input_pin(top, "A_N", "N", A_N_X + half)
T.box(top, "Metal2", A_N_X - half, A_N_LINE_Y - half, A_N_X + half, T::TRACK_N)
T.box(top, "Metal2", A_N_X - half, A_N_LINE_Y - half, b_gate_x + 0.145, A_N_LINE_Y + half)
T.box(top, "Metal2", b_gate_x - 0.145, C::HIGH_CONTACT_Y - 0.105, b_gate_x + 0.145, A_N_LINE_Y + half)

# TAIL: pair sources and tail drains
C.tail_strap(top, pair_sources + tail_drains)

# Y_N: XMA's drain up to track N, then to the right edge past the Y_N load's inner end
T.strip(top, y_n_x, C::NMOS_TOP, T::TRACK_N)
T.strip_via(top, y_n_x, T::TRACK_N)
T.via1(top, LOAD_Y_N_X - LOAD_INNER, T::TRACK_N)
T.output_pin(top, "Y_N", "N", y_n_x - 0.145, WIDTH)

# Y: XMB's drain on track P, and up to the Y load's inner end
T.strip_via(top, y_x, T::TRACK_P)
T.strip(top, y_x, C::NMOS_TOP, C::LOAD_Y + 0.25)
T.output_pin(top, "Y", "P", y_x - 0.145, WIDTH)

# load outer ends to the VDD rail
C.load_straps(top, [LOAD_Y_X, LOAD_Y_N_X])

T.write(layout, top)
