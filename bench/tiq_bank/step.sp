Step response of the bank in 6-bit mode
.csparam half={vdd / 2}
.param lo=0 hi=0 below2=0 above2=0 below32=0 above32=0 below62=0 above62=0
.param low1=0 low2=0 low3=0 low31=0 low32=0 low33=0 low61=0 low62=0 low63=0 pitch=0

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vr1 r1 0 {vdd}
vr0 r0 0 {vdd}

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
* Give every step a window of 20 ns. The source moves one code to the start of down62, fs_down,
* up2 and up32 10 ns ahead of them, outside any window. Such a move crosses one threshold by half an
* LSB and took 4.3 ns at ss 85 C on the laid-out bank, too long for the 5 ns it had before.
vstep src base pwl(
+ 0 {lo} 2n {lo} 2.1n {hi} 22n {hi} 22.1n {above62}
+ 32n {above62} 32.1n {below62} 52n {below62} 52.1n {above62} 72n {above62} 72.1n {hi}
+ 82n {hi} 82.1n {lo} 102n {lo} 102.1n {below2} 112n {below2} 112.1n {above2}
+ 132n {above2} 132.1n {below2} 152n {below2} 152.1n {below32} 162n {below32} 162.1n {above32}
+ 182n {above32} 182.1n {below32} )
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

* Check that each one-code step crosses its own threshold alone
if failed = 0
  let h = (vt63 - vt1) / 124
  foreach k 2 32 62
    let left = $k - 1
    let right = $k + 1
    if vt$&left >= vt$k - h
      echo level error: up$k and down$k cross vt$&left as well as vt$k
      let failed = 1
    end
    if vt$&right <= vt$k + h
      echo level error: up$k and down$k cross vt$&right as well as vt$k
      let failed = 1
    end
  end
end

* Place every level half an LSB from its transition. alterparam rounds a value to six digits,
* so each level goes in as its rounded head plus the remainder.
if failed = 0
  let levels = vector(8)
  let levels[0] = vt1 - h
  let levels[1] = vt63 + h
  let levels[2] = vt2 - h
  let levels[3] = vt2 + h
  let levels[4] = vt32 - h
  let levels[5] = vt32 + h
  let levels[6] = vt62 - h
  let levels[7] = vt62 + h
  let slot = 0
  foreach name lo hi below2 above2 below32 above32 below62 above62
    let level = levels[slot]
    set head = $&level
    let tail = level - $head
    alterparam $name = {$head + $&tail}
    let slot = slot + 1
  end
  reset

* run every step in one transient
  tran 100p 202n 0 100p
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
