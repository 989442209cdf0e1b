lode_pad_bidir static drive, leakage and pulls
.csparam vcore={vdd}
.csparam vio={vddio}

vdd vdd 0 {vdd}
vss vss 0 0
vddio iovdd 0 {vddio}
vssio iovss 0 0
vpad pad 0 0.4
vc2p c2p 0 0
ven c2p_en 0 {vdd}
vpu pu_en 0 0
vpd pd_en 0 0

xdut pad c2p c2p_en pu_en pd_en p2c iovdd iovss vdd vss lode_pad_bidir

.control
set num_threads=1

* driver low, pad at VOL
op
let iol_ma = -i(vpad) * 1000
echo "iol_ma = $&iol_ma"

* driver high, pad at VOH
alter vc2p dc = $&vcore
let voh = vio - 0.4
alter vpad dc = $&voh
op
let ioh_ma = i(vpad) * 1000
echo "ioh_ma = $&ioh_ma"

* driver and pulls off, pad at each rail
alter ven dc = 0
alter vpad dc = 0
op
let leak_ua = abs(i(vpad)) * 1e6
echo "leak_ua = $&leak_ua"
let iovdd_quiet_ua = -i(vddio) * 1e6
echo "iovdd_quiet_ua = $&iovdd_quiet_ua"
alter vpad dc = $&vio
op
let leak_ua = abs(i(vpad)) * 1e6
echo "leak_ua = $&leak_ua"

* each pull alone, against the opposite rail
alter vpu dc = $&vcore
alter vpad dc = 0
op
let pull_up_ua = i(vpad) * 1e6
echo "pull_up_ua = $&pull_up_ua"
alter vpu dc = 0
alter vpd dc = $&vcore
alter vpad dc = $&vio
op
let pull_down_ua = -i(vpad) * 1e6
echo "pull_down_ua = $&pull_down_ua"
.endc
.end
