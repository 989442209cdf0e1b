# klayout -b -r decks/tap_rings.lvs -rd input=GDS -rd cdl=CDL -rd report=REPORT
#   -rd pad_pins=pad -rd grounds=iovss,vss -rd powers=iovdd,vdd -rd driver_width=4

module TapRings
  # a point inside a polygon: the mean of the corners of its first trapezoid
  def self.inside(polygon)
    piece = polygon.decompose_trapezoids[0]
    points = piece.each_point.to_a
    RBA::Point.new(points.sum(&:x) / points.size, points.sum(&:y) / points.size)
  end

  # closed rings of a tap region, each with its holes and the nets its tap
  # shapes are on; a region broken anywhere has no hole
  def self.rings(l2n, layers, dbu)
    tap = layers.map(&:data).reduce(:+).merged
    tap.each.select { |polygon| polygon.holes.positive? }.map do |polygon|
      shape = RBA::Region.new(polygon)
      nets = layers.flat_map do |layer|
        (layer.data & shape).each.map { |piece| l2n.probe_net(layer.data, inside(piece).to_dtype(dbu)) }
      end
      { polygon: polygon, holes: shape.holes, nets: nets.compact.uniq(&:cluster_id) }
    end
  end
end

deck_name = 'tap_rings'
deck_keys = %w[driver_width]
deck_simplify = false

# %include kit_extract.rb

deck_width = Float($driver_width, exception: false)
deck_not_run.call("driver width '#{$driver_width}' is not a number of um above 0") unless deck_width&.positive?

deck_ready = deck_top && deck_report.empty?
deck_report.ran('tap_rings.inputs')

if deck_ready
  supplies = deck_grounds + deck_powers
  pad_nets = KitNetlist.pad_nets(deck_circuit, deck_pads, supplies)
  outputs, = KitNetlist.pad_devices(deck_circuit, pad_nets, supplies, deck_width, deck_dbu)

  # taps as the kit's rules extract them: plain taps, which join their well or
  # the substrate, and taps under a sub! or well text, which are tap devices
  kinds = {
    nmos: { word: 'NMOS', tap: 'ptap', layers: [ptap, ptap1_tie], rails: deck_grounds },
    pmos: { word: 'PMOS', tap: 'ntap', layers: [ntap, ntap1_tie], rails: deck_powers }
  }

  kinds.each do |kind, spec|
    rule = "tap_rings.#{kind}"
    groups = outputs.select { |group| group[:kind] == kind }
    if groups.empty?
      deck_report.finding(rule, deck_report.box, 'info',
                          "no output #{spec[:word]} (sg13_hv_#{kind} wider than #{format('%.3f', deck_width)} um with " \
                          'a channel on a pad net and its gate on a signal), so the rule does not apply')
      deck_report.ran(rule)
      next
    end
    rings = TapRings.rings(deck_l2n, spec[:layers], deck_dbu)

    groups.each do |group|
      # the ring must be on the net of the device's own supply end, or on a
      # rail of its kind where neither end is a supply
      rail = group[:ends].find { |net| (KitNetlist.net_names(net) & spec[:rails]).any? }
      wanted = lambda do |net|
        rail ? net.cluster_id == rail.cluster_id : (KitNetlist.net_names(net) & spec[:rails]).any?
      end
      want = rail ? "net #{rail.expanded_name}" : "a net of #{spec[:rails].join(', ')}"

      gates = group[:devices].map { |device| KitNetlist.terminal_region(deck_l2n, device, 'G') }.reduce(:+)
      tied = rings.select { |ring| ring[:nets].any?(&wanted) }
      open_gates = gates.not_inside(tied.map { |ring| ring[:holes] }.reduce(RBA::Region.new, :+))
      next if open_gates.is_empty?

      others = rings.reject { |ring| tied.any? { |other| other.equal?(ring) } }.select { |ring| open_gates.inside(ring[:holes]).count.positive? }
      name = "output #{spec[:word]} #{KitNetlist.group_name(group)} (#{group[:class]}, " \
             "#{format('%.3f', group[:width])} um, gate on net #{group[:gate].expanded_name})"
      count = "#{open_gates.count} of #{gates.count} gate #{gates.count == 1 ? 'shape' : 'shapes'}"
      detail = if others.empty?
                 "#{name}: no closed #{spec[:tap]} ring holds #{count}"
               else
                 found = others.flat_map { |ring| ring[:nets] }.uniq(&:cluster_id)
                 found = found.empty? ? 'no net' : "net #{found.map(&:expanded_name).join(', ')}"
                 "#{name}: the closed #{spec[:tap]} ring around #{count} is on #{found}, not on #{want}"
               end
      deck_report.finding(rule, open_gates.bbox.to_dtype(deck_dbu), 'error', detail)
    end
    deck_report.ran(rule)
  end
end

deck_report.write(deck_report_path)
