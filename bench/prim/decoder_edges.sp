Decoder line edges
.param vdd=3.3
.param low={0.1 * vdd} high={0.9 * vdd} half={vdd / 2}

vsupply vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 1n 100p 100p 14.9n 30n)
vr1 r1 0 {vdd}
vr0 r0 0 {vdd}
vmid vin 0 1.45
xdut en r1 r0 a ab b bb c cb d db vdd 0 tiq_decoder

* load each line with the switches of its group: 7 slices on A, 8 on B, 16 on C and 32 on D
.subckt load1 sel selb vin vdd vss
xs vin vss common sel selb selb vdd vss tiq_selector
.ends
.subckt load8 sel selb vin vdd vss
x1 sel selb vin vdd vss load1
x2 sel selb vin vdd vss load1
x3 sel selb vin vdd vss load1
x4 sel selb vin vdd vss load1
x5 sel selb vin vdd vss load1
x6 sel selb vin vdd vss load1
x7 sel selb vin vdd vss load1
x8 sel selb vin vdd vss load1
.ends
xa1 a ab vin vdd 0 load1
xa2 a ab vin vdd 0 load1
xa3 a ab vin vdd 0 load1
xa4 a ab vin vdd 0 load1
xa5 a ab vin vdd 0 load1
xa6 a ab vin vdd 0 load1
xa7 a ab vin vdd 0 load1
xb b bb vin vdd 0 load8
xc1 c cb vin vdd 0 load8
xc2 c cb vin vdd 0 load8
xd1 d db vin vdd 0 load8
xd2 d db vin vdd 0 load8
xd3 d db vin vdd 0 load8
xd4 d db vin vdd 0 load8

* en rises at 1 ns and falls at 16 ns: every true line follows it and every complement opposes it
.tran 5p 30n
.meas tran a_rise trig v(a) val={low} rise=1 targ v(a) val={high} rise=1
.meas tran a_fall trig v(a) val={high} fall=1 targ v(a) val={low} fall=1
.meas tran ab_fall trig v(ab) val={high} fall=1 targ v(ab) val={low} fall=1
.meas tran ab_rise trig v(ab) val={low} rise=1 targ v(ab) val={high} rise=1
.meas tran b_rise trig v(b) val={low} rise=1 targ v(b) val={high} rise=1
.meas tran b_fall trig v(b) val={high} fall=1 targ v(b) val={low} fall=1
.meas tran bb_fall trig v(bb) val={high} fall=1 targ v(bb) val={low} fall=1
.meas tran bb_rise trig v(bb) val={low} rise=1 targ v(bb) val={high} rise=1
.meas tran c_rise trig v(c) val={low} rise=1 targ v(c) val={high} rise=1
.meas tran c_fall trig v(c) val={high} fall=1 targ v(c) val={low} fall=1
.meas tran cb_fall trig v(cb) val={high} fall=1 targ v(cb) val={low} fall=1
.meas tran cb_rise trig v(cb) val={low} rise=1 targ v(cb) val={high} rise=1
.meas tran d_rise trig v(d) val={low} rise=1 targ v(d) val={high} rise=1
.meas tran d_fall trig v(d) val={high} fall=1 targ v(d) val={low} fall=1
.meas tran db_fall trig v(db) val={high} fall=1 targ v(db) val={low} fall=1
.meas tran db_rise trig v(db) val={low} rise=1 targ v(db) val={high} rise=1
.meas tran edge_max_ns param='1e9 * max(max(max(max(a_rise, a_fall), max(ab_rise, ab_fall)), max(max(b_rise, b_fall), max(bb_rise, bb_fall))), max(max(max(c_rise, c_fall), max(cb_rise, cb_fall)), max(max(d_rise, d_fall), max(db_rise, db_fall))))'

* delay from en to the last line to settle, complement lines included
.meas tran db_delay_fall trig v(en) val={half} rise=1 targ v(db) val={half} fall=1
.meas tran db_delay_rise trig v(en) val={half} fall=1 targ v(db) val={half} rise=1
.meas tran delay_max_ns param='1e9 * max(db_delay_fall, db_delay_rise)'

.control
set num_threads=1
.endc

.end
