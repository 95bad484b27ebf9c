feedthrough: input feedthrough onto the ladder taps under a full-scale 10 MHz tone (review case)
* Each unit's input pairs couple vinp onto its tap a_k (pair A) and vinn onto b_(64-k) (pair B)
* through their gate capacitances; the currents flow along both strings to the ideal references,
* so the middle taps move with the input's slope (string A one way, string B the other) and the
* middle thresholds T_k = a_k - b_(64-k) move with them; an end threshold moves too while the input
* is mid-scale, but little when the input crosses it.
* Circuit: the comparator array (ladder and 63 units) with the bias mirror (ideal 20 uA into ibias),
* ideal references 0.95 / 0.55 V, both trim words at 3 (0011), every group enabled (en = 1, hi = 0),
* clk_u at 125 MHz (rises 1.5 ns into each period, high 4 ns) and every clk_g = clk_u + 30 ps,
* ideal sources standing in for the clock generator and the drivers.
* Input: Vin = 0.39 V cos(2 pi 10 MHz t) (full scale, 0.75 V common mode), each side through 50 ohm
* from an ideal source; it starts at a peak (zero slope), 1.5 tone periods; 0-50 ns is warm-up and
* the figures come from the last tone period, 50-150 ns, which holds a rising and a falling zero
* crossing (75 and 125 ns), where the input slope is largest.
* Figures (shift_k(t) = (a_k - b_(64-k)) - its value at DC with Vin = 0, from an operating point):
*   feedthrough_lsb        largest |shift_32| over the last tone period, in LSB (12.5 mV)
*   feedthrough_end_lsb    the same for the end comparator k = 4 (a4 - b60)
*   feedthrough_cross_lsb  |shift_32| where Vin crosses T_32 = 0 (the larger of the two crossings):
*                          the threshold error the middle comparator meets when it decides
*   shift32_rise_lsb, shift32_fall_lsb   shift_32 (signed) at the rising and the falling crossing
*   feedthrough_end_cross_lsb  |shift_4| where Vin crosses T_4 (-350 mV)
*   feedthrough_cross_worst_lsb  the largest |shift_k| at its own crossing over k = 16, 24, 32, 40, 48:
*                          the shift lags the input, so the worst comparator can be off the middle
*   slope_mv_ns            largest |dVin/dt| on the circuit's nodes (differential; each side half),
*                          as the change over 1 ns: the units' kick at the clock edges puts steps of a
*                          few mV on the inputs that a point derivative would report as slope
*   i_ref_ma               mean current out of refp over the last tone period

.param vcm=0.75 ain=0.39 fin=10meg

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrp refp 0 0.95
vrn refn 0 0.55

* bias: ideal 20 uA into the mirror's input
iib vdd ibias 20u
xbias ibias vbn vbnc vbf vdd vss bias_mirror

* trim words at 3 (0011), the untrimmed centre of both words
vtl3 tl3 0 0
vtl2 tl2 0 0
vtl1 tl1 0 {vdd}
vtl0 tl0 0 {vdd}
vth3 th3 0 0
vth2 th2 0 0
vth1 th1 0 {vdd}
vth0 th0 0 {vdd}

* every group selected, nothing forced
ven en 0 {vdd}
vhi hi 0 0

* clocks: clk_u 125 MHz, 50 ps edges; each group's clk_g 30 ps later (the drivers' AND delay)
vclku clk_u 0 pulse(0 {vdd} 1.5n 50p 50p 3.95n 8n)
vclkg0 clkg0 0 pulse(0 {vdd} 1.53n 50p 50p 3.95n 8n)
vclkg1 clkg1 0 pulse(0 {vdd} 1.53n 50p 50p 3.95n 8n)
vclkg2 clkg2 0 pulse(0 {vdd} 1.53n 50p 50p 3.95n 8n)
vclkg3 clkg3 0 pulse(0 {vdd} 1.53n 50p 50p 3.95n 8n)
vclkg4 clkg4 0 pulse(0 {vdd} 1.53n 50p 50p 3.95n 8n)
vclkg5 clkg5 0 pulse(0 {vdd} 1.53n 50p 50p 3.95n 8n)
vclkg6 clkg6 0 pulse(0 {vdd} 1.53n 50p 50p 3.95n 8n)
vclkg7 clkg7 0 pulse(0 {vdd} 1.53n 50p 50p 3.95n 8n)

* input: a cosine (phase 90 degrees) on each side, 0.195 V a side; dc = vcm gives Vin = 0 at the
* operating point, while the transient starts from the tone's value at t = 0
vsp sp 0 dc {vcm} sin({vcm} {ain/2} {fin} 0 0 90)
vsn sn 0 dc {vcm} sin({vcm} {-ain/2} {fin} 0 0 90)
rsp sp vinp 50
rsn sn vinn 50

* the array: the edge taps a_e, b_(64-e) are left to the array (no range finders on them here)
.include ../spice/cmp_array.spice
xarr vdd vss vinp vinn refp refn tl3 tl2 tl1 tl0 th3 th2 th1 th0
+ a4 b60 a12 b52 a20 b44 a28 b36 a36 b28 a44 b20 a52 b12 a60 b4
+ en en en en en en en en hi hi hi hi hi hi hi hi
+ clkg0 clkg1 clkg2 clkg3 clkg4 clkg5 clkg6 clkg7 clk_u vbn vbf
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 cmp_array

.control
* DC thresholds with Vin = 0 (the tone's dc value); the taps carry no DC from the gates
op
let dc32 = v(xarr.a32) - v(xarr.b32)
let dc4 = v(a4) - v(b60)
let dc32_lsb = dc32/0.0125
let dc4_lsb = dc4/0.0125
echo "dc_t32_lsb = $&dc32_lsb"
echo "dc_t4_lsb = $&dc4_lsb"
set dc32v = $&dc32
set dc4v = $&dc4
let dc16 = v(xarr.a16) - v(xarr.b48)
set dc16v = $&dc16
let dc24 = v(xarr.a24) - v(xarr.b40)
set dc24v = $&dc24
let dc40 = v(xarr.a40) - v(xarr.b24)
set dc40v = $&dc40
let dc48 = v(xarr.a48) - v(xarr.b16)
set dc48v = $&dc48

save v(xarr.a32) v(xarr.b32) v(a4) v(b60) v(vinp) v(vinn) i(vrp)
+ v(xarr.a16) v(xarr.b48) v(xarr.a24) v(xarr.b40) v(xarr.a40) v(xarr.b24) v(xarr.a48) v(xarr.b16)
tran 0.1n 150n

let s32 = (v(xarr.a32) - v(xarr.b32) - $dc32v)/0.0125
let s4 = (v(a4) - v(b60) - $dc4v)/0.0125
let vd = v(vinp) - v(vinn)
let irp = -i(vrp)*1e3
* a failed meas keeps its old value: every result starts at a value that shows the failure
let s32max = -1e3
let s32min = 1e3
let s4max = -1e3
let s4min = 1e3
let irefm = -1
let tcr = -1
let tcf = -1
let scr = 1e3
let scf = 1e3
meas tran s32max max s32 from=50n to=150n
meas tran s32min min s32 from=50n to=150n
meas tran s4max max s4 from=50n to=150n
meas tran s4min min s4 from=50n to=150n
meas tran irefm avg irp from=50n to=150n
meas tran tcr when vd=0 rise=1 from=50n to=150n
meas tran tcf when vd=0 fall=1 from=50n to=150n
meas tran scr find s32 at=tcr
meas tran scf find s32 at=tcf
let t4r = -1
let t4f = -1
let s4r = 1e3
let s4f = 1e3
meas tran t4r when vd=-0.35 rise=1 from=50n to=150n
meas tran t4f when vd=-0.35 fall=1 from=50n to=150n
meas tran s4r find s4 at=t4r
meas tran s4f find s4 at=t4f
let feed = max(abs(s32max), abs(s32min))
let feed_end = max(abs(s4max), abs(s4min))
let feed_cross = max(abs(scr), abs(scf))
if (tcr < 0) | (tcf < 0)
  let feed_cross = 1e3
end
let feed_end_cross = max(abs(s4r), abs(s4f))
if (t4r < 0) | (t4f < 0)
  let feed_end_cross = 1e3
end
echo "feedthrough_lsb = $&feed"
echo "feedthrough_end_lsb = $&feed_end"
echo "feedthrough_cross_lsb = $&feed_cross"
echo "feedthrough_end_cross_lsb = $&feed_end_cross"
* the other middle comparators, each at its own crossings (T_k = (k - 32) LSB)
let worst = feed_cross
let s16 = (v(xarr.a16) - v(xarr.b48) - $dc16v)/0.0125
let tr16 = -1
let tf16 = -1
let sr16 = 1e3
let sf16 = 1e3
meas tran tr16 when vd=-0.2 rise=1 from=50n to=150n
meas tran tf16 when vd=-0.2 fall=1 from=50n to=150n
meas tran sr16 find s16 at=tr16
meas tran sf16 find s16 at=tf16
if (tr16 < 0) | (tf16 < 0)
  let sr16 = 1e3
end
echo "shift16_rise_lsb = $&sr16"
echo "shift16_fall_lsb = $&sf16"
let worst = max(worst, max(abs(sr16), abs(sf16)))
let s24 = (v(xarr.a24) - v(xarr.b40) - $dc24v)/0.0125
let tr24 = -1
let tf24 = -1
let sr24 = 1e3
let sf24 = 1e3
meas tran tr24 when vd=-0.1 rise=1 from=50n to=150n
meas tran tf24 when vd=-0.1 fall=1 from=50n to=150n
meas tran sr24 find s24 at=tr24
meas tran sf24 find s24 at=tf24
if (tr24 < 0) | (tf24 < 0)
  let sr24 = 1e3
end
echo "shift24_rise_lsb = $&sr24"
echo "shift24_fall_lsb = $&sf24"
let worst = max(worst, max(abs(sr24), abs(sf24)))
let s40 = (v(xarr.a40) - v(xarr.b24) - $dc40v)/0.0125
let tr40 = -1
let tf40 = -1
let sr40 = 1e3
let sf40 = 1e3
meas tran tr40 when vd=0.1 rise=1 from=50n to=150n
meas tran tf40 when vd=0.1 fall=1 from=50n to=150n
meas tran sr40 find s40 at=tr40
meas tran sf40 find s40 at=tf40
if (tr40 < 0) | (tf40 < 0)
  let sr40 = 1e3
end
echo "shift40_rise_lsb = $&sr40"
echo "shift40_fall_lsb = $&sf40"
let worst = max(worst, max(abs(sr40), abs(sf40)))
let s48 = (v(xarr.a48) - v(xarr.b16) - $dc48v)/0.0125
let tr48 = -1
let tf48 = -1
let sr48 = 1e3
let sf48 = 1e3
meas tran tr48 when vd=0.2 rise=1 from=50n to=150n
meas tran tf48 when vd=0.2 fall=1 from=50n to=150n
meas tran sr48 find s48 at=tr48
meas tran sf48 find s48 at=tf48
if (tr48 < 0) | (tf48 < 0)
  let sr48 = 1e3
end
echo "shift48_rise_lsb = $&sr48"
echo "shift48_fall_lsb = $&sf48"
let worst = max(worst, max(abs(sr48), abs(sf48)))
echo "feedthrough_cross_worst_lsb = $&worst"
echo "shift32_rise_lsb = $&scr"
echo "shift32_fall_lsb = $&scf"
echo "i_ref_ma = $&irefm"

* the input slope: on the uniform 0.1 ns grid of linearize (points 500..1500 are 50..150 ns),
* Vin's change over 1 ns (10 points), in mV/ns
linearize vd
let vlate = vd[510,1500]
let vearly = vd[500,1490]
let slmax = vecmax(abs(vlate - vearly))*1e3
echo "slope_mv_ns = $&slmax"
.endc
.end
