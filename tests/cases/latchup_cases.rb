require 'fileutils'
require_relative 'boxes'

raise 'latchup_cases: -rd out is required' if $out.nil? || $out.empty?

UM = 1000

# ptap: pSD Activ 1 um wide and 10 um high with its left edge at x
def ptap(cell, x)
  draw(cell, :activ, x, 0, x + UM, 10 * UM)
  draw(cell, :psd, x, 0, x + UM, 10 * UM)
end

# N+ Activ from x0 to x1, beside a ptap
def nactiv(cell, x0, x1)
  draw(cell, :activ, x0, 0, x1, 10 * UM)
end

# cases of tests/latchup.test, each a cell of its own; the distances are
# those of N+ Activ's far edge from the ptap's near edge
CASES = {
  'within' => ->(cell) { ptap(cell, 0); nactiv(cell, 1500, 20_950) },
  'past' => ->(cell) { ptap(cell, 0); nactiv(cell, 1500, 21_050) },
  'far_left' => lambda do |cell|
    ptap(cell, 30 * UM)
    nactiv(cell, 5 * UM, 29 * UM)
    nactiv(cell, 32 * UM, 41 * UM)
  end,
  'far_right' => lambda do |cell|
    ptap(cell, 30 * UM)
    nactiv(cell, 20 * UM, 29 * UM)
    nactiv(cell, 32 * UM, 56 * UM)
  end,
  'nwell' => lambda do |cell|
    ptap(cell, 0)
    nactiv(cell, 1500, 30 * UM)
    draw(cell, :nwell, 16 * UM, -UM, 31 * UM, 11 * UM)
  end,
  'no_ptap' => ->(cell) { nactiv(cell, 0, 5 * UM) },
  'no_nactiv' => ->(cell) { ptap(cell, 0) }
}.freeze

write_cases('latchup_cases', CASES, $out)
