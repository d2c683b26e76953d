# encoding: utf-8
require_relative "template"

module Thruvo
  # Our cells placed as instances in a structure or an abutment array
  module Instance
    T = Template

    # Pin box of a labelled net in a cell, in the cell's own um
    def self.pin_box(cell, metal, net)
      layout = cell.layout
      texts = []
      cell.shapes(T.layer(layout, "#{metal}.text")).each { |shape| texts << shape.dtext if shape.is_text? && shape.text_string == net }
      raise "#{cell.name} has no #{metal} label #{net}" unless texts.size == 1
      boxes = []
      cell.shapes(T.layer(layout, "#{metal}.pin")).each { |shape| boxes << shape.dbbox if shape.dbbox.contains?(texts[0].position) }
      raise "#{cell.name} has no #{metal}.pin shape under its label #{net}" unless boxes.size == 1
      boxes[0]
    end

    # A cell of ours copied into the structure's layout under its own name
    def self.copy(layout, source)
      cell = layout.create_cell(source.name)
      cell.copy_tree(source)
      cell
    end

    # Nets join by abutment only if each output of the left cell ends at its right edge on
    # the track of the right cell's input that starts at its left edge
    def self.check_junction(left, left_width, right, joins)
      joins.each do |output, input|
        from = pin_box(left, "Metal2", output)
        to = pin_box(right, "Metal2", input)
        raise "#{left.name}'s #{output} does not end at its right edge" unless (from.right - left_width).abs < 1e-6
        raise "#{right.name}'s #{input} does not start at its left edge" unless to.left.abs < 1e-6
        raise "#{left.name}'s #{output} and #{right.name}'s #{input} lie on different tracks" unless (from.center.y - to.center.y).abs < 1e-6
      end
    end

    # Outline, rails and VBN strip of an abutment array over its whole width
    def self.frame(top, width)
      T.box(top, "prBoundary", 0.0, 0.0, width, T::HEIGHT)
      T.pin(top, "Metal1", "VSS", 0.0, 0.0, width, T::RAIL_WIDTH)
      T.pin(top, "Metal1", "VDD", 0.0, T::HEIGHT - T::RAIL_WIDTH, width, T::HEIGHT)
      T.pin(top, "Metal3", "VBN", 0.0, T::VBN_Y - T::VBN_WIDTH / 2.0, width, T::VBN_Y + T::VBN_WIDTH / 2.0)
    end

    # A cell read from its own GDS, with its outline width checked
    #
    # Read into a layout of its own and copied, since reading into the structure's
    # layout would merge the cells' PCell variants wherever the cell names agree.
    def self.read_cell(path, name, width)
      raise "#{path} not found; run thruvo build #{name} first" unless File.file?(path)
      source = RBA::Layout.new
      source.read(path)
      raise "#{path} has no cell #{name}" unless source.cell(name)
      outline = source.cell(name).dbbox_per_layer(T.layer(source, "prBoundary"))
      raise "#{name} is #{outline.width} um wide, not #{width}" unless (outline.width - width).abs < 1e-6
      source.cell(name)
    end
  end
end
