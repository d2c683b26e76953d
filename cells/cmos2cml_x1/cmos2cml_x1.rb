# encoding: utf-8
require_relative "../../layout/cml"

T = Thruvo::Template
C = Thruvo::Cml
WIDTH = 24.48

# Splitter columns in x, lower left of each pmos active; each nmos hangs from the gate bar
XM3_X = 0.72
XM1_X = 1.76
XM2_X = 3.30
XMCT_X = 5.40
XMCN_X = 6.50

# Pair, tail and loads, lower left of each active or body
PAIR_A_X = 7.68
PAIR_B_X = 10.23
TAIL_X = 12.80
LOAD_Y_X = 14.47
LOAD_Y_N_X = 19.57

# AT's gate contact on the poly bar under XMA, and AN's Metal2 drop from track N to XMB's strap
AT_CONTACT_X = 7.31
AN_DROP_X = 7.75

# The 0.25 um nmos of the PCell has its strips 0.57 apart, not 0.51, so it sits 0.06 to
# the left to put its drain under the pmos drain
NARROW_SHIFT = 0.06

GAP_ROW = C::HIGH_CONTACT_Y
LINK_HALF = 0.13

layout = T.new_layout
top = layout.create_cell("cmos2cml_x1")
T.row(top, WIDTH, vbn_pin: true)

# Centres of the Metal1 strips of a device cell, left to right
def strip_centres(device)
  region = RBA::Region.new(device.begin_shapes_rec(T.layer(device.layout, "Metal1")))
  region.merged.each.map { |shape| shape.bbox.center.x * device.layout.dbu }.sort
end

# One splitter inverter at x: the pmos at PMOS_Y, the nmos with its gate poly up to the
# gate bar, sources on the rails, drains joined under the bar, and the gate contact
# over the first source. Returns the drain strip centres and the gate contact.
def inverter(cell, x, nmos, pmos, nmos_shift = 0.0)
  layout = cell.layout
  n_device = T.device(layout, "nmos", nmos)
  p_device = T.device(layout, "pmos", pmos)
  poly = T.layer(layout, "GatPoly")
  n_y = C::HIGH_BAR - n_device.dbbox_per_layer(poly).top
  n_x = x - nmos_shift
  n_top = n_y + n_device.dbbox_per_layer(T.layer(layout, "Activ")).top
  p_top = C::PMOS_Y + p_device.dbbox_per_layer(T.layer(layout, "Activ")).top
  T.place(cell, n_device, n_x, n_y)
  T.place(cell, p_device, x, C::PMOS_Y)
  n_strips = strip_centres(n_device).map { |centre| (n_x + centre).round(3) }
  p_strips = strip_centres(p_device).map { |centre| (x + centre).round(3) }

  # sources to the rails
  n_strips.each_with_index { |strip, index| T.strip(cell, strip, 2.50, n_y + 0.10) if index.even? }
  p_strips.each_with_index { |strip, index| T.strip(cell, strip, p_top - 0.10, 8.84) if index.even? }

  # gate bar over every finger, pmos fingers down to it, contact over the first source
  gates = RBA::Region.new(p_device.begin_shapes_rec(poly)).merged.each.map { |shape| shape.bbox.to_dtype(layout.dbu) }
  right = [gates.map(&:right).max + x, n_device.dbbox_per_layer(poly).right + n_x].max
  T.box(cell, "GatPoly", x, C::HIGH_BAR, right, C::HIGH_BAR + C::BAR_HEIGHT)
  gates.each { |gate| T.box(cell, "GatPoly", x + gate.left, C::HIGH_BAR + C::BAR_HEIGHT, x + gate.right, C::PMOS_Y) }
  contact = p_strips[0]
  T.gate_contact(cell, contact, GAP_ROW)

  # drains: nmos and pmos strips joined on Metal1, a pmos drain past the nmos down to the gap row
  drains = p_strips.each_with_index.select { |_, index| index.odd? }.map(&:first)
  drains.each do |drain|
    bottom = n_strips.include?(drain) ? n_top - 0.10 : GAP_ROW - LINK_HALF
    T.strip(cell, drain, bottom, C::PMOS_Y + 0.10)
  end
  { drains: drains, contact: contact, pmos_top: p_top }
end

# Metal1 along the gap row from a drain strip to the next column's gate contact
def link(cell, drain, contact)
  T.box(cell, "Metal1", drain - 0.08, GAP_ROW - LINK_HALF, contact + 0.18, GAP_ROW + LINK_HALF)
end

# splitter
xm3 = inverter(top, XM3_X, { "w" => "0.55u", "l" => "0.13u", "ng" => "1" }, { "w" => "1.2u", "l" => "0.13u", "ng" => "1" })
xm1 = inverter(top, XM1_X, { "w" => "1u", "l" => "0.13u", "ng" => "1" }, { "w" => "2u", "l" => "0.13u", "ng" => "2" })
xm2 = inverter(top, XM2_X, { "w" => "3u", "l" => "0.13u", "ng" => "2" }, { "w" => "4.5u", "l" => "0.13u", "ng" => "3" })
keeper_n = { "w" => "0.25u", "l" => "0.13u", "ng" => "1" }
keeper_p = { "w" => "0.38u", "l" => "0.13u", "ng" => "1" }
xmct = inverter(top, XMCT_X, keeper_n, keeper_p, NARROW_SHIFT)
xmcn = inverter(top, XMCN_X, keeper_n, keeper_p, NARROW_SHIFT)

# pair, tail and loads
pair = T.device(layout, "nmos", { "w" => "8u", "l" => "0.13u", "ng" => "4" })
load = T.device(layout, "rppd", { "w" => "0.5u", "l" => "3.3u", "b" => "0" })
T.place(top, pair, PAIR_A_X, C::NMOS_Y)
T.place(top, pair, PAIR_B_X, C::NMOS_Y)
T.place(top, load, LOAD_Y_X, C::LOAD_Y, 90)
T.place(top, load, LOAD_Y_N_X, C::LOAD_Y, 90)
tail_drains = C.tail(top, TAIL_X)

# A: track P, up to the gates of XM3 and XM1
[xm3, xm1].each do |inverter|
  T.via1(top, inverter[:contact], GAP_ROW)
  T.box(top, "Metal2", inverter[:contact] - 0.15, T::TRACK_P, inverter[:contact] + 0.15, C::HIGH_BAR + C::STRAP_WIDTH)
end
T.input_pin(top, "A", "P", xm1[:contact] + 0.15)

# A1: XM1's drain to XM2's gate
link(top, xm1[:drains][0], xm2[:contact])

# AT: XM2's drains to XMCT's gate on Metal1, and down on Metal2 with XMCN's drain to a
# line under the splitter that ends on the poly bar under XMA
link(top, xm2[:drains][0], xmct[:contact])
at_drops = [xm2[:drains].max, xmcn[:drains][0]]
at_drops.each do |x|
  T.strip_via(top, x, GAP_ROW)
  T.box(top, "Metal2", x - 0.15, C::LOW_BAR, x + 0.15, GAP_ROW + 0.105)
end
T.box(top, "Metal2", at_drops.min - 0.15, C::LOW_BAR, AT_CONTACT_X + 0.145, C::LOW_BAR + C::STRAP_WIDTH)
T.box(top, "GatPoly", AT_CONTACT_X - 0.15, C::LOW_BAR, PAIR_A_X + 2.00, C::LOW_BAR + C::BAR_HEIGHT)
T.gate_via(top, AT_CONTACT_X, C::LOW_CONTACT_Y)
T.label(top, "Metal1", "AT", AT_CONTACT_X, C::LOW_CONTACT_Y)

# AN: XMCT's drain to XMCN's gate on Metal1, and XM3's and XMCT's drains on track N to a
# Metal2 drop onto a strap over XMA to XMB's gate contact
link(top, xmct[:drains][0], xmcn[:contact])
an_drains = [xm3[:drains][0], xmct[:drains][0]]
T.strip(top, xmct[:drains][0], xmct[:pmos_top] - 0.10, T::TRACK_N + 0.15)
an_drains.each { |x| T.strip_via(top, x, T::TRACK_N) }
T.box(top, "Metal2", an_drains.min - 0.145, T::TRACK_N - 0.15, AN_DROP_X + 0.15, T::TRACK_N + 0.15)
T.box(top, "Metal2", AN_DROP_X - 0.15, C::HIGH_BAR, AN_DROP_X + 0.15, T::TRACK_N)
b_gate_x = T.strip_x(PAIR_B_X, C::THIN_PITCH, 0)
T.box(top, "Metal2", AN_DROP_X - 0.15, C::HIGH_BAR, b_gate_x + 0.145, C::HIGH_BAR + C::STRAP_WIDTH)
T.label(top, "Metal1", "AN", xmct[:drains][0], GAP_ROW)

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
