# klayout -b -r layout/finish.rb -rd input=IN.gds -rd output=OUT.gds

input = $input or raise "finish.rb: no input given (-rd input=FILE)"
output = $output or raise "finish.rb: no output given (-rd output=FILE)"
File.exist?(input) or raise "finish.rb: #{input} does not exist"

layout = RBA::Layout.new
layout.read(input)
top = layout.top_cell or raise "finish.rb: #{input} has no single top cell"

gatpoly = layout.layer(5, 0)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)

# rppd and rhigh bodies, which magic writes without EXTBlock
region = lambda { |index| RBA::Region.new(top.begin_shapes_rec(index)).merged }
bodies = region.call(polyres) & region.call(psd) & region.call(salblock)
resistors = (region.call(gatpoly).interacting(bodies) + bodies).merged

# EXTBlock over each resistor and its heads, as wide as the pSD that magic grows
cover = resistors.sized((0.18 / layout.dbu).round)
top.shapes(extblock).insert(cover - region.call(extblock))

layout.write(output)
