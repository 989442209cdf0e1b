# klayout -b -r tests/cases/esd_chain_cases.rb -rd out=DIR
#   besides the cases, DIR/sg13g2_IOPadIn.gds holds the kit's input pad cut from sg13g2_io.gds

out = $out or raise 'esd_chain_cases.rb: no output folder given (-rd out=DIR)'
File.directory?(out) or raise "esd_chain_cases.rb: #{out} is no folder"

require_relative 'drawing'

# the clamps are drawn mirrored, the primary with its drain on pad and the
# secondary with its source on pad_int, so that both channel ends are tried
chain = [ptap('iovss'), nmos('ggn', 'pad', 'iovss', 'iovss'), rppd('riso', 'pad', 'pad_int'),
         nmos('cn', 'iovss', 'iovss', 'pad_int'), *inverter('pad_int', 'out')]

# name => devices and options, as write_case in drawing.rb takes them
cases = {
  'chain_complete' => { devices: chain },
  'chain_lv_gate' => { devices: chain[0, 4] + inverter('pad_int', 'out', hv: false) },
  'chain_pad_pulls' => { devices: chain + [pmos('cp', 'pad_int', 'iovdd', 'iovdd', 'iovdd'),
                                            rsil('rdown', 'pad', 'iovss'), rsil('rup', 'pad', 'iovdd')] },
  'chain_channel_from_pad' => { devices: chain + [nmos('pass', 'pad', 'iovdd', 'x'), *inverter('x', 'y', name: 'buf')] },
  'no_primary' => { devices: chain - [chain[1]] },
  'no_rppd' => { devices: [ptap('iovss'), nmos('ggn', 'pad', 'iovss', 'iovss'),
                           nmos('cn', 'pad', 'iovss', 'iovss'), *inverter('pad', 'out')] },
  'no_secondary' => { devices: chain[0, 3] + inverter('pad_int', 'out', hv: false) },
  'wrong_order' => { devices: [ptap('iovss'), pmos('ggp', 'pad', 'iovdd', 'iovdd', 'iovdd'),
                               rppd('riso', 'pad', 'pad_int'), nmos('ggn', 'pad_int', 'iovss', 'iovss'),
                               *inverter('pad_int', 'out')] },
  'primary_gate_on_signal' => { devices: [chain[0], nmos('ggn', 'pad', 'sig', 'iovss'), *chain[2..]] },
  'primary_body_floating' => { devices: chain[1..], body: 'sub!' },
  'primary_body_ptap1' => { devices: [ptap('iovss', ptap1: true), *chain[1..]], body: 'sub!' },
  'two_paths_rsil_after' => { devices: chain[0, 3] + [rsil('rbypass', 'pad', 'pad_int')] + chain[3..] },
  'two_paths_rsil_before' => { devices: chain[0, 2] + [rsil('rbypass', 'pad', 'pad_int')] + chain[2..] },
  'two_paths_rhigh' => { devices: chain[0, 3] + [rhigh('rbypass', 'pad', 'pad_int')] + chain[3..] },
  'two_paths_metal_after' => { devices: chain[0, 3] + [strap('pad', 'pad_int')] + chain[3..] },
  'two_paths_metal_before' => { devices: chain[0, 2] + [strap('pad', 'pad_int')] + chain[2..] },
  'supply_pad' => { devices: [ptap('iovss'), strap('pad', 'iovdd'), *inverter('iovdd', 'y')] },
  'no_pad_pin' => { devices: [ptap('iovss'), *inverter('a', 'y')], ports: %w[a y iovdd iovss] },
  'cdl_other_subckt' => { devices: chain, subckt: 'lode_other' },
  'pad_unlabelled' => { devices: chain, pad_label: :none },
  'pad_label_off_metal' => { devices: chain, pad_label: :off_metal },
  'pad_no_devices' => { devices: [], nets: %w[pad iovss], ports: %w[pad iovss] }
}

cases.each { |name, spec| write_case(out, name, spec) }
write_kit_cells(out, %w[sg13g2_IOPadIn])
