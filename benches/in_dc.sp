lode_pad_in receiver thresholds, pad swept up and then down
.csparam vsupply={vddio}
.csparam vcore={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vddio iovdd 0 {vddio}
vssio iovss 0 0
vpad pad 0 0

xdut pad p2c iovdd iovss vdd vss lode_pad_in

.control
set num_threads=1

* each point starts from the last one's solution, so each sweep stays on its own branch
let vstep = vsupply / 3000
dc vpad 0 $&vsupply $&vstep
meas dc vt_rise_v find v(pad) when v(p2c)=$&vcore/2 rise=1
set rise_threshold = $&vt_rise_v
dc vpad $&vsupply 0 -$&vstep
meas dc vt_fall_v find v(pad) when v(p2c)=$&vcore/2 fall=1
let hysteresis_v = $rise_threshold - vt_fall_v
echo "hysteresis_v = $&hysteresis_v"
.endc
.end
