* unit_recovery: overload recovery of the unit comparator (design review RV-5)
* A plain deck for sign-off: models, temperature and the cmp_unit netlist come from the tool;
* the supply is the parameter vdd. Figures are printed as "name = value".
*
* The case: a full-scale jump of the input, then 0.5 LSB of overdrive at the next strobe, one period
* after the jump. Before the jump the unit's preamp sits clamped on the far side; it must swing to
* the small opposite answer within the period.
*   Xu, comparator 63 (pair A at 0.95 V, pair B at 0.55 V; threshold T_63 = +31 LSB): the input
*      jumps from -400 mV (full scale, low) to T_63 + 0.5 LSB; it must decide 1; hi = 0, so the
*      preloaded level is the wrong answer and only a right decision gives out = 1.
*   Xd, comparator 1 (threshold T_1 = -31 LSB): the input jumps from +400 mV to T_1 - 0.5 LSB; it
*      must decide 0; hi = 1.
* Both are selected (en = 1); clk_u rises 1.5 ns into each 8 ns period, clk_g 30 ps later (the
* driver's AND), both high 4 ns. Each input is driven through 50 ohm with 100 ps edges, the two
* sides in antiphase about 0.75 V.
* Schedule (the same for both units): the far level for periods 0-2; the jump's midpoint is the
* strobe of period 2 (17.5 ns); the judged strobe is that of period 3 (25.5 ns), one period later;
* the input returns to the far level 2 ns after it (27.5 ns), and the pattern repeats with jumps at
* the strobes of periods 5 and 8, judged at periods 6 and 9.
* A judged period is an error if out is not the right level just before clk_u falls (strobe + 3.9 ns)
* or just before the next strobe (strobe + 7.9 ns: the level the encoder takes).
* Figures: recovery_errors (of 6 judged periods), recovery_margin_mv (least preamp output
* p1p - p1n at the judged strobes, signed so that positive is the right answer, in mV).

.param lsb=12.5m vcm=0.75 fs=0.4
.param vua={(63-32)*lsb + lsb/2}
.param vda={(1-32)*lsb - lsb/2}
.param vtapa63={0.55+63*lsb/2} vtapb63={0.55+1*lsb/2}
.param vtapa1={0.55+1*lsb/2} vtapb1={0.55+63*lsb/2}

* supplies: units on vddu, bias references on vddb
Vddu vddu 0 {vdd}
Vddb vddb 0 {vdd}
Vss  vss  0 0

* bias: 5 uA into a diode-connected unit device of each kind (bias convention of the macro), from a
* source with 100 Mohm of output resistance (see the unit bench)
Ibn vddb vbn 5u
Rbn vddb vbn 100meg
XMbn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
Ibf vbf vss 5u
Rbf vbf vss 100meg
XMbf vbf vbf vddb vddb sg13_lv_pmos w=4u l=1u ng=1 m=1

* ladder taps: ideal sources
Vra63 ra63 0 {vtapa63}
Vrb63 rb63 0 {vtapb63}
Vra1 ra1 0 {vtapa1}
Vrb1 rb1 0 {vtapb1}

* Xu's input: -fs, jumps to vua at 17.5, 41.5 and 65.5 ns, back to -fs at 27.5 and 51.5 ns
Vup up 0 pwl(0 {vcm-fs/2}
+ 17.45n {vcm-fs/2} 17.55n {vcm+vua/2} 27.45n {vcm+vua/2} 27.55n {vcm-fs/2}
+ 41.45n {vcm-fs/2} 41.55n {vcm+vua/2} 51.45n {vcm+vua/2} 51.55n {vcm-fs/2}
+ 65.45n {vcm-fs/2} 65.55n {vcm+vua/2})
Vun un 0 pwl(0 {vcm+fs/2}
+ 17.45n {vcm+fs/2} 17.55n {vcm-vua/2} 27.45n {vcm-vua/2} 27.55n {vcm+fs/2}
+ 41.45n {vcm+fs/2} 41.55n {vcm-vua/2} 51.45n {vcm-vua/2} 51.55n {vcm+fs/2}
+ 65.45n {vcm+fs/2} 65.55n {vcm-vua/2})
* Xd's input: +fs, jumps to vda at the same instants
Vdp dp 0 pwl(0 {vcm+fs/2}
+ 17.45n {vcm+fs/2} 17.55n {vcm+vda/2} 27.45n {vcm+vda/2} 27.55n {vcm+fs/2}
+ 41.45n {vcm+fs/2} 41.55n {vcm+vda/2} 51.45n {vcm+vda/2} 51.55n {vcm+fs/2}
+ 65.45n {vcm+fs/2} 65.55n {vcm+vda/2})
Vdn dn 0 pwl(0 {vcm-fs/2}
+ 17.45n {vcm-fs/2} 17.55n {vcm-vda/2} 27.45n {vcm-vda/2} 27.55n {vcm-fs/2}
+ 41.45n {vcm-fs/2} 41.55n {vcm-vda/2} 51.45n {vcm-vda/2} 51.55n {vcm-fs/2}
+ 65.45n {vcm-fs/2} 65.55n {vcm-vda/2})
Rup up vinup 50
Run un vinun 50
Rdp dp vindp 50
Rdn dn vindn 50

* clocks, 50 ps edges; every period selected
Vclku clk_u 0 pulse(0 {vdd} 1.5n 50p 50p 3.95n 8n)
Vclkg clk_g 0 pulse(0 {vdd} 1.53n 50p 50p 3.95n 8n)
Ven en 0 {vdd}
Vhi0 hi0 0 0
Vhi1 hi1 0 {vdd}

*    vinp   vinn   vra  vrb  clk_u clk_g en hi  vbn vbf out  vdd  vss
Xu vinup  vinun  ra63 rb63 clk_u clk_g en hi0 vbn vbf outu vddu vss cmp_unit
Xd vindp  vindn  ra1  rb1  clk_u clk_g en hi1 vbn vbf outd vddu vss cmp_unit

.control
set num_threads=1
save v(outu) v(outd) v(vddu) v(xu.p1p) v(xu.p1n) v(xd.p1p) v(xd.p1n)
tran 5p 82n
let vd = v(vddu)
let nu = v(outu)/vd
let nd = v(outd)/vd
let pu = (v(xu.p1p) - v(xu.p1n))*1e3
let pd = (v(xd.p1n) - v(xd.p1p))*1e3
let errors = 0
let margin = 1e3
foreach p 3 6 9
  let ts = 8e-9*$p + 1.5e-9
  let t1 = ts + 3.9e-9
  let t2 = ts + 7.9e-9
  * a failed meas keeps its old value: preset each read to -1, which matches no level
  let u1 = -1
  let u2 = -1
  let d1 = -1
  let d2 = -1
  let mu = -1e3
  let md = -1e3
  meas tran u1 find nu at=$&t1
  meas tran u2 find nu at=$&t2
  meas tran d1 find nd at=$&t1
  meas tran d2 find nd at=$&t2
  meas tran mu find pu at=$&ts
  meas tran md find pd at=$&ts
  if (abs(u1 - 1) > 0.5) | (abs(u2 - 1) > 0.5)
    let errors = errors + 1
  end
  if (abs(d1) > 0.5) | (abs(d2) > 0.5) | (d1 < -0.5) | (d2 < -0.5)
    let errors = errors + 1
  end
  let margin = min(margin, min(mu, md))
  echo "period $p: out (up, down) / vdd at strobe + 3.9 ns: $&u1 $&d1, + 7.9 ns: $&u2 $&d2; preamp at the strobe (mV, + is right): $&mu $&md"
end
let recovery_errors = errors
let recovery_margin_mv = margin
echo "recovery_errors = $&recovery_errors"
echo "recovery_margin_mv = $&recovery_margin_mv"
.endc
.end
