Bank supply current in 6-bit and 4-bit mode
.include design.inc
.param supply_step=10m
* The 10 mV default gives 90 steps over the 64 LSB of the range at tt, about 0.7 LSB each,
* so the points fall at 45 phases of the LSB. Each slice's current peaks near its own
* threshold, and a step of a whole LSB or half of one would sample a few phases only.

* Split the range into equal steps of at most supply_step, so that both ends are
* sweep points. A range of one point (v_lo = v_hi) gives a single operating point.
.param count={ceil((v_hi - v_lo) / supply_step - 1e-6)}
.csparam count={count}
.csparam v_lo={v_lo}
.csparam v_hi={v_hi}
.csparam supply_step={supply_step}

vsupply vdd 0 {vdd}
vin vin 0 {v_lo}
ven en 0 {vdd}
vr1 r1 0 {vdd}
vr0 r0 0 {vdd}
xbank vin en r1 r0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 tiq_bank

.control
set num_threads=1

* refuse a reversed range
if count < 0
  echo error: the supply range is reversed (v_hi below v_lo)
else
  if count > 0
    let step = (v_hi - v_lo) / count
  else
    let step = supply_step
  end
  set sweep = "$&v_lo $&v_hi $&step"

  * Each figure weights the end points by half, so that it is the mean of the current over
  * a continuous uniform sweep with the current drawn straight between sweep points. The
  * plain mean of the points would read low by a share that grows with the step, since the
  * current is lowest at the ends of the range.

  * 6-bit mode
  dc vin $sweep
  let current = -i(vsupply) * 1000
  let i6_ma = mean(current)
  if count > 0
    let i6_ma = (mean(current) * (count + 1) - (current[0] + current[count]) / 2) / count
  end
  let i6_peak_ma = vecmax(current)
  print i6_ma i6_peak_ma
  set i6 = "$&i6_ma"

  * 4-bit mode
  alter vr1 0
  dc vin $sweep
  let current = -i(vsupply) * 1000
  let i4_ma = mean(current)
  if count > 0
    let i4_ma = (mean(current) * (count + 1) - (current[0] + current[count]) / 2) / count
  end
  let i4_ratio_pct = 100 * i4_ma / $i6
  print i4_ma i4_ratio_pct
end
.endc

.end
