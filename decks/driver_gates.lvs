# klayout -b -r decks/driver_gates.lvs -rd input=GDS -rd cdl=CDL -rd report=REPORT
#   -rd pad_pins=pad -rd grounds=iovss,vss -rd powers=iovdd,vdd -rd oe=c2p_en -rd driver_width=4
#   oe is the output enable of the cell's pin table, empty for a cell without one

module DriverGates
  LOOP_LIMIT = 10_000

  # MOS devices that share a channel net other than a supply form one stage;
  # its inputs are its gate nets that are neither supplies nor its own channel
  # nets, so a Schmitt trigger's feedback is no input
  class Stages
    def initialize(circuit, supplies)
      @supplies = supplies
      devices = []
      circuit.each_device { |device| devices << device if KitNetlist.mos?(device) }
      parent = (0...devices.size).to_a
      find = lambda do |index|
        index = parent[index] = parent[parent[index]] while parent[index] != index
        index
      end
      first = {}
      devices.each_with_index do |device, index|
        channel(device).each do |net|
          if first.key?(net.cluster_id)
            parent[find.call(index)] = find.call(first[net.cluster_id])
          else
            first[net.cluster_id] = index
          end
        end
      end

      @stages = Hash.new { |hash, key| hash[key] = { outputs: {}, gates: {} } }
      devices.each_with_index do |device, index|
        stage = @stages[find.call(index)]
        channel(device).each { |net| stage[:outputs][net.cluster_id] = net }
        gate = KitNetlist.terminal(device, 'G')
        stage[:gates][gate.cluster_id] = gate if gate && !supply?(gate)
      end
      @stages = @stages.values
      @driver = {}
      @stages.each_with_index do |stage, index|
        stage[:inputs] = stage[:gates].reject { |id, _| stage[:outputs].key?(id) }.values
        stage[:outputs].each_key { |id| @driver[id] = index }
      end
      @components = components
    end

    def supply?(net)
      (KitNetlist.net_names(net) & @supplies).any?
    end

    def channel(device)
      [KitNetlist.terminal(device, 'S'), KitNetlist.terminal(device, 'D')].compact.reject { |net| supply?(net) }.uniq(&:cluster_id)
    end

    # stages that feed one another, such as the two halves of a level
    # shifter's latch, as one component each (Tarjan)
    def components
      index = {}
      low = {}
      stack = []
      on_stack = {}
      result = {}
      counter = 0
      readers = Hash.new { |hash, key| hash[key] = [] }
      @stages.each_with_index do |stage, number|
        stage[:inputs].each { |net| readers[net.cluster_id] << number }
      end
      feeds = ->(stage) { @stages[stage][:outputs].keys.flat_map { |id| readers[id] }.uniq }
      visit = lambda do |stage|
        index[stage] = low[stage] = (counter += 1)
        stack << stage
        on_stack[stage] = true
        feeds.call(stage).each do |other|
          if !index.key?(other)
            visit.call(other)
            low[stage] = [low[stage], low[other]].min
          elsif on_stack[other]
            low[stage] = [low[stage], index[other]].min
          end
        end
        return unless low[stage] == index[stage]

        members = []
        loop do
          member = stack.pop
          on_stack[member] = false
          members << member
          break if member == stage
        end
        members.each { |member| result[member] = members }
      end
      @stages.each_index { |stage| visit.call(stage) unless index.key?(stage) }
      result
    end

    def driver(net)
      @driver[net.cluster_id]
    end

    # The inputs that a stage follows. A latch of stages that feed one another
    # acts as one stage with the inputs from outside it, and where those all
    # come from one net through single-input stages (a level shifter and the
    # inverter before it), that net is its one input.
    def inputs(stage)
      members = @components[stage]
      return @stages[stage][:inputs] if members.size == 1

      outputs = members.flat_map { |member| @stages[member][:outputs].keys }
      outside = members.flat_map { |member| @stages[member][:inputs] }
                       .reject { |net| outputs.include?(net.cluster_id) }.uniq(&:cluster_id)
      roots = outside.map { |net| root(net) }.uniq(&:cluster_id)
      roots.size == 1 ? roots : outside
    end

    def root(net)
      seen = {}
      loop do
        return net if seen[net.cluster_id]

        seen[net.cluster_id] = true
        stage = driver(net)
        return net if stage.nil? || @components[stage].size > 1

        inputs = @stages[stage][:inputs]
        return net unless inputs.size == 1

        net = inputs[0]
      end
    end

    # a net followed back through single-input stages: the nets passed, and
    # how the trace ended (:undriven, :constant, :stage with its inputs, or :loop)
    def trace(net)
      chain = [net]
      LOOP_LIMIT.times do
        stage = driver(net)
        return { chain: chain, end: :undriven } if stage.nil?

        inputs = inputs(stage)
        return { chain: chain, end: :constant } if inputs.empty?
        return { chain: chain, end: :stage, inputs: inputs } if inputs.size > 1

        net = inputs[0]
        return { chain: chain, end: :loop } if chain.any? { |passed| passed.cluster_id == net.cluster_id }

        chain << net
      end
      { chain: chain, end: :loop }
    end

    def passes?(trace, net)
      trace[:chain].any? { |passed| passed.cluster_id == net.cluster_id }
    end
  end

  def self.names(nets)
    nets.map(&:expanded_name).join(', ')
  end

  # the net a trace ended on and what drives it, in words
  def self.path(trace)
    first = trace[:chain][0].expanded_name
    last = trace[:chain][-1].expanded_name
    count = trace[:chain].size - 1
    text = "gate on net #{first}"
    if count.positive?
      text += ", followed back through #{count} single-input #{count == 1 ? 'stage' : 'stages'} to net #{last}"
    end
    case trace[:end]
    when :undriven then "#{text}, which no stage drives"
    when :constant then "#{text}, driven by a stage with no signal input"
    when :stage then "#{text}, driven by a stage with inputs #{names(trace[:inputs])}"
    else "#{text}, which closes a loop of single-input stages"
    end
  end
end

deck_name = 'driver_gates'
deck_keys = %w[oe driver_width]
deck_simplify = false

# %include kit_extract.rb

deck_oe_pin = $oe.to_s.strip.empty? ? nil : $oe.to_s.strip
deck_width = Float($driver_width, exception: false)
deck_not_run.call("driver width '#{$driver_width}' is not a number of um above 0") unless deck_width&.positive?
deck_oe = nil
if deck_oe_pin && deck_ports
  if !deck_ports.include?(deck_oe_pin)
    deck_not_run.call("output enable #{deck_oe_pin} is no port of the CDL's .SUBCKT #{deck_cell}")
  elsif deck_top
    deck_oe = deck_nets.find { |net| KitNetlist.net_names(net).include?(deck_oe_pin) }
    deck_not_run.call("output enable #{deck_oe_pin} of the CDL is no net of the layout") unless deck_oe
  end
end

deck_ready = deck_top && deck_report.empty?
deck_report.ran('driver_gates.inputs')

if deck_ready
  supplies = deck_grounds + deck_powers
  pad_nets = KitNetlist.pad_nets(deck_circuit, deck_pads, supplies)
  outputs, pulls = KitNetlist.pad_devices(deck_circuit, pad_nets, supplies, deck_width, deck_dbu)
  stages = DriverGates::Stages.new(deck_circuit, supplies)
  box_of = lambda do |group|
    group[:devices].map { |device| KitNetlist.gate_box(deck_l2n, device, deck_dbu) }.reduce(:+)
  end
  describe = lambda do |group|
    "#{KitNetlist.group_name(group)} (#{group[:class]}, #{format('%.3f', group[:width])} um)"
  end
  traces = {}.compare_by_identity
  outputs.each { |group| traces[group] = stages.trace(group[:gate]) }

  # driver_gates.pmos, driver_gates.nmos
  { pmos: 'PMOS', nmos: 'NMOS' }.each do |kind, word|
    rule = "driver_gates.#{kind}"
    groups = outputs.select { |group| group[:kind] == kind }
    if groups.empty?
      deck_report.finding(rule, deck_report.box, 'info',
                          "no output #{word} (sg13_hv_#{kind} wider than #{format('%.3f', deck_width)} um with a " \
                          'channel on a pad net and its gate on a signal), so the rule does not apply')
    end
    groups.each do |group|
      trace = traces[group]
      path = DriverGates.path(trace)
      if deck_oe.nil?
        deck_report.finding(rule, box_of.call(group), 'info',
                            "output #{word} #{describe.call(group)}: #{path}; the cell has no output enable in " \
                            'its pin table, so its driver is not three-state and this is not judged')
        next
      end
      next if stages.passes?(trace, deck_oe)
      next if trace[:end] == :stage && trace[:inputs].any? { |net| stages.passes?(stages.trace(net), deck_oe) }

      deck_report.finding(rule, box_of.call(group), 'error',
                          "output #{word} #{describe.call(group)}: #{path}, and neither #{deck_oe_pin} " \
                          'nor its complement is the net or among the inputs there')
    end
    deck_report.ran(rule)
  end

  # driver_gates.separate
  pmos, nmos = %i[pmos nmos].map { |kind| outputs.select { |group| group[:kind] == kind } }
  if pmos.empty? || nmos.empty?
    deck_report.finding('driver_gates.separate', deck_report.box, 'info',
                        "no output #{pmos.empty? ? 'PMOS' : 'NMOS'}, so there is no pair of gates to keep apart")
  end
  pmos.product(nmos).each do |p_group, n_group|
    box = box_of.call(p_group) + box_of.call(n_group)
    pair = "output PMOS #{describe.call(p_group)} and NMOS #{describe.call(n_group)}"
    shared = traces[p_group][:chain].find do |net|
      traces[n_group][:chain].any? { |other| other.cluster_id == net.cluster_id }
    end
    if shared.nil?
      next
    elsif deck_oe.nil?
      deck_report.finding('driver_gates.separate', box, 'info',
                          "#{pair}: both gates are driven from net #{shared.expanded_name}; the cell has no output " \
                          'enable in its pin table, so its driver is not three-state and this is not judged')
    elsif p_group[:gate].cluster_id == n_group[:gate].cluster_id
      deck_report.finding('driver_gates.separate', box, 'error',
                          "#{pair}: both gates are on net #{shared.expanded_name}, so the driver cannot go high-Z")
    else
      deck_report.finding('driver_gates.separate', box, 'error',
                          "#{pair}: gates on nets #{p_group[:gate].expanded_name} and #{n_group[:gate].expanded_name} " \
                          "are both driven from net #{shared.expanded_name} through single-input stages, " \
                          'so the driver cannot go high-Z')
    end
  end
  deck_report.ran('driver_gates.separate')

  # driver_gates.pull
  pulls.each do |group|
    ends = group[:ends].select { |net| pad_nets.key?(net.cluster_id) }
    deck_report.finding('driver_gates.pull', box_of.call(group), 'info',
                        "pull #{describe.call(group)} on pad net #{DriverGates.names(ends)}, gate on net " \
                        "#{group[:gate].expanded_name}, at most #{format('%.3f', deck_width)} um wide, so not judged as a driver")
  end
  deck_report.ran('driver_gates.pull')
end

deck_report.write(deck_report_path)
