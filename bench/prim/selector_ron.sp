Selector on-resistance
.param vdd=3.3

vsupply vdd 0 {vdd}
von_a on_a 0 {vdd}
voff_a off_a 0 0
von_b on_b 0 0
vin_b in_b 0 0
vin in_a 0 1.0
* The 1 mV source across side A sets the test current, so no solver tolerance enters the reading.
vtest common in_a 1m
xdut in_a in_b common on_a off_a on_b vdd 0 tiq_selector

.control
set num_threads=1
dc vin 1.0 1.9 10m
let ron = 1m / (-i(vtest))
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
.endc

.end
