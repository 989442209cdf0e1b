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
grow = (0.18 / layout.dbu).round
cover = resistors.sized(grow)
top.shapes(extblock).insert(cover - region.call(extblock))

# each rhigh, whose body the generator marks with the text rhigh on HeatRes,
# gets GatPoly under its body and nSD over it and its heads, as the kit's
# rhigh has; the marks are removed once used
heatres = layout.find_layer(52, 0)
if heatres
  marks = top.shapes(heatres).each.select { |shape| shape.is_text? && shape.text_string == "rhigh" }
  marks.each do |mark|
    point = RBA::Region.new(RBA::Box.new(mark.text_pos, mark.text_pos).enlarged(1, 1))
    body = bodies.interacting(point)
    body.is_empty? and raise "finish.rb: the rhigh mark at #{mark.text_pos} is on no resistor body"
    top.shapes(gatpoly).insert(body)
    top.shapes(layout.layer(7, 0)).insert((region.call(gatpoly).interacting(body) + body).merged.sized(grow))
    top.shapes(heatres).erase(mark)
  end
end

layout.write(output)
