lode_pad_bidir pad current through power-up and power-down in either order
.csparam vcore={vdd}
.csparam vio={vddio}
.param tslow=100u

* iovdd up 1 to 2 us, down 5 to 6 us, up 8 to 18 us, down 160 to 170 us
vddio iovdd 0 pwl(0 0 1u 0 2u {vddio} 5u {vddio} 6u 0 8u 0 18u {vddio} 160u {vddio} 170u 0)
* vdd up 25 to 26 us, down 28 to 29 us, up from 31 us over tslow, down 140 to 150 us
vdd vdd 0 pwl(0 0 25u 0 26u {vdd} 28u {vdd} 29u 0 31u 0 {31u+tslow} {vdd} 140u {vdd} 150u 0)
vss vss 0 0
vssio iovss 0 0

* up to 30 us the inputs set every shifter wrong: driver and both pulls
* enabled and c2p against the held pad. after that they disable all, until
* the driver is enabled towards the held level for the power-down at 137 us;
* that enable rises over 0.5 us, since with a 0.1 us edge ngspice stops on
* the time step at the oe shifter's flip on the schematic at tt
vwrong wrong 0 pwl(0 1 30u 1 30.1u 0)
vlate late 0 pwl(0 0 137u 0 137.5u 1)
bc2plow c2plow 0 v=v(vdd)*v(wrong)
bc2phigh c2phigh 0 v=v(vdd)*(1-v(wrong))
ben c2p_en 0 v=v(vdd)*max(v(wrong), v(late))
bpu pu_en 0 v=v(vdd)*v(wrong)
bpd pd_en 0 v=v(vdd)*v(wrong)

* one pad held at 0, one at iovdd
vlow padlow 0 0
bhigh padhigh_source 0 v=v(iovdd)
vhigh padhigh padhigh_source 0

xlow padlow c2plow c2p_en pu_en pd_en p2clow iovdd iovss vdd vss lode_pad_bidir
xhigh padhigh c2phigh c2p_en pu_en pd_en p2chigh iovdd iovss vdd vss lode_pad_bidir

* trapezoidal integration rings on the driver gates once the power-on
* control switches them, by about 1 mA in the pad current from step to
* step; gear does not
.option method=gear

.control
set num_threads=1
tran 5n 170u
let ilow = abs(i(vlow))
let ihigh = abs(i(vhigh))
let half = vio / 2

* judged windows: iovdd ramps in 1 us and in 10 us with vdd at 0, vdd
* ramps slowly from 0 with the shifters set wrong, and iovdd ramps down
* after vdd was removed. the shifters are set wrong from 24 to 31 us with
* both supplies up, where the driver drives against each pad
meas tran low_ramp1us max ilow from=0 to=6u
meas tran high_ramp1us max ihigh from=0 to=6u
meas tran low_ramp10us max ilow from=8u to=24u
meas tran high_ramp10us max ihigh from=8u to=24u
meas tran low_vddslow max ilow from=31u to=136u
meas tran high_vddslow max ihigh from=31u to=136u
meas tran low_vddfirst max ilow from=150u to=170u
meas tran high_vddfirst max ihigh from=150u to=170u

* while vdd falls, the power-on control turns the enabled driver off and
* the gate edge couples into the held pad through the output devices' gate
* to drain capacitance. printed, and not judged, since vdd is still there
meas tran low_vddfall max ilow from=138u to=150u
meas tran high_vddfall max ihigh from=138u to=150u

let value = low_ramp1us * 1000
echo "ipeak_low_ramp1us_ma = $&value"
echo "ipeak_ma = $&value"
let value = high_ramp1us * 1000
echo "ipeak_high_ramp1us_ma = $&value"
echo "ipeak_ma = $&value"
let value = low_ramp10us * 1000
echo "ipeak_low_ramp10us_ma = $&value"
echo "ipeak_ma = $&value"
let value = high_ramp10us * 1000
echo "ipeak_high_ramp10us_ma = $&value"
echo "ipeak_ma = $&value"
let value = low_vddslow * 1000
echo "ipeak_low_vddslow_ma = $&value"
echo "ipeak_ma = $&value"
let value = high_vddslow * 1000
echo "ipeak_high_vddslow_ma = $&value"
echo "ipeak_ma = $&value"
let value = low_vddfirst * 1000
echo "ipeak_low_vddfirst_ma = $&value"
echo "ipeak_ma = $&value"
let value = high_vddfirst * 1000
echo "ipeak_high_vddfirst_ma = $&value"
echo "ipeak_ma = $&value"
let value = low_vddfall * 1000
echo "ipeak_low_vddfall_ma = $&value"
let value = high_vddfall * 1000
echo "ipeak_high_vddfall_ma = $&value"


* vdd at which each shifter leaves its wrong state on the slow ramp, and the
* least vdd there with por above VDDIO/2 (vdd + VDDIO at points where it is
* below, so a control that never releases reads above VDDIO)
meas tran flip_c2p_v find v(vdd) when v(xlow.c2p_a)=$&half fall=1 td=31u
meas tran flip_oe_v find v(vdd) when v(xlow.oe_a)=$&half fall=1 td=31u
meas tran flip_pu_v find v(vdd) when v(xlow.pu_a)=$&half fall=1 td=31u
meas tran flip_pd_v find v(vdd) when v(xlow.pd_a)=$&half fall=1 td=31u
let flip_v = max(max(flip_c2p_v, flip_oe_v), max(flip_pu_v, flip_pd_v))
let released = v(xlow.por) gt half
let vdd_released = v(vdd) + vio * (1 - released)
meas tran release_v min vdd_released from=31u to=136u
let release_margin_v = release_v - flip_v
echo "flip_v = $&flip_v"
echo "release_margin_v = $&release_margin_v"
.endc
.end
