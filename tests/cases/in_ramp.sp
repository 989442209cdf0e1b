lode_pad_in receiver thresholds from a slow transient ramp of pad, up and then down

vdd vdd 0 {vdd}
vss vss 0 0
vddio iovdd 0 {vddio}
vssio iovss 0 0
vpad pad 0 pwl(0 0 100u {vddio} 200u 0)

xdut pad p2c iovdd iovss vdd vss lode_pad_in

.tran 10n 200u 0 20n
.measure tran vt_rise_v find v(pad) when v(p2c)={vdd/2} rise=1
.measure tran vt_fall_v find v(pad) when v(p2c)={vdd/2} fall=1
.end
