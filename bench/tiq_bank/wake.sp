Wake-up of the bank
.csparam half={vdd / 2}
.param asleep={vdd} centre2=0 centre32=0 centre62=0
.param low1=0 low2=0 low3=0 low31=0 low32=0 low33=0 low61=0 low62=0 low63=0 pitch=0

vsupply vdd 0 {vdd}
* Hold en high for the threshold reading. The transient then wakes the bank at each code
* centre first by en in 6-bit mode, then by r1 r0 from 3-bit to 6-bit mode with en high.
* Each wake-up has a window of 40 ns. A wake-up by en follows 5 ns parked; one by r1 r0 follows
* 10 ns in 3-bit mode, because parking the other groups pulls vin down through the source and the
* active outputs near vin recover in about 5 ns at ss 85 C. settle.py checks that every output
* has settled before each edge.
ven en 0 pwl(
+ 0 {asleep} 2n {asleep} 2.1n {vdd} 92n {vdd} 92.1n 0
+ 97n 0 97.1n {vdd} 187n {vdd} 187.1n 0 192n 0 192.1n {vdd} )
vr1 r1 0 pwl(
+ 0 {vdd} 42n {vdd} 42.1n 0 52n 0 52.1n {vdd}
+ 137n {vdd} 137.1n 0 147n 0 147.1n {vdd} 232n {vdd} 232.1n 0
+ 242n 0 242.1n {vdd} )
vr0 r0 0 pwl(
+ 0 {vdd} 42n {vdd} 42.1n 0 52n 0 52.1n {vdd}
+ 137n {vdd} 137.1n 0 147n 0 147.1n {vdd} 232n {vdd} 232.1n 0
+ 242n 0 242.1n {vdd} )

* Drive vin from an ideal source through 100 ohm. The coarse sweep moves vsweep, and each list
* sweep moves vindex through bpoints, which holds nine points inside each threshold's bracket.
* A DC point that lands far from the last one across many transitions can fail to converge
* (it took source stepping on the extracted-slice bank), so each bracket is entered from one
* bracket width below, and seven points bridge each gap between the three groups. Each list
* sweep starts at 0.6 V, as the coarse sweep does. Both sources add nothing in the transient,
* where vindex sits at 0.
vindex index 0 0
bpoints listed 0 v = pwl(v(index), 0, 0,
+ 1, 0.6,
+ 2, {low1 - 10 * pitch}, 3, {low1 + pitch}, 4, {low1 + 2 * pitch}, 5, {low1 + 3 * pitch}, 6, {low1 + 4 * pitch},
+ 7, {low1 + 5 * pitch}, 8, {low1 + 6 * pitch}, 9, {low1 + 7 * pitch}, 10, {low1 + 8 * pitch}, 11, {low1 + 9 * pitch},
+ 12, {low2 - 10 * pitch}, 13, {low2 + pitch}, 14, {low2 + 2 * pitch}, 15, {low2 + 3 * pitch}, 16, {low2 + 4 * pitch},
+ 17, {low2 + 5 * pitch}, 18, {low2 + 6 * pitch}, 19, {low2 + 7 * pitch}, 20, {low2 + 8 * pitch}, 21, {low2 + 9 * pitch},
+ 22, {low3 - 10 * pitch}, 23, {low3 + pitch}, 24, {low3 + 2 * pitch}, 25, {low3 + 3 * pitch}, 26, {low3 + 4 * pitch},
+ 27, {low3 + 5 * pitch}, 28, {low3 + 6 * pitch}, 29, {low3 + 7 * pitch}, 30, {low3 + 8 * pitch}, 31, {low3 + 9 * pitch},
+ 32, {low3 + (low31 - low3) * 1 / 8}, 33, {low3 + (low31 - low3) * 2 / 8}, 34, {low3 + (low31 - low3) * 3 / 8}, 35, {low3 + (low31 - low3) * 4 / 8},
+ 36, {low3 + (low31 - low3) * 5 / 8}, 37, {low3 + (low31 - low3) * 6 / 8}, 38, {low3 + (low31 - low3) * 7 / 8},
+ 39, {low31 - 10 * pitch}, 40, {low31 + pitch}, 41, {low31 + 2 * pitch}, 42, {low31 + 3 * pitch}, 43, {low31 + 4 * pitch},
+ 44, {low31 + 5 * pitch}, 45, {low31 + 6 * pitch}, 46, {low31 + 7 * pitch}, 47, {low31 + 8 * pitch}, 48, {low31 + 9 * pitch},
+ 49, {low32 - 10 * pitch}, 50, {low32 + pitch}, 51, {low32 + 2 * pitch}, 52, {low32 + 3 * pitch}, 53, {low32 + 4 * pitch},
+ 54, {low32 + 5 * pitch}, 55, {low32 + 6 * pitch}, 56, {low32 + 7 * pitch}, 57, {low32 + 8 * pitch}, 58, {low32 + 9 * pitch},
+ 59, {low33 - 10 * pitch}, 60, {low33 + pitch}, 61, {low33 + 2 * pitch}, 62, {low33 + 3 * pitch}, 63, {low33 + 4 * pitch},
+ 64, {low33 + 5 * pitch}, 65, {low33 + 6 * pitch}, 66, {low33 + 7 * pitch}, 67, {low33 + 8 * pitch}, 68, {low33 + 9 * pitch},
+ 69, {low33 + (low61 - low33) * 1 / 8}, 70, {low33 + (low61 - low33) * 2 / 8}, 71, {low33 + (low61 - low33) * 3 / 8}, 72, {low33 + (low61 - low33) * 4 / 8},
+ 73, {low33 + (low61 - low33) * 5 / 8}, 74, {low33 + (low61 - low33) * 6 / 8}, 75, {low33 + (low61 - low33) * 7 / 8},
+ 76, {low61 - 10 * pitch}, 77, {low61 + pitch}, 78, {low61 + 2 * pitch}, 79, {low61 + 3 * pitch}, 80, {low61 + 4 * pitch},
+ 81, {low61 + 5 * pitch}, 82, {low61 + 6 * pitch}, 83, {low61 + 7 * pitch}, 84, {low61 + 8 * pitch}, 85, {low61 + 9 * pitch},
+ 86, {low62 - 10 * pitch}, 87, {low62 + pitch}, 88, {low62 + 2 * pitch}, 89, {low62 + 3 * pitch}, 90, {low62 + 4 * pitch},
+ 91, {low62 + 5 * pitch}, 92, {low62 + 6 * pitch}, 93, {low62 + 7 * pitch}, 94, {low62 + 8 * pitch}, 95, {low62 + 9 * pitch},
+ 96, {low63 - 10 * pitch}, 97, {low63 + pitch}, 98, {low63 + 2 * pitch}, 99, {low63 + 3 * pitch}, 100, {low63 + 4 * pitch},
+ 101, {low63 + 5 * pitch}, 102, {low63 + 6 * pitch}, 103, {low63 + 7 * pitch}, 104, {low63 + 8 * pitch}, 105, {low63 + 9 * pitch})
vsweep base listed 0
* Move vin to the next centre as en parks the bank
vstep src base pwl(
+ 0 {centre2} 92n {centre2} 92.1n {centre32} 187n {centre32} 187.1n {centre62} )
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
save v(src) v(vin) v(vdd) v(en) v(r1) v(r0)
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
save v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
save v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36)
save v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48)
save v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60)
save v(t61) v(t62) v(t63)

* Keep the search state in the constant plot, which every later analysis can read
setplot const
let failed = 0
let coarse_step = 5e-3
let pitch = coarse_step / 10
let low = vector(9)

* bracket every output on the coarse grid
dc vsweep 0.6 2.4 $&coarse_step
let points = length(v(vin))
let position = vector(points)
let k = 1
while k <= 63
  let below = 1 - pos(v(t$&k) - half)
  let count = floor(mean(below) * points + 0.5)
  let spread = mean(below * position) * points - count * (count - 1) / 2
  if count > 0 and count < points and abs(spread) < 0.5
    meas dc coarse$&k when v(t$&k)=$&half rise=1
  else
    echo threshold error: t$&k does not rise once through VDD/2 between 0.6 V and 2.4 V
    let failed = 1
  end
  let k = k + 1
end
echo coarse_bound = $&coarse_step
if failed = 0
  let slot = 0
  foreach k 1 2 3 31 32 33 61 62 63
    let count = floor(mean(1 - pos(v(t$k) - half)) * points + 0.5)
    let low[slot] = v(vin)[count - 1]
    let slot = slot + 1
  end
end

* Split each of the nine brackets in ten per pass, down to 50 uV. alterparam keeps six digits,
* which hold every point of this grid exactly.
foreach pass 1 2
  if failed = 0
    let slot = 0
    foreach k 1 2 3 31 32 33 61 62 63
      let edge = low[slot]
      alterparam low$k = $&edge
      let slot = slot + 1
    end
    alterparam pitch = $&pitch
    reset
    dc vindex 1 105 1
    let slot = 0
    foreach k 1 2 3 31 32 33 61 62 63
      let first = 10 * slot + 2 + 7 * floor(slot / 3)
      let inner = v(t$k)[first, first + 8]
      let below = 1 - pos(inner - half)
      let count = floor(mean(below) * 9 + 0.5)
      let spread = mean(below * vector(9)) * 9 - count * (count - 1) / 2
      if abs(spread) < 0.5
        let low[slot] = low[slot] + count * pitch
* Take the bracket's middle, because an output that switches within a few uV makes any
* interpolation inside the bracket no better than the middle
        let vt$k = low[slot] + pitch / 2
        let bound$k = pitch / 2
      else
        let from = low[slot]
        let to = low[slot] + 10 * pitch
        echo threshold error: t$k does not rise once between $&from V and $&to V
        let failed = 1
      end
      let slot = slot + 1
    end
    let pitch = pitch / 10
  end
end
if failed = 0
  foreach k 1 2 3 31 32 33 61 62 63
    print vt$k bound$k
  end
  if vt63 <= vt1
    echo threshold error: t63 crosses below t1
    let failed = 1
  end
end

* Check that each centre lies inside its own code
if failed = 0
  foreach k 2 32 62
    let left = $k - 1
    let right = $k + 1
    if vt$&right <= vt$k
      echo level error: code $k is empty because vt$&right lies at or below vt$k
      let failed = 1
    else
      if vt$&left >= (vt$k + vt$&right) / 2
        echo level error: the centre of code $k lies below vt$&left
        let failed = 1
      end
    end
  end
end

* Hold vin at the centres of codes 2, 32 and 62. alterparam rounds a value to six digits, so
* each centre goes in as its rounded head plus the remainder.
if failed = 0
  let levels = vector(3)
  let levels[0] = (vt2 + vt3) / 2
  let levels[1] = (vt32 + vt33) / 2
  let levels[2] = (vt62 + vt63) / 2
  let slot = 0
  foreach name centre2 centre32 centre62
    let level = levels[slot]
    set head = $&level
    let tail = level - $head
    alterparam $name = {$head + $&tail}
    let slot = slot + 1
  end
  alterparam asleep = 0
  reset

* run every wake-up in one transient
  tran 100p 282n 0 100p
  write wake.raw v(src) v(vin) v(vdd) v(en) v(r1) v(r0)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
+ v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36)
+ v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48)
+ v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60)
+ v(t61) v(t62) v(t63)
end
.endc

.end
