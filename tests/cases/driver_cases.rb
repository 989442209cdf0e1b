# klayout -b -r tests/cases/driver_cases.rb -rd out=DIR
#   the cases of the driver_gates and tap_rings decks; besides them, DIR holds
#   the kit's sg13g2_IOPadTriOut4mA and sg13g2_IOPadOut4mA cut from sg13g2_io.gds

out = $out or raise 'driver_cases.rb: no output folder given (-rd out=DIR)'
File.directory?(out) or raise "driver_cases.rb: #{out} is no folder"

require_relative 'drawing'

# output devices are 6 um wide, above the 4 um of spec/limits.tcl
def out_p(gate, w: 6.0, well: true)
  pmos('outp', 'pad', gate, 'iovdd', 'iovdd', w: w, well: well)
end

def out_n(gate, w: 6.0)
  nmos('outn', 'pad', gate, 'iovss', w: w)
end

def chain(input, output, name)
  [*inverter(input, "#{name}_1", name: "#{name}1"), *inverter("#{name}_1", output, name: "#{name}2")]
end

# a NAND of c2p and c2p_en, and a NOR of c2p and its complement, each
# followed by two inverters to its output gate
nand_side = [*nand2('c2p', 'c2p_en', 'dec_p', 'nd'), *chain('dec_p', 'ngate_p', 'gp')]
nor_side = [*inverter('c2p_en', 'en_n', name: 'en'), *nor2('c2p', 'en_n', 'dec_n', 'nr'), *chain('dec_n', 'ngate_n', 'gn')]
three_state = [ptap('iovss'), *nand_side, *nor_side, out_p('ngate_p'), out_n('ngate_n')]
tristate_ports = %w[pad c2p c2p_en iovdd iovss]

# a pull-up on the pad, enabled through an inverter from pu_en
def pull(width)
  [*inverter('pu_en', 'pu_g', name: 'pg'), pmos('pull', 'pad', 'pu_g', 'iovdd', 'iovdd', w: width)]
end

driver = {
  'three_state' => { devices: three_state, ports: tristate_ports },
  'tied_inverter' => { devices: [ptap('iovss'), *nand_side, *inverter('ngate_p', 'ngate_n', name: 'tie'),
                                 out_p('ngate_p'), out_n('ngate_n')], ports: tristate_ports },
  'gates_joined' => { devices: [ptap('iovss'), *nand_side, out_p('ngate_p'), out_n('ngate_p')], ports: tristate_ports },
  'no_oe' => { devices: [ptap('iovss'), *chain('c2p', 'ngate_p', 'gp'), *chain('c2p', 'ngate_n', 'gn'),
                         *inverter('c2p_en', 'en_n', name: 'en'), out_p('ngate_p'), out_n('ngate_n')],
               ports: tristate_ports },
  'pull_at_width' => { devices: three_state + pull(4.0), ports: tristate_ports + %w[pu_en] },
  'pull_past_width' => { devices: three_state + pull(4.001), ports: tristate_ports + %w[pu_en] },
  'open_drain' => { devices: [ptap('iovss'), *chain('c2p', 'ngate_n', 'gn'), out_n('ngate_n')],
                    ports: %w[pad c2p iovdd iovss] },
  'output_only' => { devices: [ptap('iovss'), *chain('c2p', 'ngate_p', 'gp'), *chain('c2p', 'ngate_n', 'gn'),
                               out_p('ngate_p'), out_n('ngate_n')], ports: %w[pad c2p iovdd iovss] },
  'driver_other_subckt' => { devices: three_state, ports: tristate_ports, subckt: 'lode_other' }
}

# one output device of each kind, its gate on a port, in the rings named
def tap_case(nmos_ring, pmos_ring)
  { devices: [nmos_ring, pmos_ring], ports: %w[pad gn gp iovdd iovss] }
end
closed_n = ring(out_n('gn'), net: 'iovss')
closed_p = ring(out_p('gp', well: false), tap: :n, net: 'iovdd')

rings = {
  'ring_closed' => tap_case(closed_n, closed_p),
  'ring_gap' => tap_case(ring(out_n('gn'), net: 'iovss', gap: 1), closed_p),
  'ring_gap_pmos' => tap_case(closed_n, ring(out_p('gp', well: false), tap: :n, net: 'iovdd', gap: 1)),
  'ring_floating' => tap_case(ring(out_n('gn')), closed_p),
  'ring_floating_pmos' => tap_case(closed_n, ring(out_p('gp', well: false), tap: :n)),
  'ring_wrong_rail' => tap_case(ring(out_n('gn'), net: 'vss'), closed_p).merge(ports: %w[pad gn gp iovdd iovss vss]),
  'device_outside' => { devices: [ring(nil, net: 'iovss'), out_n('gn'), closed_p], ports: %w[pad gn gp iovdd iovss] },
  'nested_outer_tied' => tap_case(ring(ring(out_n('gn')), net: 'iovss'), closed_p),
  'nested_inner_tied' => tap_case(ring(ring(out_n('gn'), net: 'iovss')), closed_p),
  'ring_pull' => { devices: [ring(nmos('pull', 'pad', 'gn', 'iovss', w: 4.0), net: 'iovss'), closed_p],
                   ports: %w[pad gn gp iovdd iovss] },
  'ring_other_subckt' => tap_case(closed_n, closed_p).merge(subckt: 'lode_other')
}

driver.merge(rings).each { |name, spec| write_case(out, name, spec) }
write_kit_cells(out, %w[sg13g2_IOPadTriOut4mA sg13g2_IOPadOut4mA])
