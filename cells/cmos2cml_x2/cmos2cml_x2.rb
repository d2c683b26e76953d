# encoding: utf-8
require_relative "../../layout/cml"

T = Thruvo::Template
C = Thruvo::Cml

# Splitter stages, left to right: name, nmos width and fingers, pmos width and fingers,
# and the strip under the gate contact. Each stage's nmos and pmos share an origin.
STAGES = [
  ["S3", 1.1, 1, 2.4, 2, 0],
  ["S1", 2.0, 1, 4.0, 4, 0],
  ["S2", 6.0, 3, 9.0, 6, 0],
  ["CT", 0.5, 1, 0.75, 1, 0],
  ["CN", 0.5, 1, 0.75, 1, 1],
]
FIRST_X = 0.72
STAGE_GAP = 0.60

# Origins of the stages, lower left of each active
origins = {}
x = FIRST_X
STAGES.each do |name, _, n_fingers, _, p_fingers, _|
  origins[name] = x.round(3)
  x += 0.30 + C::THIN_PITCH * [n_fingers, p_fingers].max + STAGE_GAP
end
CN_X = origins["CN"]

# AT's Metal2 drop to the poly bar under XMA, clear of CN's right source strip
AT_JOG_X = (CN_X + 1.14).round(3)
PAIR_A_X = (AT_JOG_X + 0.49).round(3)
PAIR_B_X = (PAIR_A_X + 4.59).round(3)
TAIL_X = (PAIR_A_X + 9.20).round(3)

# Fingers of each pair device and of the tail
PAIR_FINGERS = 8
TAIL_FINGERS = 24

# Width: the tail's active and 1 um beyond it, in whole sites
tail_end = TAIL_X + 0.30 + C::TAIL_PITCH * TAIL_FINGERS
WIDTH = (((tail_end + 1.0) / T::SITE).ceil * T::SITE).round(3)

# Right end of a pair device's gate bar, from its origin: the last gate's right edge
PAIR_BAR_END = 0.34 + C::THIN_PITCH * (PAIR_FINGERS - 1) + 0.13

# Loads: XRY's inner end lies over XMB's first drain
LOAD_LENGTH = 1.5
LOAD_Y_X = PAIR_B_X + 0.15 + C::THIN_PITCH + LOAD_LENGTH + 0.28
LOAD_Y_N_X = (PAIR_A_X + 13.06).round(3)

def micron(value)
  "#{value.round(3).to_s.sub(/\.0\z/, "")}u"
end

def strip(name, origins, index)
  T.strip_x(origins[name], C::THIN_PITCH, index)
end

layout = T.new_layout
top = layout.create_cell("cmos2cml_x2")
T.row(top, WIDTH, vbn_pin: true)

# Splitter stages: each nmos with its top on the pair's, so that its gates reach the
# bar above it, each pmos on the pair row's pmos origin
STAGES.each do |name, n_width, n_fingers, p_width, p_fingers, contact|
  origin = origins[name]
  nmos = T.device(layout, "nmos", { "w" => micron(n_width), "l" => "0.13u", "ng" => n_fingers.to_s })
  pmos = T.device(layout, "pmos", { "w" => micron(p_width), "l" => "0.13u", "ng" => p_fingers.to_s })
  nmos_y = (C::NMOS_TOP - n_width / n_fingers).round(3)
  pmos_top = (C::PMOS_Y + p_width / p_fingers).round(3)
  T.place(top, nmos, origin, nmos_y)
  T.place(top, pmos, origin, C::PMOS_Y)

  # sources to the rails: the even strips, or in CN, whose drain is on the left, the odd
  sources = contact.zero? ? (0..p_fingers).step(2).to_a : [1]
  sources.each do |index|
    x = T.strip_x(origin, C::THIN_PITCH, index)
    T.strip(top, x, 2.50, nmos_y) if index <= n_fingers
    T.strip(top, x, pmos_top, 8.84)
  end

  # drains: nmos and pmos strips joined through the gap, and pmos drains past the nmos
  # down onto the Metal2 strap in the gap
  drains = (0..p_fingers).to_a - sources
  drains.each do |index|
    x = T.strip_x(origin, C::THIN_PITCH, index)
    if index <= n_fingers
      T.strip(top, x, C::NMOS_TOP, C::PMOS_Y)
    else
      T.strip(top, x, C::HIGH_CONTACT_Y - 0.145, C::PMOS_Y)
    end
  end

  # gate: one bar between the rows, joined to every pmos gate, its contact over a source
  bar_end = [origin + 0.34 + C::THIN_PITCH * (p_fingers - 1) + 0.13, T.strip_x(origin, C::THIN_PITCH, contact) + 0.15].max
  T.box(top, "GatPoly", origin, C::HIGH_BAR, bar_end, C::HIGH_BAR + C::BAR_HEIGHT)
  p_fingers.times do |finger|
    left = origin + 0.34 + C::THIN_PITCH * finger
    T.box(top, "GatPoly", left, C::HIGH_BAR + C::BAR_HEIGHT, left + 0.13, C::PMOS_Y)
  end
  T.gate_via(top, T.strip_x(origin, C::THIN_PITCH, contact), C::HIGH_CONTACT_Y)
end
# One pSD over every splitter pmos, since the PCells' own lie 0.24 um apart, under pSD.b.
# The kit's PCells draw pSD 0.18 um beyond the active at each side and 0.30 um below and above.
last = STAGES.last
pmos_right = origins[last[0]] + 0.30 + C::THIN_PITCH * last[4]
pmos_high = STAGES.map { |stage| stage[3] / stage[4] }.max
T.box(top, "pSD", FIRST_X - 0.18, C::PMOS_Y - 0.30, pmos_right + 0.18, C::PMOS_Y + pmos_high + 0.30)

pair = T.device(layout, "nmos", { "w" => "16u", "l" => "0.13u", "ng" => PAIR_FINGERS.to_s })
load = T.device(layout, "rppd", { "w" => "0.5u", "l" => "#{LOAD_LENGTH}u", "b" => "0" })
T.place(top, pair, PAIR_A_X, C::NMOS_Y)
T.place(top, pair, PAIR_B_X, C::NMOS_Y)
T.place(top, load, LOAD_Y_X, C::LOAD_Y, 90)
T.place(top, load, LOAD_Y_N_X, C::LOAD_Y, 90)
tail_drains = C.tail(top, TAIL_X, TAIL_FINGERS)

# Metal2 straps in the gap between the rows, one Via1 a drain strip
def gap_strap(cell, left, right)
  T.box(cell, "Metal2", left - 0.145, C::HIGH_BAR, right + 0.145, C::HIGH_BAR + C::STRAP_WIDTH)
end

# A: track P from the left edge, up to the gates of S3 and S1
a_right = strip("S1", origins, 0)
T.input_pin(top, "A", "P", a_right + 0.145)
[strip("S3", origins, 0), a_right].each do |x|
  T.box(top, "Metal2", x - 0.145, T::TRACK_P - T::TRACK_WIDTH / 2.0, x + 0.145, C::HIGH_BAR + C::STRAP_WIDTH)
end

# A1: S1's drains to S2's gate
[1, 3].each { |index| T.strip_via(top, strip("S1", origins, index), C::HIGH_CONTACT_Y) }
gap_strap(top, strip("S1", origins, 1), strip("S2", origins, 0))
T.label(top, "Metal1", "A1", strip("S1", origins, 1), (C::NMOS_TOP + C::PMOS_Y) / 2.0)

# AT: S2's drains, CT's gate and CN's drain in the gap, then down to the gate bar of XMA
[1, 3, 5].each { |index| T.strip_via(top, strip("S2", origins, index), C::HIGH_CONTACT_Y) }
cn_drain = strip("CN", origins, 0)
T.strip_via(top, cn_drain, C::HIGH_CONTACT_Y)
gap_strap(top, strip("S2", origins, 1), cn_drain)
T.box(top, "Metal2", cn_drain - 0.145, C::LOW_BAR, cn_drain + 0.145, C::HIGH_BAR + C::STRAP_WIDTH)
T.box(top, "Metal2", cn_drain - 0.145, C::LOW_BAR, AT_JOG_X + 0.15, C::LOW_BAR + C::STRAP_WIDTH)
T.box(top, "GatPoly", AT_JOG_X - 0.15, C::LOW_BAR, PAIR_A_X + PAIR_BAR_END, C::LOW_BAR + C::BAR_HEIGHT)
T.gate_via(top, AT_JOG_X, C::LOW_CONTACT_Y)
T.label(top, "Metal1", "AT", strip("S2", origins, 1), (C::NMOS_TOP + C::PMOS_Y) / 2.0)

# AN: S3's and CT's pmos drains on track N, down to CN's gate and along the gap to the
# gate bar of XMB, above the pair
an_strips = [strip("S3", origins, 1), strip("CT", origins, 1)]
an_strips.each { |x| T.strip_via(top, x, T::TRACK_N) }
cn_gate = strip("CN", origins, 1)
T.box(top, "Metal2", an_strips.min - 0.145, T::TRACK_N - T::TRACK_WIDTH / 2.0, cn_gate + 0.145,
      T::TRACK_N + T::TRACK_WIDTH / 2.0)
T.box(top, "Metal2", cn_gate - 0.145, C::HIGH_BAR, cn_gate + 0.145, T::TRACK_N + T::TRACK_WIDTH / 2.0)
b_gate_x = T.strip_x(PAIR_B_X, C::THIN_PITCH, 0)
gap_strap(top, cn_gate, b_gate_x)
T.label(top, "Metal1", "AN", strip("CT", origins, 1), (C::NMOS_TOP + C::PMOS_Y) / 2.0)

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
