Transfer of the bank in 6-bit mode
.csparam half={vdd / 2}

vsupply vdd 0 {vdd}
vin vin 0 1.45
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
let failed = 0

* Each meas below runs only where the output starts below VDD/2 and the count of points above
* VDD/2 shows a crossing, so that an output that never rises through VDD/2 (a falling output
* included) prints a line of its own and no failed measure voids the run.

* find the end thresholds on the coarse grid
dc vin 0.6 2.4 5m
let points = length(v(vin))
foreach output 1 63
  let above = mean(pos(v(t$output) - half)) * points
  let start = v(t$output)[0]
  if above > 0 and above < points and start < half
    meas dc coarse$output when v(t$output)=$&half rise=1
  else
    echo window error: t$output does not cross between 0.6 V and 2.4 V
    let failed = 1
  end
end
if failed = 0
  if coarse63 <= coarse1
    echo window error: t63 crosses below t1 in the coarse sweep
    let failed = 1
  end
end

* read every output on the fine grid, from 4 LSB below VT_1 to 4 LSB above VT_63
if failed = 0
  let lsb = (coarse63 - coarse1) / 62
  let edge = coarse1 - 4 * lsb
  set start = $&edge
  let edge = coarse63 + 4 * lsb
  set stop = $&edge
  dc vin $start $stop 0.5m
  let points = length(v(vin))
  let k = 1
  while k <= 63
    let above = mean(pos(v(t$&k) - half)) * points
    let start = v(t$&k)[0]
    if above > 0 and above < points and start < half
      meas dc vt$&k when v(t$&k)=$&half rise=1
    else
      echo vt$&k never crosses between $start V and $stop V
    end
    let k = k + 1
  end
end
.endc

.end
