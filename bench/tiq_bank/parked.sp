Parked bank current
.include design.inc
.csparam mid={(v_lo + v_hi) / 2}
.csparam high={vdd}

* Step the cases with plain sources: vin at 0 V, mid-range and VDD, each with r1 r0 at 00, 01, 10
* and 11. A case index through behavioural sources failed to converge on the extracted-slice bank
* at ff -40 C.
vsupply vdd 0 {vdd}
vin vin 0 0
ven en 0 0
vr1 r1 0 0
vr0 r0 0 0
xbank vin en r1 r0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 tiq_bank

.control
set num_threads=1
set worst = -1
set worst_vin = 0
set worst_r1 = 0
set worst_r0 = 0

* sweep r0 inside r1 at each input level, and keep the first worst case
foreach level 0 $&mid $&high
  alter vin $level
  dc vr0 0 $&high $&high vr1 0 $&high $&high
  let current = -i(vsupply) * 1e6
  let most = vecmax(current)
  if most > $worst
    let position = vector(length(current))
    let at = vecmin(position + length(current) * (current lt most))
    let r1_level = v(r1)[at] / high
    let r0_level = v(r0)[at] / high
    set worst = "$&most"
    set worst_vin = "$level"
    set worst_r1 = "$&r1_level"
    set worst_r0 = "$&r0_level"
  end
end
echo i_parked_ua = $worst
echo parked_vin_v = $worst_vin
echo parked_r1 = $worst_r1
echo parked_r0 = $worst_r0
.endc

.end
