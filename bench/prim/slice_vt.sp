Slice threshold
.include slice_estimate.inc
.param vdd=3.3
.csparam half={vdd / 2}
.csparam vt_estimate={vt_estimate}

vsupply vdd 0 {vdd}
vin vin 0 1.45
vsel sel 0 {vdd}
vselb selb 0 0
xdut vin sel selb t vdd 0 tiq_slice

.control
set num_threads=1

* find the crossing on the coarse grid
dc vin 0.6 2.4 5m
meas dc vt_coarse_v when v(t)=$&half rise=1

* refine it within 10 mV
let fine_start = vt_coarse_v - 10m
let fine_stop = vt_coarse_v + 10m
dc vin $&fine_start $&fine_stop 0.5m
meas dc vt_v when v(t)=$&half rise=1
let vt_error_mv = (vt_v - vt_estimate) * 1000
print vt_error_mv
.endc

.end
