# encoding: utf-8
require_relative "../../layout/template"

T = Thruvo::Template
WIDTH = 2.40
NMOS_Y = 2.90
PMOS_Y = 6.90
DEVICE_X = 0.72
GATE_CONTACT_X = 0.81
DRAIN_X = 1.38

layout = T.new_layout
top = layout.create_cell("inv_ref")
T.row(top, WIDTH)

# devices
nmos = T.device(layout, "nmos", { "w" => "1u", "l" => "0.13u", "ng" => "1" })
pmos = T.device(layout, "pmos", { "w" => "1.5u", "l" => "0.13u", "ng" => "1" })
T.place(top, nmos, DEVICE_X, NMOS_Y)
T.place(top, pmos, DEVICE_X, PMOS_Y)

# sources to rails
T.box(top, "Metal1", 0.79, 2.50, 0.95, 3.10)
T.box(top, "Metal1", 0.79, 8.20, 0.95, 8.84)

# drains joined
T.box(top, "Metal1", 1.30, 3.50, 1.46, 7.30)

# gate line and contact pad
T.box(top, "GatPoly", 1.06, 4.00, 1.19, 6.80)
y = T::TRACK_P
T.box(top, "GatPoly", 0.66, y - 0.15, 1.19, y + 0.15)
T.contact(top, GATE_CONTACT_X, y)
T.box(top, "Metal1", GATE_CONTACT_X - 0.145, y - 0.17, GATE_CONTACT_X + 0.145, y + 0.17)
T.via1(top, GATE_CONTACT_X, y)
T.via1(top, DRAIN_X, y)

# pins
T.input_pin(top, "A", "P", GATE_CONTACT_X + 0.145)
T.output_pin(top, "Y", "P", DRAIN_X - 0.145, WIDTH)

T.write(layout, top)
