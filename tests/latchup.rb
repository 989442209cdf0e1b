# klayout -b -r tests/latchup.rb -rd gds="FILE ..." -rd rules=JSON
#   prints, for the top cell of each GDS, the pieces of N+ Activ in PWell that
#   lie farther than LU_b of the kit's rule values from every ptap, and the
#   farthest part. The kit's own LU.b flags only a shape that no sized ptap
#   touches, and this holds each part of a shape to the rule.

require 'json'

files = ($gds or raise "latchup.rb: no gds given (-rd gds=FILE)").split
files.empty? and raise 'latchup.rb: no gds given (-rd gds=FILE)'
rules = $rules or raise "latchup.rb: no rule values given (-rd rules=JSON)"
File.exist?(rules) or raise "latchup.rb: #{rules} does not exist"
rule = JSON.parse(File.read(rules)).dig('drc_rules', 'LU_b')
rule.is_a?(Numeric) && rule.positive? or raise "latchup.rb: #{rules} has no LU_b above 0 under drc_rules"
puts format('rule %.2f', rule)

files.each do |gds|
  File.exist?(gds) or raise "latchup.rb: #{gds} does not exist"
  layout = RBA::Layout.new
  layout.read(gds)
  layout.top_cells.size == 1 or raise "latchup.rb: #{gds} has #{layout.top_cells.size} top cells, not one"
  top = layout.top_cell
  region = lambda do |layer, datatype|
    index = layout.find_layer(layer, datatype)
    index ? RBA::Region.new(top.begin_shapes_rec(index)).merged : RBA::Region.new
  end
  um = ->(value) { (value / layout.dbu).round }

  # the kit's derivations (ihp-sg13g2.drc): PWell is the chip less PWell:block,
  # NWell and the edge of digisub, N+ Activ is Activ outside pSD and nSD:block
  activ = region.call(1, 0)
  psd = region.call(14, 0)
  digisub = region.call(60, 0)
  edge = [um.call(0.001), 1].max
  pwell = RBA::Region.new(top.bbox) - region.call(46, 21) - region.call(31, 0) - (digisub - digisub.sized(-edge))
  nact_fet = (activ - (psd + region.call(7, 21))) & pwell
  ptap = (activ & psd) & pwell

  # distances by sizing with octagon corners, as the kit's LU.b takes them
  octagon = 1
  far = nact_fet - ptap.sized(um.call(rule), octagon)
  puts "cell #{top.name}"
  far.each { |piece| puts "far #{piece.bbox.to_dtype(layout.dbu)}" }

  # the farthest part, to within 0.01 um, by halving the sizing 16 times
  # between 0 and the cell's diagonal
  if nact_fet.is_empty?
    puts 'farthest none'
  elsif ptap.is_empty?
    puts 'farthest no_ptap'
  else
    low = 0
    high = Math.hypot(top.bbox.width, top.bbox.height).ceil
    16.times do
      middle = (low + high) / 2
      (nact_fet - ptap.sized(middle, octagon)).is_empty? ? high = middle : low = middle
    end
    high - low <= um.call(0.01) or raise "latchup.rb: the farthest part lies between #{low} and #{high} dbu"
    puts format('farthest %.2f', high * layout.dbu)
  end
end
puts 'latchup done'
