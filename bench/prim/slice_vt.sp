Slice thresholds
.include slice_targets.inc
.param vdd=3.3
.csparam half={vdd / 2}
.csparam target1={target1}
.csparam target32={target32}
.csparam target63={target63}
.csparam sized1={sized1}
.csparam sized32={sized32}
.csparam sized63={sized63}

vsupply vdd 0 {vdd}
vin vin 0 1.45
vsel sel 0 {vdd}
vselb selb 0 0
xlow vin sel selb t1 vdd 0 tiq_slice1
xmid vin sel selb t32 vdd 0 tiq_slice32
xhigh vin sel selb t63 vdd 0 tiq_slice63

.control
set num_threads=1

* find each crossing on the coarse grid, and keep its window in variables because each sweep
* starts a plot of its own
dc vin 0.6 2.4 5m
meas dc coarse1 when v(t1)=$&half rise=1
meas dc coarse32 when v(t32)=$&half rise=1
meas dc coarse63 when v(t63)=$&half rise=1
let edge = coarse1 - 5m
set start1 = $&edge
let edge = coarse1 + 5m
set stop1 = $&edge
let edge = coarse32 - 5m
set start32 = $&edge
let edge = coarse32 + 5m
set stop32 = $&edge
let edge = coarse63 - 5m
set start63 = $&edge
let edge = coarse63 + 5m
set stop63 = $&edge

* read each within 5 mV in 10 uV steps, where the output swings within one step, and compare
* it with its target and with the sizer's own reading
dc vin $start1 $stop1 10u
meas dc vt1_v when v(t1)=$&half rise=1
let vt1_error_mv = (vt1_v - target1) * 1000
let vt1_sized_mv = (vt1_v - sized1) * 1000
print vt1_error_mv vt1_sized_mv

dc vin $start32 $stop32 10u
meas dc vt32_v when v(t32)=$&half rise=1
let vt32_error_mv = (vt32_v - target32) * 1000
let vt32_sized_mv = (vt32_v - sized32) * 1000
print vt32_error_mv vt32_sized_mv

dc vin $start63 $stop63 10u
meas dc vt63_v when v(t63)=$&half rise=1
let vt63_error_mv = (vt63_v - target63) * 1000
let vt63_sized_mv = (vt63_v - sized63) * 1000
print vt63_error_mv vt63_sized_mv
.endc

.end
