# klayout -b -r decks/esd_chain.lvs -rd input=GDS -rd cdl=CDL -rd report=REPORT
#   -rd pad_pins=pad -rd grounds=iovss,vss -rd powers=iovdd,vdd

# %include report.rb

module EsdChain
  PRIMARY_CLASS = 'sg13_hv_nmos'
  RPPD_CLASS = 'rppd'
  GROUND_TAP_CLASS = 'ptap1'
  TAP_CLASSES = %w[ptap1 ntap1]

  # dantenna and dpantenna are left out: they are sized for plasma charge, not
  # for an ESD pulse, and each one clamps a single polarity
  SECONDARY_CLASSES = { 'sg13_hv_nmos' => :ground, 'sg13_hv_pmos' => :power }
  PATH_LIMIT = 200_000

  STAGES = {
    primary: 'no primary GGNMOS before the rppd',
    rppd: 'no rppd',
    secondary: 'no secondary clamp after the rppd'
  }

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

  class Walk
    attr_reader :failures

    def initialize(circuit, grounds, powers)
      @grounds = grounds
      @powers = powers
      @primary = {}
      @secondary = {}
      @gates = Hash.new { |hash, key| hash[key] = [] }
      @edges = Hash.new { |hash, key| hash[key] = [] }
      @failures = {}
      @steps = 0

      # the kit extracts a tap under a sub! label as a ptap1 device, not as a
      # connection, so a substrate net behind one counts as ground for a body
      @tied = {}
      circuit.each_device do |device|
        next unless device.device_class.name == GROUND_TAP_CLASS

        tie = EsdChain.terminal(device, 'TIE')
        well = EsdChain.terminal(device, 'WELL')
        @tied[well.cluster_id] = true if well && ground?(tie)
      end

      circuit.each_device do |device|
        if EsdChain.mos?(device)
          classify(device)
        elsif (ends = EsdChain.resistor_ends(device))
          rppd = device.device_class.name == RPPD_CLASS
          ends.combination(2).each do |a, b|
            next if a.cluster_id == b.cluster_id

            @edges[a.cluster_id] << [b, rppd]
            @edges[b.cluster_id] << [a, rppd]
          end
        end
      end
    end

    def ground?(net)
      !net.nil? && (EsdChain.net_names(net) & @grounds).any?
    end

    def power?(net)
      !net.nil? && (EsdChain.net_names(net) & @powers).any?
    end

    def ground_body?(net)
      ground?(net) || (!net.nil? && @tied[net.cluster_id])
    end

    def classify(device)
      name = device.device_class.name
      gate = EsdChain.terminal(device, 'G')
      source = EsdChain.terminal(device, 'S')
      drain = EsdChain.terminal(device, 'D')
      body = EsdChain.terminal(device, 'B')
      @gates[gate.cluster_id] << device if gate

      [[source, drain], [drain, source]].each do |near, far|
        next if near.nil?

        if name == PRIMARY_CLASS && ground?(far) && ground?(gate) && ground_body?(body)
          @primary[near.cluster_id] = true
        end
        rail = SECONDARY_CLASSES[name]
        if (rail == :ground && ground?(far) && ground?(gate)) ||
           (rail == :power && power?(far) && power?(gate))
          @secondary[near.cluster_id] = true
        end
      end
    end

    # every simple path from the pad through resistors, never into a supply
    def run(pad)
      stack = [[pad, { pad.cluster_id => true }, false, false, false]]
      until stack.empty?
        net, visited, primary, rppd, secondary = stack.pop
        @steps += 1
        return false if @steps > PATH_LIMIT

        id = net.cluster_id
        primary ||= !rppd && @primary[id]
        secondary ||= rppd && @secondary[id]
        next if primary && rppd && secondary

        @gates[id].each do |device|
          missing = []
          missing << :primary unless primary
          missing << :rppd unless rppd
          missing << :secondary if rppd && !secondary
          (@failures[device.id] ||= [device, net, []])[2].concat(missing) unless missing.empty?
        end

        @edges[id].each do |other, crossing|
          next if visited[other.cluster_id] || ground?(other) || power?(other)

          stack << [other, visited.merge(other.cluster_id => true), primary, rppd || crossing, secondary]
        end
      end
      true
    end
  end
end

# interface values
deck_values = { 'input' => $input, 'cdl' => $cdl, 'report' => $report,
                'pad_pins' => $pad_pins, 'grounds' => $grounds, 'powers' => $powers }
deck_missing = deck_values.select { |_, value| value.nil? }.keys
raise "esd_chain.lvs: no -rd #{deck_missing.join(', -rd ')} given" unless deck_missing.empty?

deck_gds = $input
deck_cdl = $cdl
deck_report_path = $report
deck_pads = EsdChain.names($pad_pins)
deck_grounds = EsdChain.names($grounds)
deck_powers = EsdChain.names($powers)
deck_layout = RBA::Layout.new
deck_top = nil
deck_cell = File.basename(deck_gds, '.*')
deck_report = DeckReport.new(deck_cell, RBA::DBox.new(0, 0, 0, 0))

deck_not_run = lambda do |detail, box = deck_report.box|
  deck_report.finding('esd_chain.inputs', box, 'not_run', detail)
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
      deck_ports = EsdChain.subckt_ports(deck_cdl, deck_cell)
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
  $report = File.expand_path('esd_chain.lvsdb')
  $target_netlist = File.expand_path('esd_chain.cir')
  $log = File.expand_path('esd_chain.log')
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
  $no_simplify = nil
  $no_series_res = nil
  $no_parallel_res = nil

  # %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs

  deck_circuit = netlist.circuit_by_name(deck_cell)
  deck_l2n = l2n_data
  deck_dbu = deck_l2n.internal_layout.dbu
  deck_nets = deck_circuit ? deck_circuit.each_net.to_a : []
  deck_pad_nets = deck_nets.select { |net| (EsdChain.net_names(net) & deck_pads).any? }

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
    drawn = (deck_pad_nets.flat_map { |net| EsdChain.net_names(net) } +
             deck_labels.map(&:first) + (deck_ports || [])) & deck_pads
    deck_not_run.call("no device was extracted, though the cell has pad pin #{drawn.join(' ')}") unless drawn.empty?
  else
    ((deck_ports || []) & deck_pads).each do |port|
      next if deck_nets.any? { |net| EsdChain.net_names(net).include?(port) }

      deck_not_run.call("pad pin #{port} of the CDL is no net of the layout")
    end

    deck_labels.each do |string, info, point, conductor|
      net = conductor && deck_l2n.probe_net(conductor.data, point)
      next if EsdChain.net_names(net).include?(string)

      found = net ? "net #{net.expanded_name}" : 'no net'
      deck_not_run.call("label #{string} on #{info.layer}/#{info.datatype} at " \
                        "#{format('%.3f, %.3f', point.x, point.y)} is on #{found}", RBA::DBox.new(point, point))
    end
  end
end

deck_ready = deck_top && deck_report.empty?
deck_report.ran('esd_chain.inputs')

# esd_chain.order
if deck_ready
  walk = deck_circuit && EsdChain::Walk.new(deck_circuit, deck_grounds, deck_powers)
  supply_pads, signal_pads = deck_pad_nets.partition { |net| walk.ground?(net) || walk.power?(net) }
  decided = signal_pads.all? { |net| walk.run(net) }
  if decided
    supply_pads.each do |net|
      deck_report.finding('esd_chain.order', deck_report.box, 'info',
                        "pad net #{net.expanded_name} is a supply net, so no walk starts from it")
    end
    failures = walk ? walk.failures : {}
    failures.keys.sort.each do |id|
      device, net, missing = failures[id]
      stages = EsdChain::STAGES.keys & missing
      phrases = stages.map { |stage| EsdChain::STAGES[stage] }
      phrases[0] = 'no primary GGNMOS' if stages.include?(:primary) && stages.include?(:rppd)

      box = RBA::Box.new
      reference = net.each_terminal.find do |terminal|
        terminal.device.id == device.id && terminal.terminal_id == device.device_class.terminal_id('G')
      end
      deck_l2n.shapes_of_terminal(reference).each_value { |region| box += region.bbox } if reference
      box = if box.empty?
              RBA::DBox.new(device.trans.disp.to_p, device.trans.disp.to_p)
            else
              box.to_dtype(deck_dbu)
            end
      deck_report.finding('esd_chain.order', box, 'error',
                        "gate of M#{device.expanded_name} (#{device.device_class.name}) on net " \
                        "#{net.expanded_name}: #{phrases.join(' and ')}")
    end
    deck_report.ran('esd_chain.order')
  else
    deck_report.finding('esd_chain.order', deck_report.box, 'not_run',
                      "the walk from the pad nets passed #{EsdChain::PATH_LIMIT} steps, so the order is undecided")
  end
end

deck_report.write(deck_report_path)
