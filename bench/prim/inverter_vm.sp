Inverter threshold and delay
.param vdd=3.3
.csparam half={vdd / 2}

vsupply vdd 0 {vdd}

* bias one copy at its own threshold
xbias bias bias vdd 0 tiq_booster

* drive the other into the load
vin in 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xdut in out vdd 0 tiq_booster
cload out 0 20f

.control
set num_threads=1
op
let vm_v = v(bias)
print vm_v

tran 1p 10n 0 5p
meas tran t_phl_s trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1
meas tran t_plh_s trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1
let t_pd_ns = (t_phl_s + t_plh_s) / 2 * 1e9
print t_pd_ns
.endc

.end
