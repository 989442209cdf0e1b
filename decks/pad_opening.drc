# %include report.rb

deck = 'pad_opening'

layers = {
  activ: [1, 0],
  gatpoly: [5, 0],
  passiv: [9, 0],
  psd: [14, 0],
  nwell: [31, 0],
  topmetal2: [134, 0]
}
bond_pad_side = 40.0

# run values
{ 'input' => $input, 'report' => $report, 'pad_pins' => $pad_pins }.each do |name, value|
  raise "#{deck}: -rd #{name} is required" if value.nil? || (value.empty? && name != 'pad_pins')
end
pad_pins = $pad_pins.split(',').map(&:strip).reject(&:empty?)
File.delete($report) if File.exist?($report)

# layout and top cell
# An unreadable layout or one without exactly one top cell stops the deck here,
# so it exits nonzero and leaves no report.
layout = RBA::Layout.new
begin
  layout.read($input)
rescue StandardError => e
  raise "#{deck}: cannot read #{$input}: #{e.message}"
end
top_cells = layout.top_cells
raise "#{deck}: #{$input} has #{top_cells.size} top cells, not one" unless top_cells.size == 1

top = top_cells.first
dbu = layout.dbu
report = DeckReport.new(top.name, RBA::DBox.new)
report.top(layout, top)

flat
verbose(false)
source(top)

errors = lambda do |rule, layer, detail|
  polygons = layer.data.merged.each.sort_by do |polygon|
    [polygon.bbox.bottom, polygon.bbox.left, polygon.bbox.top, polygon.bbox.right]
  end
  polygons.each do |polygon|
    text = detail.respond_to?(:call) ? detail.call(polygon) : detail
    report.finding(rule, polygon.bbox.to_dtype(dbu), 'error', text)
  end
end

passiv = input(*layers[:passiv])

# pad_opening.inputs
# A square of exactly bond_pad_side vanishes when it is sized by half its side, so
# TopMetal2 is doubled in scale and sized by one database unit less than that.
rule = "#{deck}.inputs"
topmetal2 = input(*layers[:topmetal2]).scaled(2).merged
bond_pads = topmetal2.interacting(topmetal2.sized(-(bond_pad_side.um - 1.dbu)))
pad_boxes = bond_pads.data.each.map { |polygon| polygon.bbox.to_dtype(dbu / 2) }
topmetal2.forget
bond_pads.forget

labels = []
shapes = RBA::RecursiveShapeIterator.new(layout, top, layout.layer_indexes)
shapes.shape_flags = RBA::Shapes::STexts
until shapes.at_end?
  text = shapes.shape.text.transformed(shapes.trans)
  labels << text if pad_pins.include?(text.string)
  shapes.next
end

blocked = passiv.is_empty? && !(pad_boxes.empty? && labels.empty?)
if blocked
  marks = pad_boxes.empty? ? labels.map { |text| text.bbox.to_dtype(dbu) } : pad_boxes
  box = marks.reduce(RBA::DBox.new) { |sum, mark| sum + mark }
  found = []
  found << "#{pad_boxes.size} bond #{pad_boxes.size == 1 ? 'pad' : 'pads'}" unless pad_boxes.empty?
  found << "pad pin label #{labels.map(&:string).uniq.join(',')}" unless labels.empty?
  detail = "no Passiv #{layers[:passiv].join('/')} in a layout with #{found.join(' and ')}"
  report.finding(rule, box, 'not_run', detail)
end
report.ran(rule)

unless blocked
  # derivations under the opening
  activ = input(*layers[:activ]) & passiv
  gate = activ & input(*layers[:gatpoly])
  psd = input(*layers[:psd])
  nwell = input(*layers[:nwell])
  ptap = (activ & psd) - nwell - gate
  ntap = (activ & nwell) - psd - gate
  tap = (ptap + ntap).merged
  psd.forget
  nwell.forget

  # pad_opening.activ
  rule = "#{deck}.activ"
  diffusion = activ - gate - tap
  errors.call(rule, diffusion, 'Activ that is neither gate nor tap under Passiv')
  report.ran(rule)
  diffusion.forget
  activ.forget

  # pad_opening.gate
  rule = "#{deck}.gate"
  errors.call(rule, gate, 'gate (GatPoly over Activ) under Passiv')
  report.ran(rule)
  gate.forget

  # pad_opening.tap
  rule = "#{deck}.tap"
  kind = lambda do |polygon|
    shape = RBA::Region.new(polygon)
    names = { 'ptap' => ptap, 'ntap' => ntap }.reject { |_, layer| layer.data.interacting(shape).is_empty? }.keys
    "#{names.join(' and ')} under Passiv"
  end
  errors.call(rule, tap, kind)
  report.ran(rule)
  tap.forget
  ptap.forget
  ntap.forget
end

report.write($report)
