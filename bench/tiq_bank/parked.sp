Parked bank current
.include design.inc
.param mid={(v_lo + v_hi) / 2}
* Pick one bit of a case number
.func bit(index, weight) {floor(index / weight + 0.1) - 2 * floor(index / (2 * weight) + 0.1)}

* One DC sweep of vcase steps through the twelve cases: vin at 0 V, mid-range and VDD,
* each with r1 r0 at 00, 01, 10 and 11.
vsupply vdd 0 {vdd}
vcase case 0 0
bvin vin 0 v = {v(case) < 3.5 ? 0 : v(case) < 7.5 ? mid : vdd}
ven en 0 0
br1 r1 0 v = {vdd * bit(v(case), 2)}
br0 r0 0 v = {vdd * bit(v(case), 1)}
xbank vin en r1 r0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 tiq_bank

.control
set num_threads=1
dc vcase 0 11 1

* worst case and where it is
let current = -i(vsupply) * 1e6
let i_parked_ua = vecmax(current)
let worst = vecmax((current ge i_parked_ua) * v(case))
let pick = v(case) eq worst
let parked_vin_v = vecmax(pick * v(vin))
let parked_r1 = vecmax(pick * v(r1)) / vecmax(v(vdd))
let parked_r0 = vecmax(pick * v(r0)) / vecmax(v(vdd))
print i_parked_ua parked_vin_v parked_r1 parked_r0
.endc

.end
