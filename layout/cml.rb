# encoding: utf-8
require_relative "template"

module Thruvo
  # The nmos row, the tail and the loads that every CML cell draws the same way on the
  # row template (doc/template.rst, the sections of the CML cells)
  module Cml
    T = Template

    # Device origins in y, lower left of each active
    NMOS_Y = 3.24
    PMOS_Y = 6.10

    # Finger pitch of the kit's PCells at l = 0.13 and 0.5, and the finger width
    THIN_PITCH = 0.51
    TAIL_PITCH = 0.88
    FINGER = 2.00
    NMOS_TOP = NMOS_Y + FINGER

    # Gate bars below and above the nmos actives, and their contact rows
    LOW_BAR = 2.76
    HIGH_BAR = 5.42
    BAR_HEIGHT = 0.30
    LOW_CONTACT_Y = LOW_BAR + BAR_HEIGHT / 2.0
    HIGH_CONTACT_Y = HIGH_BAR + BAR_HEIGHT / 2.0

    # Metal2 strap of the tail node, and the width of every Metal2 strap
    TAIL_Y = 3.60
    STRAP_WIDTH = 0.30

    # Tail device: 24 um in 12 fingers, 0.5 um long
    TAIL_FINGERS = 12

    # Loads turned by 90 degrees with their axis on track N
    LOAD_Y = T::TRACK_N - 0.25

    # Tail device of 2 um fingers, 0.5 um long; an x2 tail has 24
    def self.tail_device(layout, fingers = TAIL_FINGERS)
      width = (FINGER * fingers).round(3)
      T.device(layout, "nmos", { "w" => "#{width.to_s.sub(/\.0\z/, "")}u", "l" => "0.5u", "ng" => fingers.to_s })
    end

    # Tail at x: the fingers of bar_fingers, and a Metal2 jog from each gate via down
    # over the rail to a Via2 on the VBN strip. The VSS rail is Metal1 there, so the
    # bias cannot take Metal1. Returns the centres of the drain strips.
    def self.tail(cell, x, fingers = TAIL_FINGERS)
      T.place(cell, tail_device(cell.layout, fingers), x, NMOS_Y)
      drains = bar_fingers(cell, x, fingers)
      bias_jogs(cell, drains)
      drains
    end

    # An nmos of 0.5 um fingers placed at x: sources down to the VSS rail across the
    # gate bar, and the gates on a poly bar under the active, with a contact and Via1
    # under each drain strip. With an odd finger count the last strip is a drain, and
    # the bar reaches on under its contact. Returns the centres of the drain strips.
    def self.bar_fingers(cell, x, fingers)
      (0..fingers).step(2).each { |index| T.strip(cell, T.strip_x(x, TAIL_PITCH, index), 2.50, NMOS_Y) }
      drains = (1..fingers).step(2).map { |index| T.strip_x(x, TAIL_PITCH, index) }
      right = [x + 0.34 + TAIL_PITCH * (fingers - 1) + 0.50, drains.max + 0.15].max
      T.box(cell, "GatPoly", x + 0.34, LOW_BAR, right, LOW_BAR + BAR_HEIGHT)
      drains.each { |drain| T.gate_via(cell, drain, LOW_CONTACT_Y) }
      drains
    end

    # VBN: a Metal2 jog from each gate via down to a Via2 on the strip, and a strap along the bar
    def self.bias_jogs(cell, drains)
      drains.each do |drain|
        T.box(cell, "Metal2", drain - 0.15, 1.10, drain + 0.15, LOW_BAR)
        T.via2(cell, drain, T::VBN_Y)
      end
      T.box(cell, "Metal2", drains.min - 0.15, LOW_BAR, drains.max + 0.15, LOW_BAR + BAR_HEIGHT)
    end

    # Centres of the source strips of a pair device at origin, every second strip from its first
    def self.pair_sources(origin, fingers)
      (0..fingers).step(2).map { |index| T.strip_x(origin, THIN_PITCH, index) }
    end

    # TAIL: the given source and drain strips on one Metal2 strap, a Via1 on each
    def self.tail_strap(cell, strips)
      strips.each { |x| T.strip_via(cell, x, TAIL_Y) }
      half = STRAP_WIDTH / 2.0
      T.box(cell, "Metal2", strips.min - 0.10, TAIL_Y - half, strips.max + 0.10, TAIL_Y + half)
    end

    # Gate bar above a pair device at origin, two fingers, its contact over the first source
    def self.pair_gate(cell, origin)
      x = T.strip_x(origin, THIN_PITCH, 0)
      T.box(cell, "GatPoly", x - 0.15, HIGH_BAR, origin + 0.98, HIGH_BAR + BAR_HEIGHT)
      T.gate_via(cell, x, HIGH_CONTACT_Y)
    end

    # Outer end of each load, placed at x, up to the VDD rail
    def self.load_straps(cell, xs)
      xs.each { |x| T.box(cell, "Metal1", x + 0.13, LOAD_Y + 0.48, x + 0.43, 8.84) }
    end
  end
end
