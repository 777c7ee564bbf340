Bank outputs in every resolution mode
.include design.inc
.csparam half={vdd / 2}
.csparam high={vdd}
* The 6-bit sweep first covers the range and 0.1 V beyond either end, which holds both end
* thresholds at every corner of the specification with more than 50 mV to spare. Where VT_1
* or VT_63 lies within two grid steps of an end, the sweep is repeated over the wide window,
* 0.3 V further out on either side, so that each lower mode finds its whole span on the
* grid. Over the five corners, sf, fs and tt with VDD from 3.0 V to 3.6 V, VT_1 stays above
* V_lo - 0.10 V and VT_63 below V_hi + 0.26 V.
* Tie every node to ground through 1 Tohm. On the laid-out bank's extraction at ff -40 C the
* 3-bit sweep's first point found no operating point without it (gmin and source stepping both
* failed at slice 44), and it adds a few picoamperes per node, nothing that a crossing or a
* parked level can show.
.option rshunt=1e12
.param grid=5m
.csparam grid={grid}
.csparam near_lo={v_lo - 0.1}
.csparam near_hi={v_hi + 0.1}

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
set wr_singlescale
set wr_vecnames

* Write v(vdd) beside the outputs, so that modes.py reads VDD/2 from the same run.
set outputs = ( v(vdd) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
+ v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23)
+ v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35)
+ v(t36) v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47)
+ v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59)
+ v(t60) v(t61) v(t62) v(t63) )

* 6-bit mode
dc vin $&near_lo $&near_hi $&grid
let points = length(v(vin))
if v(t1)[2] ge half or v(t63)[points - 3] lt half
  let wide = floor(0.3 / grid + 1e-6) * grid
  let wide_lo = near_lo - wide
  let wide_hi = near_hi + wide
  dc vin $&wide_lo $&wide_hi $&grid
  let points = length(v(vin))
end
wrdata modes6.txt $outputs

* Each lower mode sweeps the same grid, from two points below the 6-bit bracket of its
* lowest active slice to three points above that of its highest, so that every active
* output is read within two grid steps either side of its own 6-bit bracket.
let bracket = vector(64) * 0
let k = 1
while k <= 63
  let bracket[k] = mean(v(t$&k) lt half) * points - 1
  let k = k + 1
end
foreach bits 5 4 3
  let spacing = 2
  if $bits = 4
    let spacing = 4
  end
  if $bits = 3
    let spacing = 8
  end
  let lowest = points
  let highest = 0
  let k = spacing
  while k <= 63
    if bracket[k] < lowest
      let lowest = bracket[k]
    end
    if bracket[k] > highest
      let highest = bracket[k]
    end
    let k = k + spacing
  end
  let lowest = lowest - 2
  if lowest < 0
    let lowest = 0
  end
  let highest = highest + 3
  if highest > points - 1
    let highest = points - 1
  end
  let lowest = v(vin)[0] + grid * lowest
  let highest = v(vin)[0] + grid * highest
  set span$bits = "$&lowest $&highest"
end

* 5-bit mode
alter vr0 0
dc vin $span5 $&grid
wrdata modes5.txt $outputs

* 4-bit mode
alter vr1 0
alter vr0 $&high
dc vin $span4 $&grid
wrdata modes4.txt $outputs

* 3-bit mode
alter vr0 0
dc vin $span3 $&grid
wrdata modes3.txt $outputs
.endc

.end
