Step response of the bank in 6-bit mode
.csparam half={vdd / 2}
.param lo=0 hi=0 below2=0 above2=0 below32=0 above32=0 below62=0 above62=0

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vr1 r1 0 {vdd}
vr0 r0 0 {vdd}

* Drive vin from an ideal source through 100 ohm. The pre-pass sweeps vsweep, and the steps
* ride on vstep, whose levels are set from the pre-pass before the transient.
vsweep base 0 0
vstep src base pwl(
+ 0 {lo} 2n {lo} 2.1n {hi} 42n {hi} 42.1n {lo}
+ 82n {lo} 82.1n {below2} 102n {below2} 102.1n {above2} 142n {above2} 142.1n {below2}
+ 182n {below2} 182.1n {below32} 202n {below32} 202.1n {above32} 242n {above32} 242.1n {below32}
+ 282n {below32} 282.1n {below62} 302n {below62} 302.1n {above62} 342n {above62} 342.1n {below62} )
rsource src vin 100

xbank vin en r1 r0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 tiq_bank

cl1 t1 0 20f
cl2 t2 0 20f
cl3 t3 0 20f
cl4 t4 0 20f
cl5 t5 0 20f
cl6 t6 0 20f
cl7 t7 0 20f
cl8 t8 0 20f
cl9 t9 0 20f
cl10 t10 0 20f
cl11 t11 0 20f
cl12 t12 0 20f
cl13 t13 0 20f
cl14 t14 0 20f
cl15 t15 0 20f
cl16 t16 0 20f
cl17 t17 0 20f
cl18 t18 0 20f
cl19 t19 0 20f
cl20 t20 0 20f
cl21 t21 0 20f
cl22 t22 0 20f
cl23 t23 0 20f
cl24 t24 0 20f
cl25 t25 0 20f
cl26 t26 0 20f
cl27 t27 0 20f
cl28 t28 0 20f
cl29 t29 0 20f
cl30 t30 0 20f
cl31 t31 0 20f
cl32 t32 0 20f
cl33 t33 0 20f
cl34 t34 0 20f
cl35 t35 0 20f
cl36 t36 0 20f
cl37 t37 0 20f
cl38 t38 0 20f
cl39 t39 0 20f
cl40 t40 0 20f
cl41 t41 0 20f
cl42 t42 0 20f
cl43 t43 0 20f
cl44 t44 0 20f
cl45 t45 0 20f
cl46 t46 0 20f
cl47 t47 0 20f
cl48 t48 0 20f
cl49 t49 0 20f
cl50 t50 0 20f
cl51 t51 0 20f
cl52 t52 0 20f
cl53 t53 0 20f
cl54 t54 0 20f
cl55 t55 0 20f
cl56 t56 0 20f
cl57 t57 0 20f
cl58 t58 0 20f
cl59 t59 0 20f
cl60 t60 0 20f
cl61 t61 0 20f
cl62 t62 0 20f
cl63 t63 0 20f

.control
set num_threads=1
save v(src) v(vin) v(vdd)
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
save v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
save v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36)
save v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48)
save v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60)
save v(t61) v(t62) v(t63)
let failed = 0

* find every transition at 2 mV
dc vsweep 0.6 2.4 2m
let points = length(v(vin))
let k = 1
while k <= 63
  let above = mean(pos(v(t$&k) - half)) * points
  let start = v(t$&k)[0]
  if above > 0 and above < points and start < half
    meas dc vt$&k when v(t$&k)=$&half rise=1
  else
    echo pre-pass error: t$&k does not rise through VDD/2 between 0.6 V and 2.4 V
    let failed = 1
  end
  let k = k + 1
end
if failed = 0
  if vt63 <= vt1
    echo pre-pass error: t63 crosses below t1
    let failed = 1
  end
end

* place the end points half an LSB from their transitions
if failed = 0
  let half_lsb = (vt63 - vt1) / 124
  let level = vt1 - half_lsb
  alterparam lo = $&level
  let level = vt63 + half_lsb
  alterparam hi = $&level
  let level = vt2 - half_lsb
  alterparam below2 = $&level
  let level = vt2 + half_lsb
  alterparam above2 = $&level
  let level = vt32 - half_lsb
  alterparam below32 = $&level
  let level = vt32 + half_lsb
  alterparam above32 = $&level
  let level = vt62 - half_lsb
  alterparam below62 = $&level
  let level = vt62 + half_lsb
  alterparam above62 = $&level
  reset

* run every step in one transient
  tran 100p 382n 0 100p
  write step.raw v(src) v(vin) v(vdd)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
+ v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36)
+ v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48)
+ v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60)
+ v(t61) v(t62) v(t63)
end
.endc

.end
