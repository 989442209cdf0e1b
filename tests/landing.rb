# klayout -b -r tests/landing.rb -rd gds=FILE -rd supply=NET -rd pad="X0 Y0 X1 Y1" -rd bands="NET LAYER Y0 Y1;..."
#   prints, for a supply pad, its TopMetal2 strap strips, the cuts of each via
#   layer inside their landing on the supply's bands, and each rail band that
#   its layer leaves uncovered

gds = $gds or raise "landing.rb: no gds given (-rd gds=FILE)"
File.exist?(gds) or raise "landing.rb: #{gds} does not exist"
supply = $supply or raise "landing.rb: no supply given (-rd supply=NET)"
pad = ($pad or raise "landing.rb: no pad pin given (-rd pad=...)").split.map { |value| Float(value) }
pad.size == 4 or raise "landing.rb: pad pin '#{$pad}' is not X0 Y0 X1 Y1"
bands = ($bands or raise "landing.rb: no bands given (-rd bands=...)").split(";").map do |band|
  net, layer, y0, y1 = band.split
  y1 or raise "landing.rb: band '#{band}' is not NET LAYER Y0 Y1"
  [net, layer, Float(y0), Float(y1)]
end

layout = RBA::Layout.new
layout.read(gds)
top = layout.top_cell or raise "landing.rb: #{gds} has no single top cell"
numbers = {"Metal3" => 30, "Metal4" => 50, "Metal5" => 67, "TopMetal1" => 126, "TopMetal2" => 134,
           "Via3" => 49, "Via4" => 66, "TopVia1" => 125, "TopVia2" => 133}
region = lambda do |name|
  index = layout.find_layer(numbers[name], 0)
  index ? RBA::Region.new(top.begin_shapes_rec(index)).merged : RBA::Region.new
end
um = lambda { |value| (value / layout.dbu).round }
width = top.bbox.right

# strips: TopMetal2 of the pad pin, between it and the supply's lowest band
own = bands.select { |net, layer, *| net == supply && layer == "TopMetal1" }
own.empty? and raise "landing.rb: no TopMetal1 band of #{supply}"
lowest = own.map { |band| band[2] }.min
pin = RBA::Region.new(RBA::Box.new(*pad.map { |value| um.call(value) }))
crossing = RBA::Region.new(RBA::Box.new(0, um.call(pad[3] + 0.5), width, um.call(lowest - 0.5)))
strap = region.call("TopMetal2").interacting(pin)
strips = strap & crossing
strips.each { |strip| puts "strip #{'%.3f' % (strip.bbox.width * layout.dbu)}" }

# cuts whose centre lies in the strips' landing on those of the supply's
# bands that the strap's TopMetal2 reaches
landing = RBA::Region.new
strips.each do |strip|
  own.each do |_, _, y0, y1|
    box = RBA::Region.new(RBA::Box.new(strip.bbox.left, um.call(y0), strip.bbox.right, um.call(y1)))
    landing += box unless (box & strap).is_empty?
  end
end
%w[Via3 Via4 TopVia1 TopVia2].each do |via|
  centres = RBA::Region.new
  region.call(via).each { |cut| centres.insert(RBA::Box.new(cut.bbox.center, cut.bbox.center).enlarged(1, 1)) }
  puts "#{via} #{centres.inside(landing).count}"
end

# rail bands on Metal3 to TopMetal1 covered edge to edge
bands.each do |net, layer, y0, y1|
  next if layer == "TopMetal2"
  band = RBA::Region.new(RBA::Box.new(0, um.call(y0), width, um.call(y1)))
  uncovered = band - region.call(layer)
  uncovered.is_empty? or puts "uncovered #{net} #{layer} #{y0} #{y1} #{uncovered.area * layout.dbu**2}"
end
puts "landing done"
