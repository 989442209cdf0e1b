# klayout -b -r decks/esd_chain.lvs -rd input=GDS -rd cdl=CDL -rd report=REPORT
#   -rd pad_pins=pad -rd grounds=iovss,vss -rd powers=iovdd,vdd

module EsdChain
  PRIMARY_CLASS = 'sg13_hv_nmos'
  RPPD_CLASS = 'rppd'
  GROUND_TAP_CLASS = 'ptap1'

  # dantenna and dpantenna are left out: they are sized for plasma charge, not
  # for an ESD pulse, and each one clamps a single polarity
  SECONDARY_CLASSES = { 'sg13_hv_nmos' => :ground, 'sg13_hv_pmos' => :power }
  PATH_LIMIT = 200_000

  STAGES = {
    primary: 'no primary GGNMOS before the rppd',
    rppd: 'no rppd',
    secondary: 'no secondary clamp after the rppd'
  }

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

        tie = KitNetlist.terminal(device, 'TIE')
        well = KitNetlist.terminal(device, 'WELL')
        @tied[well.cluster_id] = true if well && ground?(tie)
      end

      circuit.each_device do |device|
        if KitNetlist.mos?(device)
          classify(device)
        elsif (ends = KitNetlist.resistor_ends(device))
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
      !net.nil? && (KitNetlist.net_names(net) & @grounds).any?
    end

    def power?(net)
      !net.nil? && (KitNetlist.net_names(net) & @powers).any?
    end

    def ground_body?(net)
      ground?(net) || (!net.nil? && @tied[net.cluster_id])
    end

    def classify(device)
      name = device.device_class.name
      gate = KitNetlist.terminal(device, 'G')
      source = KitNetlist.terminal(device, 'S')
      drain = KitNetlist.terminal(device, 'D')
      body = KitNetlist.terminal(device, 'B')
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

deck_name = 'esd_chain'
deck_keys = []
deck_simplify = true

# %include kit_extract.rb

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

      box = KitNetlist.gate_box(deck_l2n, device, deck_dbu)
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
