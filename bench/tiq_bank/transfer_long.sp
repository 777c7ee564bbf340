Transfer of the bank in 6-bit mode by bisection on each output
.csparam half={vdd / 2}
.param stride=1
.csparam stride={stride}
.param base1=0 base2=0 base3=0 base4=0 base5=0 base6=0 base7=0 base8=0 base9=0 base10=0 base11=0
+ base12=0 base13=0 base14=0 base15=0 base16=0 base17=0 base18=0 base19=0 base20=0 base21=0
+ base22=0 base23=0 base24=0 base25=0 base26=0 base27=0 base28=0 base29=0 base30=0 base31=0
+ base32=0 base33=0 base34=0 base35=0 base36=0 base37=0 base38=0 base39=0 base40=0 base41=0
+ base42=0 base43=0 base44=0 base45=0 base46=0 base47=0 base48=0 base49=0 base50=0 base51=0
+ base52=0 base53=0 base54=0 base55=0 base56=0 base57=0 base58=0 base59=0 base60=0 base61=0
+ base62=0 base63=0
.param probe1=0 probe2=0 probe3=0 probe4=0 probe5=0 probe6=0 probe7=0 probe8=0 probe9=0 probe10=0
+ probe11=0 probe12=0 probe13=0 probe14=0 probe15=0 probe16=0 probe17=0 probe18=0 probe19=0
+ probe20=0 probe21=0 probe22=0 probe23=0 probe24=0 probe25=0 probe26=0 probe27=0 probe28=0
+ probe29=0 probe30=0 probe31=0 probe32=0 probe33=0 probe34=0 probe35=0 probe36=0 probe37=0
+ probe38=0 probe39=0 probe40=0 probe41=0 probe42=0 probe43=0 probe44=0 probe45=0 probe46=0
+ probe47=0 probe48=0 probe49=0 probe50=0 probe51=0 probe52=0 probe53=0 probe54=0 probe55=0
+ probe56=0 probe57=0 probe58=0 probe59=0 probe60=0 probe61=0 probe62=0 probe63=0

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

* Drive vin from two sources in series. The coarse sweep steps vin while blist sits at 0. Each
* list sweep steps vindex over one point per output read, its bracket start plus its probe.
* The probe is an offset of at most 5 mV, because alterparam takes six significant digits.
vin vin list 0
vindex index 0 0
blist list 0 v = pwl(v(index),
+ 0, {base1 + probe1}, 1, {base2 + probe2}, 2, {base3 + probe3}, 3, {base4 + probe4},
+ 4, {base5 + probe5}, 5, {base6 + probe6}, 6, {base7 + probe7}, 7, {base8 + probe8},
+ 8, {base9 + probe9}, 9, {base10 + probe10}, 10, {base11 + probe11}, 11, {base12 + probe12},
+ 12, {base13 + probe13}, 13, {base14 + probe14}, 14, {base15 + probe15}, 15, {base16 + probe16},
+ 16, {base17 + probe17}, 17, {base18 + probe18}, 18, {base19 + probe19}, 19, {base20 + probe20},
+ 20, {base21 + probe21}, 21, {base22 + probe22}, 22, {base23 + probe23}, 23, {base24 + probe24},
+ 24, {base25 + probe25}, 25, {base26 + probe26}, 26, {base27 + probe27}, 27, {base28 + probe28},
+ 28, {base29 + probe29}, 29, {base30 + probe30}, 30, {base31 + probe31}, 31, {base32 + probe32},
+ 32, {base33 + probe33}, 33, {base34 + probe34}, 34, {base35 + probe35}, 35, {base36 + probe36},
+ 36, {base37 + probe37}, 37, {base38 + probe38}, 38, {base39 + probe39}, 39, {base40 + probe40},
+ 40, {base41 + probe41}, 41, {base42 + probe42}, 42, {base43 + probe43}, 43, {base44 + probe44},
+ 44, {base45 + probe45}, 45, {base46 + probe46}, 46, {base47 + probe47}, 47, {base48 + probe48},
+ 48, {base49 + probe49}, 49, {base50 + probe50}, 50, {base51 + probe51}, 51, {base52 + probe52},
+ 52, {base53 + probe53}, 53, {base54 + probe54}, 54, {base55 + probe55}, 55, {base56 + probe56},
+ 56, {base57 + probe57}, 57, {base58 + probe58}, 58, {base59 + probe59}, 59, {base60 + probe60},
+ 60, {base61 + probe61}, 61, {base62 + probe62}, 62, {base63 + probe63})

.control
set num_threads=1
set numdgt=10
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
let base = vector(63) * 0
let lower = vector(63) * 0
let upper = vector(63) * 0
let levels = 13
let level = 0
let side = 0
let width = 0
let fine_step_mv = 0

* The outputs read are k = 1, 1 + stride, ... 63, and output k takes list point (k - 1) / stride.
* A stride of 31 reads t1, t32 and t63 alone.
let last = 0
if stride <> 1 and stride <> 2 and stride <> 31 and stride <> 62
  echo stride error: a stride of $&stride does not divide 62
  let failed = 1
else
  let last = 62 / stride
end

* Each meas below runs only where the output starts below VDD/2 and the count of points above
* VDD/2 shows a crossing, so that an output that never rises through VDD/2 (a falling output
* included) prints a line of its own and no failed measure voids the run.

* find each output's 5 mV bracket over the design window
if failed = 0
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
      let base[k - 1] = 0.6 + 5m * bracket
      let upper[k - 1] = 5m
    else
      if k = 1 or k = 63
        echo window error: t$&k does not cross between 0.6 V and 2.4 V
        let failed = 1
      else
        echo vt$&k never crosses between 0.6 V and 2.4 V
      end
    end
    let k = k + stride
  end
end
if failed = 0
  if coarse63 <= coarse1
    echo window error: t63 crosses below t1 in the coarse sweep
    let failed = 1
  end
end

* Place each output's bracket. An output that never crosses takes the point before it, so that
* the list sweep makes no long jump.
if failed = 0
  let k = 1
  while k <= 63
    if crossed[k - 1] = 0
      let base[k - 1] = base[k - 1 - stride]
    end
    let point = (k - 1) / stride + 1
    let value = base[k - 1]
    alterparam base$&point = $&value
    let k = k + stride
  end

* check that t_k is low at the lower end of its bracket and high at the upper end
  let side = 0
  while side < 2
    let k = 1
    while k <= 63
      let point = (k - 1) / stride + 1
      let value = 5m * side
      alterparam probe$&point = $&value
      let k = k + stride
    end
    reset
    save $saved
    dc vindex 0 $&last 1
    let k = 1
    while k <= 63
      let point = (k - 1) / stride
      let state = v(t$&k)[point]
      let value = base[k - 1] + 5m * side
      if crossed[k - 1] > 0
        if side = 0 and state >= half
          echo bracket error: t$&k is not below VDD/2 at the lower end of its bracket, $&value V
          let failed = 1
        end
        if side = 1 and state <= half
          echo bracket error: t$&k is not above VDD/2 at the upper end of its bracket, $&value V
          let failed = 1
        end
      end
      let k = k + stride
    end
    let side = side + 1
  end
end

* Halve every bracket at once. The probe is read back from vin, so that the bracket ends are the
* points where t_k was seen.
if failed = 0
  while level < levels
    let k = 1
    while k <= 63
      let point = (k - 1) / stride + 1
      let value = (lower[k - 1] + upper[k - 1]) / 2
      alterparam probe$&point = $&value
      let k = k + stride
    end
    reset
    save $saved
    dc vindex 0 $&last 1
    let k = 1
    while k <= 63
      let point = (k - 1) / stride
      let value = v(vin)[point] - base[k - 1]
      if crossed[k - 1] > 0
        if v(t$&k)[point] > half
          let upper[k - 1] = value
        else
          let lower[k - 1] = value
        end
      end
      let k = k + stride
    end
    destroy all
    let level = level + 1
  end

* print the middle of each final bracket and the widest bracket
  let k = 1
  while k <= 63
    if crossed[k - 1] > 0
      let vt$&k = base[k - 1] + (lower[k - 1] + upper[k - 1]) / 2
      print vt$&k
      if upper[k - 1] - lower[k - 1] > width
        let width = upper[k - 1] - lower[k - 1]
      end
    end
    let k = k + stride
  end
  let fine_step_mv = 1000 * width
  print fine_step_mv
end
.endc

.end
