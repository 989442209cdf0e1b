# report lines of a deck: rule, cell, box in um, verdict, detail, tab-separated

class DeckReport
  def initialize(cell, box)
    @cell = cell
    @box = box
    @children = []
    @lines = []
    @counts = Hash.new(0)
  end

  attr_reader :box

  # the top cell names the ran lines, and its children name the findings inside them
  def top(layout, top)
    @cell = top.name
    @box = top.bbox.empty? ? RBA::DBox.new(0, 0, 0, 0) : top.dbbox
    activ = layout.find_layer(1, 0)
    top.each_inst do |instance|
      instance.cell_inst.each_cplx_trans do |trans|
        box = instance.cell.bbox.transformed(trans).to_dtype(layout.dbu)
        activ_box = activ ? instance.cell.bbox(activ).transformed(trans).to_dtype(layout.dbu) : RBA::DBox.new
        @children << [instance.cell.name, box, activ_box]
      end
    end
  end

  # Where child boxes overlap (a bond pad placed over its pad cell), the child
  # whose own Activ box holds the centre is named, since devices sit on Activ.
  def cell_of(box)
    centre = box.center
    holders = @children.select { |_, child_box, _| child_box.contains?(centre) }
    owner = holders.find { |_, _, activ_box| !activ_box.empty? && activ_box.contains?(centre) } || holders.first
    owner ? owner[0] : @cell
  end

  def finding(rule, box, verdict, detail)
    add(rule, cell_of(box), box, verdict, detail)
    @counts[rule] += 1
  end

  def ran(rule)
    add(rule, @cell, @box, 'ran', "#{@counts[rule]} findings")
  end

  def empty?
    @lines.empty?
  end

  def write(path)
    File.write(path, @lines.map { |line| "#{line}\n" }.join)
  end

  private

  def add(rule, cell, box, verdict, detail)
    detail = detail.to_s.gsub(/[\t\r\n]+/, ' ').strip
    raise "#{rule}: cell name '#{cell}' is empty or holds white space" if cell.empty? || cell =~ /\s/
    raise "#{rule}: #{verdict} line without detail" if detail.empty?

    coordinates = format('%.3f %.3f %.3f %.3f', box.left, box.bottom, box.right, box.top)
    @lines << [rule, cell, coordinates, verdict, detail].join("\t")
  end
end
