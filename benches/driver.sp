driver: one current-control driver (cc_driver) with its loads through all 128 input states
* Inputs count through states k = 0..127 (bit 0 w_lo, 1 w_mid, 2 w_hi, 3 w_up, 4 hi_in, 5 allon_s, 6 none),
* one state a period: inputs change at 8k+0.5 ns (50 ps edges, as a window change after clk_rf; bit b 5b ps
* later, as from different range finders; t_en counts from the first, 8k+0.5 ns),
* clk_u rises at 8k+1.5 ns (t_d) and is high 4 ns. Loads: en 8 x 10 fF + 20 fF, clk_g 8 x 15 fF + 30 fF,
* hi 8 x 5 fF + 20 fF. Figures: t_en_ns (input change 50 % to en 50 %, worst over the states that change en),
* t_clkg_ps (clk_u 50 % to clk_g 50 %, mean over the enabling states), skew_clkg_ps (largest minus smallest
* of that delay), logic_errors (states whose en, hi or clk_g is wrong), i_drv_ua (mean supply current).

.param tr=50p tp=8n

vdd vdd 0 {vdd}

vb0 w_lo    0 pulse(0 {vdd} {1*tp+0.5n+0p}  {tr} {tr} {1*tp-tr}  {2*tp})
vb1 w_mid   0 pulse(0 {vdd} {2*tp+0.5n+5p}  {tr} {tr} {2*tp-tr}  {4*tp})
vb2 w_hi    0 pulse(0 {vdd} {4*tp+0.5n+10p}  {tr} {tr} {4*tp-tr}  {8*tp})
vb3 w_up    0 pulse(0 {vdd} {8*tp+0.5n+15p}  {tr} {tr} {8*tp-tr}  {16*tp})
vb4 hi_in   0 pulse(0 {vdd} {16*tp+0.5n+20p} {tr} {tr} {16*tp-tr} {32*tp})
vb5 allon_s 0 pulse(0 {vdd} {32*tp+0.5n+25p} {tr} {tr} {32*tp-tr} {64*tp})
vb6 none    0 pulse(0 {vdd} {64*tp+0.5n+30p} {tr} {tr} {64*tp-tr} {128*tp})
vck clk_u   0 pulse(0 {vdd} 1.5n {tr} {tr} {4n-tr} {tp})

xdrv w_lo w_mid w_hi w_up hi_in allon_s none clk_u en hi clk_g vdd 0 cc_driver
cen  en    0 100f
cclk clk_g 0 150f
chi  hi    0 60f

.option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-16

.control
set num_threads=1
tran 2p 1024n
let vh = v(vdd)[0]/2
let errs = 0
let tsum = 0
let nclk = 0
let tmax = 0
let tmin = 1
let tenmax = 0
let enprev = 0
let k = 0
while k < 128
  let kk = k
  let b0 = kk - 2*floor(kk/2)
  let kk = floor(kk/2)
  let b1 = kk - 2*floor(kk/2)
  let kk = floor(kk/2)
  let b2 = kk - 2*floor(kk/2)
  let kk = floor(kk/2)
  let b3 = kk - 2*floor(kk/2)
  let kk = floor(kk/2)
  let b4 = kk - 2*floor(kk/2)
  let kk = floor(kk/2)
  let b5 = kk - 2*floor(kk/2)
  let kk = floor(kk/2)
  let b6 = kk - 2*floor(kk/2)
  let ene = 0
  if b0 + b1 + b2 + b5 + b6 > 0
    let ene = 1
  end
  let hie = 0
  if b3 + b4 > 0
    let hie = 1
  end
  let t0 = k*8n
  * levels: en before clk_u, clk_g with clk_u high, en/hi/clk_g with clk_u low
  let ta = t0 + 1.4n
  let tb = t0 + 3.5n
  let tc = t0 + 7.5n
  let en1 = -1
  let cg1 = -1
  let en2 = -1
  let hi2 = -1
  let cg2 = -1
  meas tran en1 find v(en) at=$&ta
  meas tran cg1 find v(clk_g) at=$&tb
  meas tran en2 find v(en) at=$&tc
  meas tran hi2 find v(hi) at=$&tc
  meas tran cg2 find v(clk_g) at=$&tc
  let bad = 0
  if en1 < 0 or cg1 < 0 or en2 < 0 or hi2 < 0 or cg2 < 0
    let bad = 1
  end
  if (en1 > vh) <> ene
    let bad = 1
  end
  if (en2 > vh) <> ene
    let bad = 1
  end
  if (cg1 > vh) <> ene
    let bad = 1
  end
  if cg2 > vh
    let bad = 1
  end
  if (hi2 > vh) <> hie
    let bad = 1
  end
  if bad > 0
    let errs = errs + 1
    echo "state $&k : wrong en1=$&en1 en2=$&en2 cg1=$&cg1 cg2=$&cg2 hi2=$&hi2 ene=$&ene hie=$&hie"
  end
  * clk_u to clk_g delay in enabling states
  if ene > 0
    let tf = t0 + 1.5n
    let tz = t0 + 3n
    let tg = -1
    meas tran tg when v(clk_g)=$&vh rise=1 from=$&tf to=$&tz
    let d = tg - tf - 25p
    if tg > 0
      let tsum = tsum + d
      let nclk = nclk + 1
      if d > tmax
        let tmax = d
      end
      if d < tmin
        let tmin = d
      end
    end
  end
  * input change to en in states that change en
  if k > 0
    if ene <> enprev
      let tf = t0 + 0.5n
      let tz = t0 + 1.5n
      let te = -1
      meas tran te when v(en)=$&vh cross=1 from=$&tf to=$&tz
      let d = te - tf - 25p
      if te < 0
        let d = 1
      end
      if d > tenmax
        let tenmax = d
      end
    end
  end
  let enprev = ene
  let k = k + 1
end
meas tran iavg avg i(vdd) from=0 to=1024n
let t_en_ns = tenmax*1e9
let t_clkg_ps = tsum/nclk*1e12
let skew_clkg_ps = (tmax - tmin)*1e12
let logic_errors = errs
let i_drv_ua = -iavg*1e6
echo "t_en_ns = $&t_en_ns"
echo "t_clkg_ps = $&t_clkg_ps"
echo "skew_clkg_ps = $&skew_clkg_ps"
echo "logic_errors = $&logic_errors"
echo "i_drv_ua = $&i_drv_ua"
.endc
.end
