# encoding: utf-8
require_relative "../../layout/cml"

T = Thruvo::Template
C = Thruvo::Cml
WIDTH = 18.72

# Device origins in x, lower left of each active
INVERTER_X = 0.72
PAIR_A_X = 1.92
PAIR_B_X = 4.47
TAIL_X = 7.04

# A's Metal2 drop to the poly bar under XMA
A_JOG_X = 1.55

# Loads
LOAD_Y_X = 8.71
LOAD_Y_N_X = 13.81

layout = T.new_layout
top = layout.create_cell("cmos2cml_x1")
T.row(top, WIDTH, vbn_pin: true)

# devices
inverter_n = T.device(layout, "nmos", { "w" => "2u", "l" => "0.13u", "ng" => "1" })
inverter_p = T.device(layout, "pmos", { "w" => "3u", "l" => "0.13u", "ng" => "2" })
pair = T.device(layout, "nmos", { "w" => "8u", "l" => "0.13u", "ng" => "4" })
load = T.device(layout, "rppd", { "w" => "0.5u", "l" => "3.3u", "b" => "0" })
T.place(top, inverter_n, INVERTER_X, C::NMOS_Y)
T.place(top, inverter_p, INVERTER_X, C::PMOS_Y)
T.place(top, pair, PAIR_A_X, C::NMOS_Y)
T.place(top, pair, PAIR_B_X, C::NMOS_Y)
T.place(top, load, LOAD_Y_X, C::LOAD_Y, 90)
T.place(top, load, LOAD_Y_N_X, C::LOAD_Y, 90)
tail_drains = C.tail(top, TAIL_X)
pmos_top = C::PMOS_Y + 1.50

# inverter sources to rails
T.strip(top, T.strip_x(INVERTER_X, C::THIN_PITCH, 0), 2.50, C::NMOS_Y)
[0, 2].each { |index| T.strip(top, T.strip_x(INVERTER_X, C::THIN_PITCH, index), pmos_top, 8.84) }

# inverter gate: one bar above the nmos, joined to both pmos fingers
gate_x = T.strip_x(INVERTER_X, C::THIN_PITCH, 0)
T.box(top, "GatPoly", INVERTER_X, C::HIGH_BAR, INVERTER_X + 0.98, C::HIGH_BAR + C::BAR_HEIGHT)
[0.34, 0.85].each do |offset|
  T.box(top, "GatPoly", INVERTER_X + offset, C::HIGH_BAR + C::BAR_HEIGHT, INVERTER_X + offset + 0.13, C::PMOS_Y)
end
T.gate_via(top, gate_x, C::HIGH_CONTACT_Y)

# AN: drains joined, then Metal2 to the gate of XMB
an_x = T.strip_x(INVERTER_X, C::THIN_PITCH, 1)
T.strip(top, an_x, C::NMOS_TOP, C::PMOS_Y)
T.strip_via(top, an_x, C::HIGH_CONTACT_Y)
b_gate_x = T.strip_x(PAIR_B_X, C::THIN_PITCH, 0)
T.box(top, "Metal2", an_x - 0.10, C::HIGH_BAR, b_gate_x + 0.145, C::HIGH_BAR + C::STRAP_WIDTH)

# A: track P, up to the inverter gate and down to the gate bar of XMA
T.input_pin(top, "A", "P", A_JOG_X + 0.15)
T.box(top, "Metal2", gate_x - 0.15, T::TRACK_P, gate_x + 0.15, C::HIGH_BAR + C::STRAP_WIDTH)
T.box(top, "Metal2", A_JOG_X - 0.15, C::LOW_BAR, A_JOG_X + 0.15, T::TRACK_P)
T.box(top, "GatPoly", A_JOG_X - 0.15, C::LOW_BAR, PAIR_A_X + 2.00, C::LOW_BAR + C::BAR_HEIGHT)
T.gate_via(top, A_JOG_X, C::LOW_CONTACT_Y)

# XMB gate bar above the pair, contact over its first source
T.box(top, "GatPoly", b_gate_x - 0.15, C::HIGH_BAR, PAIR_B_X + 2.00, C::HIGH_BAR + C::BAR_HEIGHT)
T.gate_via(top, b_gate_x, C::HIGH_CONTACT_Y)

# TAIL: pair sources and tail drains
pair_sources = [PAIR_A_X, PAIR_B_X].flat_map { |origin| C.pair_sources(origin, 4) }
C.tail_strap(top, pair_sources + tail_drains)

# Y_N: XMA drains up to track N, and the Y_N load's inner end
y_n_strips = [1, 3].map { |index| T.strip_x(PAIR_A_X, C::THIN_PITCH, index) }
y_n_strips.each do |x|
  T.strip(top, x, C::NMOS_TOP, T::TRACK_N)
  T.strip_via(top, x, T::TRACK_N)
end
T.via1(top, LOAD_Y_N_X - 3.58, T::TRACK_N)
T.output_pin(top, "Y_N", "N", y_n_strips.min - 0.145, WIDTH)

# Y: XMB drains on track P, the first one up to the Y load's inner end
y_strips = [1, 3].map { |index| T.strip_x(PAIR_B_X, C::THIN_PITCH, index) }
y_strips.each { |x| T.strip_via(top, x, T::TRACK_P) }
T.strip(top, y_strips.min, C::NMOS_TOP, C::LOAD_Y + 0.25)
T.output_pin(top, "Y", "P", y_strips.min - 0.145, WIDTH)

# load outer ends to the VDD rail
C.load_straps(top, [LOAD_Y_X, LOAD_Y_N_X])

T.write(layout, top)
