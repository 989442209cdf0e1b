lode_pad_bidir reference signal path: c2p to pad on 3 pF, 0.5 nH and 15 pF
.csparam vcore={vdd}
.csparam vio={vddio}
.param half=20n
.param cpad=3p lbond=0.5n cload=15p

vdd vdd 0 {vdd}
vss vss 0 0
vddio iovdd 0 {vddio}
vssio iovss 0 0
vdata c2p 0 pulse(0 {vdd} 10n 0.1n 0.1n {half-0.1n} {2*half})
ven c2p_en 0 {vdd}
vpu pu_en 0 0
vpd pd_en 0 0

xdut pad c2p c2p_en pu_en pd_en p2c iovdd iovss vdd vss lode_pad_bidir
cpad pad 0 {cpad}
lbond pad far {lbond}
cload far 0 {cload}

* trapezoidal integration rings on the bond wire and the driver's gate
* capacitance; gear does not
.option method=gear

.control
set num_threads=1
let ten = vio * 0.1
let ninety = vio * 0.9

* delays from c2p at 0.6 V to pad at 1.65 V, edges from 10 to 90 % of VDDIO
tran 5p 50n
meas tran tpd_rise trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 rise=1
meas tran tpd_fall trig v(c2p) val=0.6 fall=1 targ v(pad) val=1.65 fall=1
meas tran edge_rise trig v(pad) val=$&ten rise=1 targ v(pad) val=$&ninety rise=1
meas tran edge_fall trig v(pad) val=$&ninety fall=1 targ v(pad) val=$&ten fall=1
meas tran pad_high find v(pad) at=29n
meas tran pad_low find v(pad) at=49n
meas tran iovdd_max max i(vddio)
meas tran iovdd_min min i(vddio)
meas tran iovss_max max i(vssio)
meas tran iovss_min min i(vssio)
let tpd_rise_ns = tpd_rise * 1e9
let tpd_fall_ns = tpd_fall * 1e9
let mismatch_ns = abs(tpd_rise - tpd_fall) * 1e9
let edge_rise_ns = edge_rise * 1e9
let edge_fall_ns = edge_fall * 1e9
let edge_ns = max(edge_rise, edge_fall) * 1e9
let swing_v = pad_high - pad_low
let ipeak_iovdd_ma = max(abs(iovdd_max), abs(iovdd_min)) * 1000
let ipeak_iovss_ma = max(abs(iovss_max), abs(iovss_min)) * 1000
let ipeak_ma = max(ipeak_iovdd_ma, ipeak_iovss_ma)
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "mismatch_ns = $&mismatch_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
echo "edge_ns = $&edge_ns"
echo "swing_v = $&swing_v"
echo "ipeak_iovdd_ma = $&ipeak_iovdd_ma"
echo "ipeak_iovss_ma = $&ipeak_iovss_ma"
echo "ipeak_ma = $&ipeak_ma"

* highest rate: c2p toggles with half period mid for four periods, and the
* pad must reach 10 % and 90 % of VDDIO in the last two. mid is bisected
* between lo (swings) and hi (does not). each tran makes a new plot, so the
* search keeps its numbers in shell variables
set ten = $&ten
set ninety = $&ninety
set lo = 20e-9
set hi = 0.5e-9
repeat 8
  let mid = sqrt($lo * $hi)
  set mid = $&mid
  alterparam half = $mid
  reset
  let from = 10e-9 + 4 * $mid
  let stop = 10e-9 + 8 * $mid
  set from = $&from
  set stop = $&stop
  tran 20p $stop
  meas tran swing_min min v(pad) from=$from to=$stop
  meas tran swing_max max v(pad) from=$from to=$stop
  if swing_min le $ten and swing_max ge $ninety
    set lo = $mid
  else
    set hi = $mid
  end
end
let max_rate_mhz = 1e-6 / (2 * $lo)
echo "max_rate_mhz = $&max_rate_mhz"
.endc
.end
