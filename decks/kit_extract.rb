# shared by the LVS decks, which set deck_name, deck_keys (their own -rd
# values besides input, cdl, report, pad_pins, grounds and powers) and
# deck_simplify before they include it; it checks the layout and schematic,
# extracts the top cell with the kit's sg13g2.lvs rules and checks the pad labels

# %include report.rb

module KitNetlist
  TAP_CLASSES = %w[ptap1 ntap1]
  MOS_CLASSES = %w[sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos]

  def self.names(list)
    list.to_s.split(',').map(&:strip).reject(&:empty?)
  end

  def self.net_names(net)
    net ? names(net.name) : []
  end

  # ports of the first .SUBCKT of that name, or nil when there is none
  def self.subckt_ports(path, cell)
    lines = []
    File.binread(path).split(/\r?\n/).each do |line|
      if line.start_with?('+') && !lines.empty?
        lines[-1] += ' ' + line[1..]
      else
        lines << line
      end
    end
    lines.each do |line|
      fields = line.split
      next unless fields.size >= 2 && fields[0].casecmp?('.subckt') && fields[1].casecmp?(cell)

      return fields[2..].take_while { |field| !field.include?('=') && !field.casecmp?('params:') }
    end
    nil
  end

  def self.mos?(device)
    klass = device.device_class
    klass.is_a?(RBA::DeviceClassMOS3Transistor) || klass.is_a?(RBA::DeviceClassMOS4Transistor)
  end

  def self.terminal(device, name)
    id = device.device_class.terminal_id(name)
    id.nil? ? nil : device.net_for_terminal(id)
  end

  # the ends of a resistor that a walk may cross, or nil for any other device
  def self.resistor_ends(device)
    klass = device.device_class
    return nil unless klass.is_a?(RBA::DeviceClassResistor)
    return nil if TAP_CLASSES.include?(klass.name)

    klass.terminal_definitions.reject { |definition| definition.name.downcase.end_with?('_sub') }
         .map { |definition| device.net_for_terminal(definition.id) }.compact
  end

  # shapes of one terminal of a device, as a region in database units
  def self.terminal_region(l2n, device, name)
    region = RBA::Region.new
    net = terminal(device, name)
    return region unless net

    id = device.device_class.terminal_id(name)
    reference = net.each_terminal.find { |item| item.device.id == device.id && item.terminal_id == id }
    l2n.shapes_of_terminal(reference).each_value { |shapes| region += shapes } if reference
    region
  end

  # bounding box of a device's gate in um, or its origin where no gate shape is found
  def self.gate_box(l2n, device, dbu)
    box = terminal_region(l2n, device, 'G').bbox
    return RBA::DBox.new(device.trans.disp.to_p, device.trans.disp.to_p) if box.empty?

    box.to_dtype(dbu)
  end

  # the nets that a pad pin reaches through resistors, never through a supply
  def self.pad_nets(circuit, pads, supplies)
    edges = Hash.new { |hash, key| hash[key] = [] }
    circuit.each_device do |device|
      ends = resistor_ends(device) or next
      ends.combination(2).each do |a, b|
        edges[a.cluster_id] << b
        edges[b.cluster_id] << a
      end
    end
    supply = ->(net) { (net_names(net) & supplies).any? }
    found = {}
    stack = circuit.each_net.select { |net| (net_names(net) & pads).any? && !supply.call(net) }
    until stack.empty?
      net = stack.pop
      next if found[net.cluster_id]

      found[net.cluster_id] = net
      edges[net.cluster_id].each { |other| stack << other unless found[other.cluster_id] || supply.call(other) }
    end
    found
  end

  # Output devices are sg13_hv MOS with a channel terminal on a pad net, a gate
  # on no supply and a width above the threshold; the narrower ones are pulls.
  # KLayout may give either channel end as the source, and the kit's deck is run
  # without simplification, so parallel fingers are merged here by gate, channel
  # ends and body.
  def self.pad_devices(circuit, pad_nets, supplies, min_width_um, dbu)
    groups = {}
    circuit.each_device do |device|
      name = device.device_class.name
      next unless %w[sg13_hv_nmos sg13_hv_pmos].include?(name)

      gate = terminal(device, 'G')
      ends = [terminal(device, 'S'), terminal(device, 'D')]
      next if gate.nil? || (net_names(gate) & supplies).any? || ends.include?(nil)
      next unless ends.any? { |net| pad_nets.key?(net.cluster_id) }

      body = terminal(device, 'B')
      key = [name, gate.cluster_id, ends.map(&:cluster_id).sort, body&.cluster_id]
      group = (groups[key] ||= { kind: name.end_with?('pmos') ? :pmos : :nmos, class: name, gate: gate,
                                 ends: ends, devices: [], width: 0.0 })
      group[:devices] << device
      group[:width] += device.parameter('W')
    end
    groups.values.partition { |group| (group[:width] / dbu).round > (min_width_um / dbu).round }
  end

  def self.group_name(group)
    devices = group[:devices].map(&:expanded_name)
    devices.size == 1 ? "M#{devices[0]}" : "M#{devices[0]} and #{devices.size - 1} more in parallel"
  end
end

# interface values
deck_values = { 'input' => $input, 'cdl' => $cdl, 'report' => $report,
                'pad_pins' => $pad_pins, 'grounds' => $grounds, 'powers' => $powers }
deck_keys.each { |key| deck_values[key] = eval("$#{key}") }
deck_missing = deck_values.select { |_, value| value.nil? }.keys
raise "#{deck_name}.lvs: no -rd #{deck_missing.join(', -rd ')} given" unless deck_missing.empty?

deck_gds = $input
deck_cdl = $cdl
deck_report_path = $report
deck_pads = KitNetlist.names($pad_pins)
deck_grounds = KitNetlist.names($grounds)
deck_powers = KitNetlist.names($powers)
deck_layout = RBA::Layout.new
deck_top = nil
deck_cell = File.basename(deck_gds, '.*')
deck_report = DeckReport.new(deck_cell, RBA::DBox.new(0, 0, 0, 0))

deck_not_run = lambda do |detail, box = deck_report.box|
  deck_report.finding("#{deck_name}.inputs", box, 'not_run', detail)
end

# layout
begin
  raise 'no such file' unless File.file?(deck_gds)

  deck_layout.read(deck_gds)
  deck_tops = deck_layout.top_cells
  if deck_tops.size == 1
    deck_top = deck_tops[0]
    deck_cell = deck_top.name
    deck_report.top(deck_layout, deck_top)
  elsif deck_tops.empty?
    deck_not_run.call("GDS #{deck_gds} holds no cell")
  else
    deck_not_run.call("GDS #{deck_gds} has #{deck_tops.size} top cells (#{deck_tops.map(&:name).join(' ')}), not one")
  end
rescue StandardError => e
  deck_not_run.call("GDS #{deck_gds} cannot be read: #{e.message}")
end

# schematic
deck_ports = nil
if !File.file?(deck_cdl)
  deck_not_run.call("CDL #{deck_cdl} does not exist")
else
  begin
    if deck_top
      deck_ports = KitNetlist.subckt_ports(deck_cdl, deck_cell)
      deck_not_run.call("CDL #{deck_cdl} holds no .SUBCKT #{deck_cell}") if deck_ports.nil?
    else
      File.binread(deck_cdl)
    end
  rescue StandardError => e
    deck_not_run.call("CDL #{deck_cdl} cannot be read: #{e.message}")
  end
end

if deck_top
  # kit extraction only, with its own files in the current directory; the kit
  # resolves a relative netlist path against the layout's folder, so each path is absolute
  $topcell = deck_cell
  $run_mode = 'flat'
  $net_only = 'true'
  $report = File.expand_path("#{deck_name}.lvsdb")
  $target_netlist = File.expand_path("#{deck_name}.cir")
  $log = File.expand_path("#{deck_name}.log")
  $schematic = nil
  $layout_netlist = nil
  $no_net_names = nil
  $spice_comments = nil
  $ignore_top_ports_mismatch = nil
  $implicit_nets = nil
  $top_lvl_pins = nil
  $combine_devices = nil
  $purge = nil
  $purge_nets = nil
  $no_simplify = deck_simplify ? nil : 'true'
  $no_series_res = nil
  $no_parallel_res = nil

  # %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs

  deck_circuit = netlist.circuit_by_name(deck_cell)
  deck_l2n = l2n_data
  deck_dbu = deck_l2n.internal_layout.dbu
  deck_nets = deck_circuit ? deck_circuit.each_net.to_a : []
  deck_pad_nets = deck_nets.select { |net| (KitNetlist.net_names(net) & deck_pads).any? }

  # pad labels, each with the conductor that the kit's rules join its text layer to
  deck_conductors = {
    [8, 25] => metal1_con, [10, 25] => metal2_con, [30, 25] => metal3_con,
    [50, 25] => metal4_con, [67, 25] => metal5_con, [126, 25] => topmetal1_con,
    [134, 25] => topmetal2_con, [31, 25] => nwell_drw
  }
  deck_labels = []
  deck_layout.layer_indexes.each do |index|
    info = deck_layout.get_info(index)
    shapes = deck_top.begin_shapes_rec(index)
    shapes.shape_flags = RBA::Shapes::STexts
    until shapes.at_end?
      label = shapes.shape.text.transformed(shapes.trans)
      if deck_pads.include?(label.string)
        point = label.trans.disp.to_p.to_dtype(deck_layout.dbu)
        deck_labels << [label.string, info, point, deck_conductors[[info.layer, info.datatype]]]
      end
      shapes.next
    end
  end

  # an empty extraction leaves no top circuit, so a pad pin can only be seen in its label or port
  if deck_circuit.nil? || deck_circuit.each_device.first.nil?
    drawn = (deck_pad_nets.flat_map { |net| KitNetlist.net_names(net) } +
             deck_labels.map(&:first) + (deck_ports || [])) & deck_pads
    deck_not_run.call("no device was extracted, though the cell has pad pin #{drawn.join(' ')}") unless drawn.empty?
  else
    ((deck_ports || []) & deck_pads).each do |port|
      next if deck_nets.any? { |net| KitNetlist.net_names(net).include?(port) }

      deck_not_run.call("pad pin #{port} of the CDL is no net of the layout")
    end

    deck_labels.each do |string, info, point, conductor|
      net = conductor && deck_l2n.probe_net(conductor.data, point)
      next if KitNetlist.net_names(net).include?(string)

      found = net ? "net #{net.expanded_name}" : 'no net'
      deck_not_run.call("label #{string} on #{info.layer}/#{info.datatype} at " \
                        "#{format('%.3f, %.3f', point.x, point.y)} is on #{found}", RBA::DBox.new(point, point))
    end
  end
end
