# encoding: utf-8
require_relative "../../layout/instance"

T = Thruvo::Template
I = Thruvo::Instance

# cmos2cml_x1, then cml2cmos_x1 abutted to its right
TRANSMIT_WIDTH = 24.48
RECEIVE_WIDTH = 17.76
RECEIVE_X = TRANSMIT_WIDTH
WIDTH = TRANSMIT_WIDTH + RECEIVE_WIDTH

# The cells' GDS, which thruvo build makes first, or -rd transmit_gds=PATH and
# -rd receive_gds=PATH in tests
TRANSMIT_GDS = $transmit_gds || File.expand_path("../../build/gds/cmos2cml_x1.gds", __dir__)
RECEIVE_GDS = $receive_gds || File.expand_path("../../build/gds/cml2cmos_x1.gds", __dir__)

transmit_source = I.read_cell(TRANSMIT_GDS, "cmos2cml_x1", TRANSMIT_WIDTH)
receive_source = I.read_cell(RECEIVE_GDS, "cml2cmos_x1", RECEIVE_WIDTH)
input = I.pin_box(transmit_source, "Metal2", "A")
output = I.pin_box(receive_source, "Metal2", "Y")

# the CML pair joins by abutment
I.check_junction(transmit_source, TRANSMIT_WIDTH, receive_source, { "Y" => "A", "Y_N" => "A_N" })
raise "cmos2cml_x1's A does not start at its left edge" unless input.left.abs < 1e-6
raise "cml2cmos_x1's Y does not end at its right edge" unless (output.right - RECEIVE_WIDTH).abs < 1e-6

layout = T.new_layout
top = layout.create_cell("cmlpair_x1")
transmit = I.copy(layout, transmit_source)
receive = I.copy(layout, receive_source)

# instances
T.place(top, transmit, 0.0, 0.0)
T.place(top, receive, RECEIVE_X, 0.0)

# outline, rails and bias pin over the whole width
I.frame(top, WIDTH)

# A on cmos2cml_x1's input, Y on cml2cmos_x1's output
T.pin(top, "Metal2", "A", input.left, input.bottom, input.right, input.top)
T.pin(top, "Metal2", "Y", RECEIVE_X + output.left, output.bottom, RECEIVE_X + output.right, output.top)

T.write(layout, top)
