* unit: bench of one cmp_unit (the unit comparator)

* comparator 63: pair A at 0.95 V and pair B at 0.55 V common mode, the least headroom (slow_hot)
.param kk=63
.param vcm=0.75 lsb=12.5m od={lsb/8}
.param thr={(kk-32)*lsb}
.param vpp={vcm+(thr+od)/2} vpm={vcm+(thr-od)/2}
.param vnp={vcm-(thr+od)/2} vnm={vcm-(thr-od)/2}
.param vtapa={0.55+kk*lsb/2} vtapb={0.55+(64-kk)*lsb/2}

* supplies: the unit alone on vddu (its current and energy), the bias references on vddb
Vddu vddu 0 {vdd}
Vddb vddb 0 {vdd}
Vss  vss  0 0

* bias: 5 uA into a diode-connected unit device of each kind (bias convention of the macro), from a
* source with 100 Mohm of output resistance (a real source's; 0.1 % of the current): it gives each
* diode node a conductance at the solver's all-zero start, where the diode is off. With ideal sources
* the operating point needed gmin stepping at every corner (an ideal sink into the PMOS diode alone
* does at tt and slow_cold).
Ibn vddb vbn 5u
Rbn vddb vbn 100meg
XMbn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
Ibf vbf vss 5u
Rbf vbf vss 100meg
XMbf vbf vbf vddb vddb sg13_lv_pmos w=4u l=1u ng=1 m=1

* ladder taps of comparator kk: ideal sources
Vra vra 0 {vtapa}
Vrb vrb 0 {vtapb}

* inputs: ideal sources through 50 ohm, 100 ps edges, moving at 6 ns into each period
Vsp sp 0 dc {vpp} ac 0.5 pwl(0 {vpp}
+ 6n {vpp} 6.1n {vpm} 14n {vpm} 14.1n {vpp} 22n {vpp} 22.1n {vpm} 30n {vpm} 30.1n {vpp}
+ 38n {vpp} 38.1n {vpm} 46n {vpm} 46.1n {vpp} 54n {vpp} 54.1n {vpm} 62n {vpm} 62.1n {vpp}
+ 70n {vpp} 70.1n {vpm} 78n {vpm} 78.1n {vpp} 86n {vpp} 86.1n {vpm} 94n {vpm} 94.1n {vpp}
+ 102n {vpp} 102.1n {vpm})
Vsn sn 0 dc {vnp} ac 0.5 180 pwl(0 {vnp}
+ 6n {vnp} 6.1n {vnm} 14n {vnm} 14.1n {vnp} 22n {vnp} 22.1n {vnm} 30n {vnm} 30.1n {vnp}
+ 38n {vnp} 38.1n {vnm} 46n {vnm} 46.1n {vnp} 54n {vnp} 54.1n {vnm} 62n {vnm} 62.1n {vnp}
+ 70n {vnp} 70.1n {vnm} 78n {vnm} 78.1n {vnp} 86n {vnp} 86.1n {vnm} 94n {vnm} 94.1n {vnp}
+ 102n {vnp} 102.1n {vnm})
Rsp sp vinp 50
Rsn sn vinn 50

* clocks, 50 ps edges: clk_u every period; clk_g 30 ps later, only in selected periods
Vclku clk_u 0 pulse(0 {vdd} 1.5n 50p 50p 3.95n 8n)
Vclkg clk_g 0 pwl(0 0
+ 1.53n 0 1.58n {vdd} 5.53n {vdd} 5.58n 0
+ 9.53n 0 9.58n {vdd} 13.53n {vdd} 13.58n 0
+ 17.53n 0 17.58n {vdd} 21.53n {vdd} 21.58n 0
+ 25.53n 0 25.58n {vdd} 29.53n {vdd} 29.58n 0
+ 33.53n 0 33.58n {vdd} 37.53n {vdd} 37.58n 0
+ 41.53n 0 41.58n {vdd} 45.53n {vdd} 45.58n 0
+ 49.53n 0 49.58n {vdd} 53.53n {vdd} 53.58n 0
+ 89.53n 0 89.58n {vdd} 93.53n {vdd} 93.58n 0
+ 97.53n 0 97.58n {vdd} 101.53n {vdd} 101.58n 0
+ 105.53n 0 105.58n {vdd} 109.53n {vdd} 109.58n 0)
* en: selected in periods 0-6 and 11-13 (moves at 0.6 ns into a period, 50 ps edges)
Ven en 0 pwl(0 {vdd} 56.6n {vdd} 56.65n 0 88.6n 0 88.65n {vdd})
* hi: 1 in odd periods, 0 in even ones
Vhi hi 0 pulse(0 {vdd} 8.6n 50p 50p 7.95n 16n)

Xdut vinp vinn vra vrb clk_u clk_g en hi vbn vbf out vddu vss cmp_unit

.option method=gear reltol=1e-4

.control
set num_threads=1
* ---- small signal at the operating point of t = 0
op
* second-stage load drop with the tail settled (selected), kept for the en settling figure
let i2st = 2*v(vddu) - v(xdut.o2p) - v(xdut.o2n)
set i2st_s = "$&i2st"
ac dec 20 1meg 20g
let vpre = v(xdut.p1p)-v(xdut.p1n)
let v2nd = v(xdut.o2p)-v(xdut.o2n)
let gpre = mag(vpre)
let gpren = gpre/gpre[0]
let g2 = mag(v2nd)/mag(vpre)
let gain_pre = gpre[0]
let gain_2nd = g2[0]
meas ac f3pre when gpren=0.70711 fall=1
let tau_pre_ns = 1e9/(2*pi*f3pre)
* input capacitance at vinp at 10 MHz: the source current over j*omega*v(vinp) (50 ohm negligible)
let yin = -i(vsp)/v(vinp)
let yinim = imag(yin)
meas ac yim find yinim at=10meg
let cin_ff = yim/(2*pi*10meg)*1e15
echo "gain_pre = $&gain_pre"
echo "tau_pre_ns = $&tau_pre_ns"
echo "gain_2nd = $&gain_2nd"
echo "cin_ff = $&cin_ff"
* ---- transient
tran 2p 114n
let vd = v(vddu)
let outn = v(out)/vd
let idd = -i(vddu)
* decision time and correctness in the selected measured periods
let tdec_max = 0
let ndec = 0
let wrong = 0
foreach k 3 4 5 6 11 12 13
  let tclk = 8e-9*$k + 1.525e-9
  let ta = tclk
  let tb = tclk + 3.9e-9
  * out crosses 0.5 when the decision differs from the level out held before the strobe (the
  * preload is cut when the StrongARM starts, so a decision equal to the held level leaves out where
  * it was: no crossing, and no decision time from that period; its level is still judged below)
  let tlast = -1
  meas tran tlast when outn=0.5 cross=LAST from=$&ta to=$&tb
  let td = tlast - tclk
  if tlast > 0
    let ndec = ndec + 1
  end
  if td > tdec_max
    let tdec_max = td
  end
  let tchk1 = tclk + 3.9e-9
  let tchk2 = tclk + 7.9e-9
  meas tran o1 find outn at=$&tchk1
  meas tran o2 find outn at=$&tchk2
  let expect = 1
  let odd = $k - 2*floor($k/2)
  if odd > 0.5
    let expect = 0
  end
  * a period is wrong if out differs from the expected level just before clk_u falls or when held
  * just before the next strobe
  let bad = 0
  if abs(o1 - expect) > 0.5
    let bad = 1
  end
  if abs(o2 - expect) > 0.5
    let bad = 1
  end
  let wrong = wrong + bad
end
* deselected periods 7-10: out must equal hi from 1 ns after the strobe to the next strobe
let forced = 0
foreach k 7 8 9 10
  let tclk = 8e-9*$k + 1.525e-9
  let ta = tclk + 1e-9
  let tb = tclk + 7.9e-9
  meas tran omin min outn from=$&ta to=$&tb
  meas tran omax max outn from=$&ta to=$&tb
  let hiexp = $k - 2*floor($k/2)
  if hiexp > 0.5
    if omin < 0.5
      let forced = forced + 1
    end
  else
    if omax > 0.5
      let forced = forced + 1
    end
  end
end
* supply current, averaged over whole periods
meas tran isel avg idd from=24n to=56n
meas tran ides avg idd from=64n to=88n
let i_sel_ua = isel*1e6
let i_desel_ua = ides*1e6
* decision energy in period 4: supply energy above the quiet current, plus the charge the unit's
* clock pins draw on their rising edges, at vdd. The quiet current is taken with both clocks low and
* the latch settled (38.8-40.5 ns), so the few uA that the preload pass draws while clk_u is high
* after a decision that disagrees with hi (this period's case) count as decision energy. Both windows
* end before hi's edge at 40.6 ns, whose coupling into vddu is hi's driver's energy, not the unit's.
meas tran iq avg idd from=38.8n to=40.5n
let pdyn = (idd - iq)*vd
meas tran edyn integ pdyn from=33n to=40.5n
let iclk = -i(vclkg) - i(vclku)
meas tran qclk integ iclk from=33.45n to=34.5n
let e_latch_fj = (edyn + qclk*vd[0])*1e15
* tail settling: the second stage's load drop (its current times R2) from the floor to 90 % of
* its selected value (operating point) after en rises at 88.6 ns
let i2 = (2*vd - v(xdut.o2p) - v(xdut.o2n))
meas tran i2a find i2 at=88.6n
let i2b = $i2st_s
let i2n = (i2 - i2a)/(i2b - i2a)
meas tran t90 when i2n=0.9 rise=1 from=88.6n to=89.5n
let t_en_ns = (t90 - 88.625e-9)*1e9
let t_dec_ns = tdec_max*1e9
* preamp delay t_pre_ns: from the input step (the midpoint of its 100 ps edge, 2 ns before the
* period starts) to the zero crossing of the preamp output p1p - p1n, largest over periods 3-6; the
* step is 2/8 LSB across the threshold (-1/8 to +1/8 LSB and back), so for a single pole it is
* tau*ln 2. The range finder's preamp measured the same way gives the aperture gap's preamp part.
let vpre_t = v(xdut.p1p) - v(xdut.p1n)
let tpre_max = 0
foreach k 3 4 5 6
  let tstep = 8e-9*$k - 2e-9 + 0.05e-9
  let tw = tstep + 3.4e-9
  let txp = -1
  meas tran txp when vpre_t=0 cross=1 from=$&tstep to=$&tw
  let tpk = txp - tstep
  if txp < 0
    let tpk = 1
  end
  if tpk > tpre_max
    let tpre_max = tpk
  end
end
let t_pre_ns = tpre_max*1e9
let forced_errors = forced
let wrong_decisions = wrong
echo "t_dec_ns = $&t_dec_ns"
echo "t_dec_periods = $&ndec"
echo "t_pre_ns = $&t_pre_ns"
echo "i_sel_ua = $&i_sel_ua"
echo "i_desel_ua = $&i_desel_ua"
echo "e_latch_fj = $&e_latch_fj"
echo "t_en_ns = $&t_en_ns"
echo "forced_errors = $&forced_errors"
echo "wrong_decisions = $&wrong_decisions"
.endc
.end
