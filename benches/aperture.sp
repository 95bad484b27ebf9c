* aperture: the aperture gap on the blocks that set it (clkgen, a driver, its units, one range finder)

.param lsb=12.5m vcm=0.75 thr={-4*lsb}
vdd vdd 0 {vdd}
ib vdd ibias 20u
xb ibias vbn vbnc vbf vdd 0 bias_mirror
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
xclk clk clk_rf clk_u vbn vdd 0 clkgen

* ideal taps, a_k = 0.55 V + k * lsb/2 and b_k alike (the ladder's own value at the centre words)
va28 a28 0 {0.55+28*lsb/2}
vb36 b36 0 {0.55+36*lsb/2}
va44 a44 0 {0.55+44*lsb/2}
vb20 b20 0 {0.55+20*lsb/2}

* Vin about T_28, in LSB: -4 (periods 0-1), +4, -4, +4, +16, -4, -16, +4; steps at 3 ns after the
* clk rises of periods 2..8 (t = 20, 28, ..., 68 ns), 100 ps edges
.param l0={thr-4*lsb} l1={thr+4*lsb} l2={thr+16*lsb} l3={thr-16*lsb}
bvin vd 0 v = pwl(time, 0,{l0}, 20n,{l0}, 20.1n,{l1}, 28n,{l1}, 28.1n,{l0}, 36n,{l0}, 36.1n,{l1},
+ 44n,{l1}, 44.1n,{l2}, 52n,{l2}, 52.1n,{l0}, 60n,{l0}, 60.1n,{l3}, 68n,{l3}, 68.1n,{l1}, 80n,{l1})
bip ip 0 v = {vcm} + v(vd)/2
bin in 0 v = {vcm} - v(vd)/2
rsp ip vinp 50
rsn in vinn 50

* a driver with its group enabled (allon_s high) strobes unit 28 and seven more (loads, inputs at lcm)
vlcm lcm 0 {vcm}
xd 0 0 0 0 0 vdd 0 clk_u en hi clkg vdd 0 cc_driver
xu vinp vinn a28 b36 clk_u clkg en hi vbn vbf out vdd 0 cmp_unit
xl1 lcm lcm a28 b36 clk_u clkg en hi vbn vbf o1 vdd 0 cmp_unit
xl2 lcm lcm a28 b36 clk_u clkg en hi vbn vbf o2 vdd 0 cmp_unit
xl3 lcm lcm a28 b36 clk_u clkg en hi vbn vbf o3 vdd 0 cmp_unit
xl4 lcm lcm a28 b36 clk_u clkg en hi vbn vbf o4 vdd 0 cmp_unit
xl5 lcm lcm a28 b36 clk_u clkg en hi vbn vbf o5 vdd 0 cmp_unit
xl6 lcm lcm a28 b36 clk_u clkg en hi vbn vbf o6 vdd 0 cmp_unit
xl7 lcm lcm a28 b36 clk_u clkg en hi vbn vbf o7 vdd 0 cmp_unit
* the range finder with both edges used
xrf vinp vinn a28 b36 a44 b20 vdd vdd clk_rf win vbn vbf vdd 0 rf_window

.control
set num_threads=1
tran 10p 80n 0 0.1n
let vpu = v(xu.p1p) - v(xu.p1n)
let vpr = v(xrf.lop) - v(xrf.lon)
* t_d: clk_rf to the unit's strobe clk_g, over periods 2..8; t_dg: clk_u to clk_g
let hv = v(vdd)[0]/2
let tdsum = 0
let tgsum = 0
let n = 2
while n < 9
  let t0 = 8n*n + 0.5n
  let t1 = t0 + 7.5n
  meas tran trf when v(clk_rf)=$&hv rise=1 from=$&t0 to=$&t1
  meas tran tu when v(clk_u)=$&hv rise=1 from=$&trf to=$&t1
  meas tran tg when v(clkg)=$&hv rise=1 from=$&tu to=$&t1
  let tdsum = tdsum + tg - trf
  let tgsum = tgsum + tg - tu
  let n = n + 1
end
let t_d = tdsum/7
let t_dg = tgsum/7
let gmax = -1
let gmin = 1
let pumax = 0
let prmax = 0
foreach k 0 1 2 4 6
  let ts = 20.05n + 8n*$k
  let te = ts + 7.9n
  meas tran tzu when vpu=0 cross=1 from=$&ts to=$&te
  meas tran tzr when vpr=0 cross=1 from=$&ts to=$&te
  let pu = tzu - ts
  let pr = tzr - ts
  let g = t_d + pr - pu
  echo "step $k: t_pre_unit = $&pu, t_pre_rf = $&pr, gap = $&g"
  if g > gmax
    let gmax = g
  end
  if g < gmin
    let gmin = g
  end
  if pu > pumax
    let pumax = pu
  end
  if pr > prmax
    let prmax = pr
  end
end
let t_d_ns = t_d*1e9
let t_dg_ps = t_dg*1e12
let gap_ns = max(abs(gmax), abs(gmin))*1e9
let gap_max_ns = gmax*1e9
let gap_min_ns = gmin*1e9
let t_pre_unit_ns = pumax*1e9
let t_pre_rf_ns = prmax*1e9
echo "t_d_ns = $&t_d_ns"
echo "t_dg_ps = $&t_dg_ps"
echo "t_pre_unit_ns = $&t_pre_unit_ns"
echo "t_pre_rf_ns = $&t_pre_rf_ns"
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "gap_min_ns = $&gap_min_ns"
.endc
.end
