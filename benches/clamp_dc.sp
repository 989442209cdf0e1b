lode_pad_vddio rail clamp leakage and power-up current
.csparam vio={vddio}

vdd vdd 0 {vdd}
vss vss 0 0
vssio iovss 0 0
* the operating point takes the dc value, the transient ramps iovdd from 0
* to the corner's supply in 10 us
vddio iovdd 0 dc {vddio} pwl(0 0 1u 0 11u {vddio} 20u {vddio})

xdut iovdd iovss vdd vss lode_pad_vddio

.control
set num_threads=1

* clamp off at the corner's supplies
op
let leak_ua = -i(vddio) * 1e6
echo "leak_ua = $&leak_ua"

* iovdd current while the rail comes up
tran 10n 20u
let iramp = -i(vddio)
meas tran ramp_peak max iramp from=0 to=20u
let ramp_ma = ramp_peak * 1000
echo "ramp_ma = $&ramp_ma"
.endc
.end
