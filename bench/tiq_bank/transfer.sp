Transfer of the bank in 6-bit mode
.csparam half={vdd / 2}
.param start1=0 start2=0 start3=0 start4=0 start5=0 start6=0 start7=0 start8=0 start9=0 start10=0
+ start11=0 start12=0 start13=0 start14=0 start15=0 start16=0 start17=0 start18=0 start19=0
+ start20=0 start21=0 start22=0 start23=0 start24=0 start25=0 start26=0 start27=0 start28=0
+ start29=0 start30=0 start31=0 start32=0 start33=0 start34=0 start35=0 start36=0 start37=0
+ start38=0 start39=0 start40=0 start41=0 start42=0 start43=0 start44=0 start45=0 start46=0
+ start47=0 start48=0 start49=0 start50=0 start51=0 start52=0 start53=0 start54=0 start55=0
+ start56=0 start57=0 start58=0 start59=0 start60=0 start61=0 start62=0 start63=0

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vr1 r1 0 {vdd}
vr0 r0 0 {vdd}
xbank vin en r1 r0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 tiq_bank

* Drive vin from two sources in series. The coarse sweep steps vin while blist sits at 0. The
* list sweep steps vindex, and blist turns each index into a point of 11 per bracket, 0.5 mV
* apart, with the bracket starts set as parameters after the coarse sweep.
vin vin list 0
vindex index 0 0
* The list opens 0.5 mV below the first bracket, because ngspice's meas cannot find a crossing
* in the first interval of a sweep.
blist list 0 v = pwl(v(index),
+ -1, {start1 - 0.5m}, 0, {start1}, 10, {start1 + 5m}, 11, {start2}, 21, {start2 + 5m},
+ 22, {start3}, 32, {start3 + 5m}, 33, {start4}, 43, {start4 + 5m},
+ 44, {start5}, 54, {start5 + 5m}, 55, {start6}, 65, {start6 + 5m},
+ 66, {start7}, 76, {start7 + 5m}, 77, {start8}, 87, {start8 + 5m},
+ 88, {start9}, 98, {start9 + 5m}, 99, {start10}, 109, {start10 + 5m},
+ 110, {start11}, 120, {start11 + 5m}, 121, {start12}, 131, {start12 + 5m},
+ 132, {start13}, 142, {start13 + 5m}, 143, {start14}, 153, {start14 + 5m},
+ 154, {start15}, 164, {start15 + 5m}, 165, {start16}, 175, {start16 + 5m},
+ 176, {start17}, 186, {start17 + 5m}, 187, {start18}, 197, {start18 + 5m},
+ 198, {start19}, 208, {start19 + 5m}, 209, {start20}, 219, {start20 + 5m},
+ 220, {start21}, 230, {start21 + 5m}, 231, {start22}, 241, {start22 + 5m},
+ 242, {start23}, 252, {start23 + 5m}, 253, {start24}, 263, {start24 + 5m},
+ 264, {start25}, 274, {start25 + 5m}, 275, {start26}, 285, {start26 + 5m},
+ 286, {start27}, 296, {start27 + 5m}, 297, {start28}, 307, {start28 + 5m},
+ 308, {start29}, 318, {start29 + 5m}, 319, {start30}, 329, {start30 + 5m},
+ 330, {start31}, 340, {start31 + 5m}, 341, {start32}, 351, {start32 + 5m},
+ 352, {start33}, 362, {start33 + 5m}, 363, {start34}, 373, {start34 + 5m},
+ 374, {start35}, 384, {start35 + 5m}, 385, {start36}, 395, {start36 + 5m},
+ 396, {start37}, 406, {start37 + 5m}, 407, {start38}, 417, {start38 + 5m},
+ 418, {start39}, 428, {start39 + 5m}, 429, {start40}, 439, {start40 + 5m},
+ 440, {start41}, 450, {start41 + 5m}, 451, {start42}, 461, {start42 + 5m},
+ 462, {start43}, 472, {start43 + 5m}, 473, {start44}, 483, {start44 + 5m},
+ 484, {start45}, 494, {start45 + 5m}, 495, {start46}, 505, {start46 + 5m},
+ 506, {start47}, 516, {start47 + 5m}, 517, {start48}, 527, {start48 + 5m},
+ 528, {start49}, 538, {start49 + 5m}, 539, {start50}, 549, {start50 + 5m},
+ 550, {start51}, 560, {start51 + 5m}, 561, {start52}, 571, {start52 + 5m},
+ 572, {start53}, 582, {start53 + 5m}, 583, {start54}, 593, {start54 + 5m},
+ 594, {start55}, 604, {start55 + 5m}, 605, {start56}, 615, {start56 + 5m},
+ 616, {start57}, 626, {start57 + 5m}, 627, {start58}, 637, {start58 + 5m},
+ 638, {start59}, 648, {start59 + 5m}, 649, {start60}, 659, {start60 + 5m},
+ 660, {start61}, 670, {start61 + 5m}, 671, {start62}, 681, {start62 + 5m},
+ 682, {start63}, 692, {start63 + 5m})

.control
set num_threads=1
* Keep only vin and the outputs, which the reset after each alterparam would drop
set saved = ( v(vin) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
+ v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36)
+ v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48)
+ v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60)
+ v(t61) v(t62) v(t63) )
save $saved
let failed = 0
let crossed = vector(63) * 0
let start = vector(63) * 0
let used = vector(360) * 0
let brackets = 0
let fine_step_mv = 0.5

* Each meas below runs only where the output starts below VDD/2 and the count of points above
* VDD/2 shows a crossing, so that an output that never rises through VDD/2 (a falling output
* included) prints a line of its own and no failed measure voids the run.

* find each output's 5 mV bracket over the design window
dc vin 0.6 2.4 5m
let points = length(v(vin))
let k = 1
while k <= 63
  let above = mean(pos(v(t$&k) - half)) * points
  let first = v(t$&k)[0]
  if above > 0 and above < points and first < half
    meas dc coarse$&k when v(t$&k)=$&half rise=1
    let bracket = floor((coarse$&k - 0.6) / 5m)
    if bracket > 359
      let bracket = 359
    end
    let crossed[k - 1] = 1
    let start[k - 1] = 0.6 + 5m * bracket
    let used[bracket] = 1
  else
    if k = 1 or k = 63
      echo window error: t$&k does not cross between 0.6 V and 2.4 V
      let failed = 1
    else
      echo vt$&k never crosses between 0.6 V and 2.4 V
    end
  end
  let k = k + 1
end
if failed = 0
  if coarse63 <= coarse1
    echo window error: t63 crosses below t1 in the coarse sweep
    let failed = 1
  end
end

* lay the brackets out in rising vin, so that each output rises once over the index
if failed = 0
  let bracket = 0
  while bracket < 360
    if used[bracket] > 0
      let brackets = brackets + 1
      let level = 0.6 + 5m * bracket
      alterparam start$&brackets = $&level
    end
    let bracket = bracket + 1
  end
  reset
  save $saved

* read every output inside its own bracket
  let last = 11 * brackets - 1
  dc vindex -1 $&last 1
  let points = length(v(vin))
  let k = 1
  while k <= 63
    if crossed[k - 1] > 0
      let above = mean(pos(v(t$&k) - half)) * points
      let first = v(t$&k)[0]
      let low = start[k - 1]
      let high = start[k - 1] + 5m
      if above > 0 and above < points and first < half
        meas dc vt$&k find v(vin) when v(t$&k)=$&half rise=1
* allow 1 uV past either end for the rounding of the parameters
        if vt$&k < low - 1u or vt$&k > high + 1u
          echo bracket error: t$&k crosses outside its bracket $&low V to $&high V
          let failed = 1
        end
      else
        echo bracket error: t$&k does not rise through VDD/2 in its bracket $&low V to $&high V
        let failed = 1
      end
    end
    let k = k + 1
  end
  print fine_step_mv
end
.endc

.end
