# klayout -b -r tests/cases/esd_chain_cases.rb -rd out=DIR
#   besides the cases, DIR/sg13g2_IOPadIn.gds holds the kit's input pad cut from sg13g2_io.gds

out = $out or raise 'esd_chain_cases.rb: no output folder given (-rd out=DIR)'
File.directory?(out) or raise "esd_chain_cases.rb: #{out} is no folder"
pdk = ENV['PDK_ROOT'] or raise 'esd_chain_cases.rb: PDK_ROOT is not set'

LAYERS = {
  activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], nsd: [7, 0], metal1: [8, 0], metal2: [10, 0], psd: [14, 0],
  via1: [19, 0], res: [24, 0], salblock: [28, 0], via2: [29, 0], metal3: [30, 0], nwell: [31, 0],
  substrate: [40, 0], thickgateox: [44, 0], text: [63, 0], extblock: [111, 0], polyres: [128, 0],
  boundary: [189, 4], metal2_text: [10, 25], metal3_text: [30, 25]
}

# routing grid: terminal columns rise on Metal2 to one Metal3 track per net
TRACK_Y0 = 6.0
TRACK_PITCH = 1.2
TRACK_WIDTH = 0.5
PAD_STUB_X = -2.0

# device kinds, each with its width along the row
def nmos(name, drain, gate, source, hv: true)
  { kind: :nmos, name: name, d: drain, g: gate, s: source, hv: hv, width: 5.0 }
end

def pmos(name, drain, gate, source, body, hv: true)
  { kind: :pmos, name: name, d: drain, g: gate, s: source, b: body, hv: hv, width: 7.0 }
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

def inverter(input, output, hv: true, name: 'inv')
  [nmos("#{name}n", output, input, 'iovss', hv: hv), pmos("#{name}p", output, input, 'iovdd', 'iovdd', hv: hv)]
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
    rect(:activ, x0, 0, x0 + 3.0, 2.0)
    rect(:gatpoly, x0 + 1.0, -0.3, x0 + 2.0, 3.4)
    rect(:thickgateox, x0 - 0.5, -0.6, x0 + 3.5, 3.7) if device[:hv]
    terminal(device[:s], x0 + 0.5, 1.0)
    terminal(device[:g], x0 + 1.5, 3.0)
    terminal(device[:d], x0 + 2.5, 1.0)
    return unless p_type

    rect(:psd, x0 - 0.3, -0.3, x0 + 3.3, 2.3)
    rect(:nwell, x0 - 1.0, -1.0, x0 + 5.4, 4.0)
    rect(:activ, x0 + 3.8, 0.5, x0 + 4.6, 1.5)
    terminal(device[:b], x0 + 4.2, 1.0)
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

  # a Metal2 column with a Via2 on each of two tracks
  def short(device, x0)
    @columns << [device[:a], x0 + 0.5, nil]
    @columns << [device[:b], x0 + 0.5, nil]
  end

  def draw(devices)
    x = 0.0
    devices.each do |device|
      case device[:kind]
      when :nmos then mos(device, x, false)
      when :pmos then mos(device, x, true)
      when :rppd, :rsil, :rhigh then resistor(device, x)
      when :ptap then tap(device, x)
      when :strap then short(device, x)
      end
      x += device[:width]
    end
    x
  end

  def route(nets, x1)
    tracks = {}
    nets.each_with_index { |net, number| tracks[net] = TRACK_Y0 + number * TRACK_PITCH }
    tracks.each_value { |y| rect(:metal3, PAD_STUB_X - 0.5, y, x1, y + TRACK_WIDTH) }
    @columns.group_by { |_, x, _| x }.each do |x, column|
      ends = column.flat_map { |net, _, y| [y, tracks[net], tracks[net] + TRACK_WIDTH] }.compact
      rect(:metal2, x - 0.15, ends.min - 0.15, x + 0.15, ends.max)
      column.each { |net, _, _| square(:via2, x, tracks[net] + TRACK_WIDTH / 2, 0.19) }
    end
    tracks
  end
end

def nets_of(devices)
  devices.flat_map { |device| device.values_at(:d, :g, :s, :b, :a, :net) }.compact.uniq
end

def cdl(name, ports, devices, body)
  lines = [".SUBCKT #{name} #{ports.join(' ')}"]
  devices.each do |device|
    case device[:kind]
    when :nmos, :pmos
      model = "sg13_#{device[:hv] ? 'hv' : 'lv'}_#{device[:kind]}"
      bulk = device[:kind] == :nmos ? body : device[:b]
      lines << "M#{device[:name]} #{device[:d]} #{device[:g]} #{device[:s]} #{bulk} #{model} w=2u l=1u ng=1"
    when :rppd, :rsil, :rhigh
      lines << "R#{device[:name]} #{device[:a]} #{device[:b]} #{body} #{device[:kind]} w=1u l=2.8u"
    end
  end
  lines << '.ENDS'
  lines.join("\n") + "\n"
end

# the clamps are drawn mirrored, the primary with its drain on pad and the
# secondary with its source on pad_int, so that both channel ends are tried
chain = [ptap('iovss'), nmos('ggn', 'pad', 'iovss', 'iovss'), rppd('riso', 'pad', 'pad_int'),
         nmos('cn', 'iovss', 'iovss', 'pad_int'), *inverter('pad_int', 'out')]

# name => devices and options: ports of the CDL, nets drawn without devices,
#   body (the NMOS bulk in the CDL), pad_label (:metal, :off_metal or :none) and
#   subckt (the CDL's .SUBCKT name when it differs from the cell's)
cases = {
  'chain_complete' => { devices: chain },
  'chain_lv_gate' => { devices: chain[0, 4] + inverter('pad_int', 'out', hv: false) },
  'chain_pad_pulls' => { devices: chain + [pmos('cp', 'pad_int', 'iovdd', 'iovdd', 'iovdd'),
                                            rsil('rdown', 'pad', 'iovss'), rsil('rup', 'pad', 'iovdd')] },
  'chain_channel_from_pad' => { devices: chain + [nmos('pass', 'pad', 'iovdd', 'x'), *inverter('x', 'y', name: 'buf')] },
  'no_primary' => { devices: chain - [chain[1]] },
  'no_rppd' => { devices: [ptap('iovss'), nmos('ggn', 'pad', 'iovss', 'iovss'),
                           nmos('cn', 'pad', 'iovss', 'iovss'), *inverter('pad', 'out')] },
  'no_secondary' => { devices: chain[0, 3] + inverter('pad_int', 'out', hv: false) },
  'wrong_order' => { devices: [ptap('iovss'), pmos('ggp', 'pad', 'iovdd', 'iovdd', 'iovdd'),
                               rppd('riso', 'pad', 'pad_int'), nmos('ggn', 'pad_int', 'iovss', 'iovss'),
                               *inverter('pad_int', 'out')] },
  'primary_gate_on_signal' => { devices: [chain[0], nmos('ggn', 'pad', 'sig', 'iovss'), *chain[2..]] },
  'primary_body_floating' => { devices: chain[1..], body: 'sub!' },
  'primary_body_ptap1' => { devices: [ptap('iovss', ptap1: true), *chain[1..]], body: 'sub!' },
  'two_paths_rsil_after' => { devices: chain[0, 3] + [rsil('rbypass', 'pad', 'pad_int')] + chain[3..] },
  'two_paths_rsil_before' => { devices: chain[0, 2] + [rsil('rbypass', 'pad', 'pad_int')] + chain[2..] },
  'two_paths_rhigh' => { devices: chain[0, 3] + [rhigh('rbypass', 'pad', 'pad_int')] + chain[3..] },
  'two_paths_metal_after' => { devices: chain[0, 3] + [strap('pad', 'pad_int')] + chain[3..] },
  'two_paths_metal_before' => { devices: chain[0, 2] + [strap('pad', 'pad_int')] + chain[2..] },
  'supply_pad' => { devices: [ptap('iovss'), strap('pad', 'iovdd'), *inverter('iovdd', 'y')] },
  'no_pad_pin' => { devices: [ptap('iovss'), *inverter('a', 'y')], ports: %w[a y iovdd iovss] },
  'cdl_other_subckt' => { devices: chain, subckt: 'lode_other' },
  'pad_unlabelled' => { devices: chain, pad_label: :none },
  'pad_label_off_metal' => { devices: chain, pad_label: :off_metal },
  'pad_no_devices' => { devices: [], nets: %w[pad iovss], ports: %w[pad iovss] }
}

cases.each do |name, spec|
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

# the kit's input pad with its children, read from the kit at run time
kit = RBA::Layout.new
kit.read(File.join(pdk, 'ihp-sg13g2', 'libs.ref', 'sg13g2_io', 'gds', 'sg13g2_io.gds'))
pad = kit.cell('sg13g2_IOPadIn') or raise 'esd_chain_cases.rb: the kit has no sg13g2_IOPadIn'
options = RBA::SaveLayoutOptions.new
options.select_cell(pad.cell_index)
kit.write(File.join(out, 'sg13g2_IOPadIn.gds'), options)
