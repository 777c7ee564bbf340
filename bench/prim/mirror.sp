Current mirror ratio at 10 uA
.param vdd=3.3 iin=10u
.csparam iin={iin}

vsupply vdd 0 {vdd}

* step moves each output 0 V and then 1 V away from its diode, deeper into saturation
vstep step 0 0

* nmos 1:4, out held at in + step
iin_n vdd in_n {iin}
xn in_n out_n 0 mirror_n1x4
en lift_n 0 in_n 0 1
eoff_n hold_n lift_n step 0 1
vsense_n hold_n out_n 0

* pmos 1:4, out held at in - step
iin_p in_p 0 {iin}
xp in_p out_p vdd mirror_p1x4
ep lift_p 0 in_p 0 1
eoff_p lift_p hold_p step 0 1
vsense_p out_p hold_p 0

.control
set num_threads=1
dc vstep 0 1 1
let iout_n = i(vsense_n)
let iout_p = i(vsense_p)
let vin_n = v(in_n)
let vin_p = v(in_p)
let n_vin_v = vin_n[0]
let p_vin_v = vin_p[0]
let n_error_pct = (iout_n[0] / (4 * $&iin) - 1) * 100
let n_error_1v_pct = (iout_n[1] / (4 * $&iin) - 1) * 100
let p_error_pct = (iout_p[0] / (4 * $&iin) - 1) * 100
let p_error_1v_pct = (iout_p[1] / (4 * $&iin) - 1) * 100
print n_vin_v p_vin_v
print n_error_pct n_error_1v_pct p_error_pct p_error_1v_pct
.endc

.end
