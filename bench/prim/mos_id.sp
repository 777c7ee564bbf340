Drain current and threshold of one hv device
* The cell's own size and polarity (1 for an nmos, -1 for a pmos)
.param polarity=1 mos_w=2u mos_l=1u
.param vdd=3.3
.csparam id_threshold={100n * mos_w / mos_l}
.csparam supply={vdd}

* hold source and body on the rail, drive gate and drain from it
vrail rail 0 {(1 - polarity) / 2 * vdd}
vsweep sweep 0 0
egate g rail sweep 0 {polarity}
vdrain d rail {polarity * vdd}
xdut d g rail rail hvn_w2_l1_f1

.control
set num_threads=1
dc vsweep 0 $&supply 5m
let id = abs(i(vdrain))
let id_sat_ua = id[length(id) - 1] * 1e6
print id_sat_ua
meas dc vt_v when id=$&id_threshold rise=1
.endc

.end
