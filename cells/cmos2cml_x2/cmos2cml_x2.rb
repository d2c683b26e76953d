# encoding: utf-8
require_relative "../../layout/cml"

T = Thruvo::Template
C = Thruvo::Cml
WIDTH = 34.56

# Device origins in x, lower left of each active
INVERTER_X = 0.72
PAIR_A_X = 2.94
PAIR_B_X = 7.53
TAIL_X = 12.14

# Fingers of each pair device and of the tail
PAIR_FINGERS = 8
TAIL_FINGERS = 24

# A's Metal2 drop to the poly bar under XMA
A_JOG_X = 2.45

# Right end of a pair device's gate bar, from its origin: the last gate's right edge
PAIR_BAR_END = 0.34 + C::THIN_PITCH * (PAIR_FINGERS - 1) + 0.13

# Loads: XRY's inner end lies over XMB's first drain
LOAD_LENGTH = 1.5
LOAD_Y_X = PAIR_B_X + 0.15 + C::THIN_PITCH + LOAD_LENGTH + 0.28
LOAD_Y_N_X = 16.00

layout = T.new_layout
top = layout.create_cell("cmos2cml_x2")
T.row(top, WIDTH, vbn_pin: true)

# devices
inverter_n = T.device(layout, "nmos", { "w" => "4u", "l" => "0.13u", "ng" => "2" })
inverter_p = T.device(layout, "pmos", { "w" => "6u", "l" => "0.13u", "ng" => "4" })
pair = T.device(layout, "nmos", { "w" => "16u", "l" => "0.13u", "ng" => PAIR_FINGERS.to_s })
load = T.device(layout, "rppd", { "w" => "0.5u", "l" => "#{LOAD_LENGTH}u", "b" => "0" })
T.place(top, inverter_n, INVERTER_X, C::NMOS_Y)
T.place(top, inverter_p, INVERTER_X, C::PMOS_Y)
T.place(top, pair, PAIR_A_X, C::NMOS_Y)
T.place(top, pair, PAIR_B_X, C::NMOS_Y)
T.place(top, load, LOAD_Y_X, C::LOAD_Y, 90)
T.place(top, load, LOAD_Y_N_X, C::LOAD_Y, 90)
tail_drains = C.tail(top, TAIL_X, TAIL_FINGERS)
pmos_top = C::PMOS_Y + 1.50

# inverter sources to rails
[0, 2].each { |index| T.strip(top, T.strip_x(INVERTER_X, C::THIN_PITCH, index), 2.50, C::NMOS_Y) }
[0, 2, 4].each { |index| T.strip(top, T.strip_x(INVERTER_X, C::THIN_PITCH, index), pmos_top, 8.84) }

# inverter gate: one bar above the nmos, joined to all four pmos fingers
gate_x = T.strip_x(INVERTER_X, C::THIN_PITCH, 0)
bar_end = INVERTER_X + 0.34 + C::THIN_PITCH * 3 + 0.13
T.box(top, "GatPoly", INVERTER_X, C::HIGH_BAR, bar_end, C::HIGH_BAR + C::BAR_HEIGHT)
(0..3).each do |finger|
  left = INVERTER_X + 0.34 + C::THIN_PITCH * finger
  T.box(top, "GatPoly", left, C::HIGH_BAR + C::BAR_HEIGHT, left + 0.13, C::PMOS_Y)
end
T.gate_via(top, gate_x, C::HIGH_CONTACT_Y)

# AN: nmos drain up to the first pmos drain, the second pmos drain down onto the
# Metal2 strap to the gate of XMB
an_x = T.strip_x(INVERTER_X, C::THIN_PITCH, 1)
T.strip(top, an_x, C::NMOS_TOP, C::PMOS_Y)
T.strip_via(top, an_x, C::HIGH_CONTACT_Y)
second_drain_x = T.strip_x(INVERTER_X, C::THIN_PITCH, 3)
T.strip(top, second_drain_x, C::HIGH_CONTACT_Y - 0.145, C::PMOS_Y)
T.strip_via(top, second_drain_x, C::HIGH_CONTACT_Y)
b_gate_x = T.strip_x(PAIR_B_X, C::THIN_PITCH, 0)
T.box(top, "Metal2", an_x - 0.10, C::HIGH_BAR, b_gate_x + 0.145, C::HIGH_BAR + C::STRAP_WIDTH)
T.label(top, "Metal1", "AN", an_x, (C::NMOS_TOP + C::PMOS_Y) / 2.0)

# A: track P, up to the inverter gate and down to the gate bar of XMA
T.input_pin(top, "A", "P", A_JOG_X + 0.15)
T.box(top, "Metal2", gate_x - 0.15, T::TRACK_P, gate_x + 0.15, C::HIGH_BAR + C::STRAP_WIDTH)
T.box(top, "Metal2", A_JOG_X - 0.15, C::LOW_BAR, A_JOG_X + 0.15, T::TRACK_P)
T.box(top, "GatPoly", A_JOG_X - 0.15, C::LOW_BAR, PAIR_A_X + PAIR_BAR_END, C::LOW_BAR + C::BAR_HEIGHT)
T.gate_via(top, A_JOG_X, C::LOW_CONTACT_Y)

# XMB gate bar above the pair, contact over its first source
T.box(top, "GatPoly", b_gate_x - 0.15, C::HIGH_BAR, PAIR_B_X + PAIR_BAR_END, C::HIGH_BAR + C::BAR_HEIGHT)
T.gate_via(top, b_gate_x, C::HIGH_CONTACT_Y)

# TAIL: pair sources and tail drains
pair_sources = [PAIR_A_X, PAIR_B_X].flat_map { |origin| C.pair_sources(origin, PAIR_FINGERS) }
C.tail_strap(top, pair_sources + tail_drains)

# Y_N: XMA drains up to track N, and the Y_N load's inner end
drain_indices = (1...PAIR_FINGERS).step(2).to_a
y_n_strips = drain_indices.map { |index| T.strip_x(PAIR_A_X, C::THIN_PITCH, index) }
y_n_strips.each do |x|
  T.strip(top, x, C::NMOS_TOP, T::TRACK_N)
  T.strip_via(top, x, T::TRACK_N)
end
T.via1(top, LOAD_Y_N_X - LOAD_LENGTH - 0.28, T::TRACK_N)
T.output_pin(top, "Y_N", "N", y_n_strips.min - 0.145, WIDTH)

# Y: XMB drains on track P, the first one up to the Y load's inner end
y_strips = drain_indices.map { |index| T.strip_x(PAIR_B_X, C::THIN_PITCH, index) }
y_strips.each { |x| T.strip_via(top, x, T::TRACK_P) }
T.strip(top, y_strips.min, C::NMOS_TOP, C::LOAD_Y + 0.25)
T.output_pin(top, "Y", "P", y_strips.min - 0.145, WIDTH)

# load outer ends to the VDD rail
C.load_straps(top, [LOAD_Y_X, LOAD_Y_N_X])

T.write(layout, top)
