# encoding: utf-8
require_relative "../../layout/instance"

T = Thruvo::Template
I = Thruvo::Instance

# cmlbias at the left end, then two cmlbuf_x1 abutted to its right
BIAS_WIDTH = 41.28
BUFFER_WIDTH = 15.36
FIRST_X = BIAS_WIDTH
SECOND_X = BIAS_WIDTH + BUFFER_WIDTH
WIDTH = BIAS_WIDTH + 2 * BUFFER_WIDTH

# The cells' GDS, which thruvo build makes first, or -rd bias_gds=PATH and
# -rd buffer_gds=PATH in tests
BIAS_GDS = $bias_gds || File.expand_path("../../build/gds/cmlbias.gds", __dir__)
BUFFER_GDS = $buffer_gds || File.expand_path("../../build/gds/cmlbuf_x1.gds", __dir__)

bias_source = I.read_cell(BIAS_GDS, "cmlbias", BIAS_WIDTH)
buffer_source = I.read_cell(BUFFER_GDS, "cmlbuf_x1", BUFFER_WIDTH)
iref = I.pin_box(bias_source, "Metal2", "IREF")
swref = I.pin_box(bias_source, "Metal2", "SWREF")
inputs = { "A" => I.pin_box(buffer_source, "Metal2", "A"), "A_N" => I.pin_box(buffer_source, "Metal2", "A_N") }
outputs = { "Y" => I.pin_box(buffer_source, "Metal2", "Y"), "Y_N" => I.pin_box(buffer_source, "Metal2", "Y_N") }

# MID and MID_N join by abutment; cmlbias keeps its Metal2 off its right edge, where
# stage 1's inputs start
I.check_junction(buffer_source, BUFFER_WIDTH, buffer_source, { "Y" => "A", "Y_N" => "A_N" })
bias_metal2 = bias_source.dbbox_per_layer(T.layer(bias_source.layout, "Metal2"))
raise "cmlbias has Metal2 within 0.3 um of its right edge" if bias_metal2.right > BIAS_WIDTH - 0.3 + 1e-6

layout = T.new_layout
top = layout.create_cell("cmlbuf_x1_chain")
bias = I.copy(layout, bias_source)
buffer = I.copy(layout, buffer_source)

# instances
T.place(top, bias, 0.0, 0.0)
T.place(top, buffer, FIRST_X, 0.0)
T.place(top, buffer, SECOND_X, 0.0)

# outline, rails and bias pin over the whole width
I.frame(top, WIDTH)

# IREF and SWREF on cmlbias's pins
T.pin(top, "Metal2", "IREF", iref.left, iref.bottom, iref.right, iref.top)
T.pin(top, "Metal2", "SWREF", swref.left, swref.bottom, swref.right, swref.top)

# A and A_N on stage 1's inputs, Y and Y_N on stage 2's outputs
inputs.each { |net, box| T.pin(top, "Metal2", net, FIRST_X + box.left, box.bottom, FIRST_X + box.right, box.top) }
outputs.each { |net, box| T.pin(top, "Metal2", net, SECOND_X + box.left, box.bottom, SECOND_X + box.right, box.top) }

T.write(layout, top)
