# devices in a row, routed on a Metal2 column per terminal up to one Metal3
# track per net, for the LVS deck cases; each case is written as a GDS and a
# CDL whose .SUBCKT carries its ports

LAYERS = {
  activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], nsd: [7, 0], metal1: [8, 0], metal2: [10, 0], psd: [14, 0],
  via1: [19, 0], res: [24, 0], salblock: [28, 0], via2: [29, 0], metal3: [30, 0], nwell: [31, 0],
  substrate: [40, 0], thickgateox: [44, 0], text: [63, 0], extblock: [111, 0], polyres: [128, 0],
  boundary: [189, 4], metal2_text: [10, 25], metal3_text: [30, 25]
}

TRACK_PITCH = 1.2
TRACK_WIDTH = 0.5
PAD_STUB_X = -2.0

# ring geometry: tap width, and the space from a device or an inner ring
TAP_WIDTH = 0.8
RING_SPACE = 1.5

# device kinds, each with its width along the row; w is the MOS channel width
# in um, and well: false leaves a PMOS's own well and body tap to its ring
def nmos(name, drain, gate, source, hv: true, w: 2.0)
  { kind: :nmos, name: name, d: drain, g: gate, s: source, hv: hv, w: w, width: 5.0 }
end

def pmos(name, drain, gate, source, body, hv: true, w: 2.0, well: true)
  { kind: :pmos, name: name, d: drain, g: gate, s: source, b: body, hv: hv, w: w, well: well, width: 7.0 }
end

def rppd(name, a, b)
  { kind: :rppd, name: name, a: a, b: b, width: 6.0 }
end

def rsil(name, a, b)
  { kind: :rsil, name: name, a: a, b: b, width: 6.0 }
end

def rhigh(name, a, b)
  { kind: :rhigh, name: name, a: a, b: b, width: 6.0 }
end

def ptap(net, ptap1: false)
  { kind: :ptap, net: net, ptap1: ptap1, width: 3.0 }
end

def strap(a, b)
  { kind: :strap, a: a, b: b, width: 1.5 }
end

# a closed tap ring around a device or another ring, or around nothing;
# tap :p or :n, net nil for a ring with no contact, and gap the database
# units cut out of its bottom edge
def ring(inside, tap: :p, net: nil, gap: 0)
  box = ring_box(inside)
  { kind: :ring, inside: inside, tap: tap, net: net, gap: gap, width: box.width + 1.0 }
end

def inverter(input, output, hv: true, name: 'inv')
  [nmos("#{name}n", output, input, 'iovss', hv: hv), pmos("#{name}p", output, input, 'iovdd', 'iovdd', hv: hv)]
end

def nand2(a, b, output, name)
  [pmos("#{name}pa", output, a, 'iovdd', 'iovdd'), pmos("#{name}pb", output, b, 'iovdd', 'iovdd'),
   nmos("#{name}na", output, a, "#{name}_m"), nmos("#{name}nb", "#{name}_m", b, 'iovss')]
end

def nor2(a, b, output, name)
  [pmos("#{name}pa", "#{name}_m", a, 'iovdd', 'iovdd'), pmos("#{name}pb", output, b, "#{name}_m", 'iovdd'),
   nmos("#{name}na", output, a, 'iovss'), nmos("#{name}nb", output, b, 'iovss')]
end

# outer box of a ring drawn with its left edge at 0, and the offset of what it holds
def ring_box(inside)
  inner = if inside.nil?
            RBA::DBox.new(0, 0, 3.0, 2.0)
          elsif inside[:kind] == :ring
            ring_box(inside[:inside]).enlarged(1.0, 1.0)
          else
            RBA::DBox.new(0, -0.6, 3.0, inside[:w] + 1.7)
          end
  grown = inner.enlarged(RING_SPACE + TAP_WIDTH, RING_SPACE + TAP_WIDTH)
  grown.moved(-grown.left, 0)
end

class Drawing
  def initialize(layout, cell)
    @layout = layout
    @cell = cell
    @columns = []
  end

  def rect(layer, x0, y0, x1, y1)
    index = @layout.layer(*LAYERS[layer])
    @cell.shapes(index).insert(RBA::DBox.new(x0, y0, x1, y1))
  end

  def label(layer, string, x, y)
    index = @layout.layer(*LAYERS[layer])
    @cell.shapes(index).insert(RBA::DText.new(string, RBA::DTrans.new(x, y)))
  end

  def square(layer, x, y, size)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
  end

  # contact with Metal1 over it and a Via1 up to the net's column
  def terminal(net, x, y)
    square(:cont, x, y, 0.16)
    square(:metal1, x, y, 0.6)
    square(:via1, x, y, 0.19)
    @columns << [net, x, y]
  end

  def mos(device, x0, p_type)
    w = device[:w]
    rect(:activ, x0, 0, x0 + 3.0, w)
    rect(:gatpoly, x0 + 1.0, -0.3, x0 + 2.0, w + 1.4)
    rect(:thickgateox, x0 - 0.5, -0.6, x0 + 3.5, w + 1.7) if device[:hv]
    terminal(device[:s], x0 + 0.5, w / 2)
    terminal(device[:g], x0 + 1.5, w + 1.0)
    terminal(device[:d], x0 + 2.5, w / 2)
    return unless p_type

    rect(:psd, x0 - 0.3, -0.3, x0 + 3.3, w + 0.3)
    return unless device[:well]

    rect(:nwell, x0 - 1.0, -1.0, x0 + 5.4, w + 2.0)
    rect(:activ, x0 + 3.8, w / 2 - 0.5, x0 + 4.6, w / 2 + 0.5)
    terminal(device[:b], x0 + 4.2, w / 2)
  end

  # poly bar along x with its body between the two heads
  def resistor(device, x0)
    rect(:gatpoly, x0, 0, x0 + 4.0, 1.0)
    rect(:polyres, x0 + 0.6, 0, x0 + 3.4, 1.0)
    rect(:extblock, x0 - 0.2, -0.2, x0 + 4.2, 1.2)
    case device[:kind]
    when :rppd, :rhigh
      rect(:salblock, x0 + 0.6, -0.2, x0 + 3.4, 1.2)
      rect(:psd, x0 - 0.2, -0.2, x0 + 4.2, 1.2)
      rect(:nsd, x0 - 0.2, -0.2, x0 + 4.2, 1.2) if device[:kind] == :rhigh
    when :rsil
      rect(:res, x0 + 0.6, 0, x0 + 3.4, 1.0)
    end
    terminal(device[:a], x0 + 0.3, 0.5)
    terminal(device[:b], x0 + 3.7, 0.5)
  end

  def tap(device, x0)
    rect(:activ, x0, 0, x0 + 1.0, 1.0)
    rect(:psd, x0 - 0.2, -0.2, x0 + 1.2, 1.2)
    terminal(device[:net], x0 + 0.5, 0.5)
    return unless device[:ptap1]

    rect(:substrate, x0 - 0.3, -0.3, x0 + 1.3, 1.3)
    label(:text, 'sub!', x0 + 0.5, 0.5)
  end

  # Activ on four sides, the bottom side cut by the gap at its middle, pSD
  # over a ptap ring alone and NWell over an ntap ring and all it holds; the
  # contact sits on the left side
  def ring(device, x0)
    box = ring_box(device[:inside]).moved(x0, 0)
    hole = box.enlarged(-TAP_WIDTH, -TAP_WIDTH)
    middle = ((box.left + box.right) / 2).round(3)
    gap = device[:gap] * 0.001
    [[box.left, box.bottom, middle, hole.bottom], [middle + gap, box.bottom, box.right, hole.bottom],
     [box.left, hole.top, box.right, box.top], [box.left, hole.bottom, hole.left, hole.top],
     [hole.right, hole.bottom, box.right, hole.top]].each do |x0_, y0, x1, y1|
      next if x1 <= x0_

      rect(:activ, x0_, y0, x1, y1)
      rect(:psd, x0_, y0, x1, y1) if device[:tap] == :p
    end
    rect(:nwell, box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5) if device[:tap] == :n
    terminal(device[:net], box.left + TAP_WIDTH / 2, (box.bottom + box.top) / 2) if device[:net]

    inside = device[:inside] or return
    offset = hole.left + RING_SPACE + (inside[:kind] == :ring ? 1.0 : 0.0)
    draw_one(inside, offset)
  end

  # a Metal2 column with a Via2 on each of two tracks
  def short(device, x0)
    @columns << [device[:a], x0 + 0.5, nil]
    @columns << [device[:b], x0 + 0.5, nil]
  end

  def draw_one(device, x)
    case device[:kind]
    when :nmos then mos(device, x, false)
    when :pmos then mos(device, x, true)
    when :rppd, :rsil, :rhigh then resistor(device, x)
    when :ptap then tap(device, x)
    when :strap then short(device, x)
    when :ring then ring(device, x)
    end
  end

  def draw(devices)
    x = 0.0
    devices.each do |device|
      draw_one(device, x)
      x += device[:width]
    end
    x
  end

  # tracks start above every device
  def route(nets, x1)
    y0 = [6.0, @cell.dbbox.top + 1.0].max
    tracks = {}
    nets.each_with_index { |net, number| tracks[net] = y0 + number * TRACK_PITCH }
    tracks.each_value { |y| rect(:metal3, PAD_STUB_X - 0.5, y, x1, y + TRACK_WIDTH) }
    @columns.group_by { |_, x, _| x }.each do |x, column|
      ends = column.flat_map { |net, _, y| [y, tracks[net], tracks[net] + TRACK_WIDTH] }.compact
      rect(:metal2, x - 0.15, ends.min - 0.15, x + 0.15, ends.max)
      column.each { |net, _, _| square(:via2, x, tracks[net] + TRACK_WIDTH / 2, 0.19) }
    end
    tracks
  end
end

def flat_devices(devices)
  devices.flat_map { |device| device[:kind] == :ring ? [device, *flat_devices([device[:inside]].compact)] : [device] }
end

def nets_of(devices)
  flat_devices(devices).flat_map { |device| device.values_at(:d, :g, :s, :b, :a, :net) }.compact.uniq
end

def cdl(name, ports, devices, body)
  lines = [".SUBCKT #{name} #{ports.join(' ')}"]
  flat_devices(devices).each do |device|
    case device[:kind]
    when :nmos, :pmos
      model = "sg13_#{device[:hv] ? 'hv' : 'lv'}_#{device[:kind]}"
      bulk = device[:kind] == :nmos ? body : device[:b]
      lines << "M#{device[:name]} #{device[:d]} #{device[:g]} #{device[:s]} #{bulk} #{model} " \
               "w=#{format('%g', device[:w])}u l=1u ng=1"
    when :rppd, :rsil, :rhigh
      lines << "R#{device[:name]} #{device[:a]} #{device[:b]} #{body} #{device[:kind]} w=1u l=2.8u"
    end
  end
  lines << '.ENDS'
  lines.join("\n") + "\n"
end

# one case in out: options are ports of the CDL, nets drawn without devices,
# body (the NMOS bulk in the CDL), pad_label (:metal, :off_metal or :none)
# and subckt (the CDL's .SUBCKT name when it differs from the cell's)
def write_case(out, name, spec)
  devices = spec[:devices]
  ports = spec[:ports] || %w[pad iovdd iovss]
  layout = RBA::Layout.new
  layout.dbu = 0.001
  cell = layout.create_cell(name)
  drawing = Drawing.new(layout, cell)
  x1 = drawing.draw(devices)
  tracks = drawing.route(nets_of(devices) | (spec[:nets] || []), x1)

  # labels: the pad on a Metal2 stub like lode_pad_in's, every port on its track
  tracks.each do |net, y|
    next unless ports.include?(net)

    if net == 'pad'
      case spec[:pad_label] || :metal
      when :metal
        drawing.rect(:metal2, PAD_STUB_X, y, PAD_STUB_X + 0.6, y + TRACK_WIDTH)
        drawing.square(:via2, PAD_STUB_X + 0.3, y + TRACK_WIDTH / 2, 0.19)
        drawing.label(:metal2_text, 'pad', PAD_STUB_X + 0.3, y + TRACK_WIDTH / 2)
      when :off_metal
        drawing.label(:metal2_text, 'pad', PAD_STUB_X + 0.3, y - (TRACK_PITCH - TRACK_WIDTH) / 2)
      end
    else
      drawing.label(:metal3_text, net, PAD_STUB_X + 1.0, y + TRACK_WIDTH / 2)
    end
  end

  box = cell.dbbox.enlarged(1.0, 1.0)
  drawing.rect(:boundary, box.left, box.bottom, box.right, box.top)
  layout.write(File.join(out, "#{name}.gds"))
  File.write(File.join(out, "#{name}.cdl"), cdl(spec[:subckt] || name, ports, devices, spec[:body] || 'iovss'))
end

# kit cells with their children, read from the kit at run time
def write_kit_cells(out, names)
  pdk = ENV['PDK_ROOT'] or raise 'write_kit_cells: PDK_ROOT is not set'
  kit = RBA::Layout.new
  kit.read(File.join(pdk, 'ihp-sg13g2', 'libs.ref', 'sg13g2_io', 'gds', 'sg13g2_io.gds'))
  names.each do |name|
    pad = kit.cell(name) or raise "write_kit_cells: the kit has no #{name}"
    options = RBA::SaveLayoutOptions.new
    options.select_cell(pad.cell_index)
    kit.write(File.join(out, "#{name}.gds"), options)
  end
end
