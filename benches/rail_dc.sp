lode_pad_vss rail currents at the corner's supplies

* each cell sits on rails of its own, so that its currents are read apart
* from every other cell's; a cell joins as four sources and an instance,
* and its tag in the list below
vio_pad_vss iovdd_pad_vss 0 {vddio}
vios_pad_vss iovss_pad_vss 0 0
vdd_pad_vss vdd_pad_vss 0 {vdd}
vss_pad_vss vss_pad_vss 0 0
xpad_vss iovdd_pad_vss iovss_pad_vss vdd_pad_vss vss_pad_vss lode_pad_vss

.control
set num_threads=1
op

* every rail's current, and the largest of each cell's as rail_na
foreach cell pad_vss
  let iovdd_na = abs(i(vio_$cell)) * 1e9
  let iovss_na = abs(i(vios_$cell)) * 1e9
  let vdd_na = abs(i(vdd_$cell)) * 1e9
  let vss_na = abs(i(vss_$cell)) * 1e9
  echo "{$cell}_iovdd_na = $&iovdd_na"
  echo "{$cell}_iovss_na = $&iovss_na"
  echo "{$cell}_vdd_na = $&vdd_na"
  echo "{$cell}_vss_na = $&vss_na"
  compose rails values $&iovdd_na $&iovss_na $&vdd_na $&vss_na
  let rail_na = vecmax(rails)
  echo "rail_na = $&rail_na"
end
.endc
.end
