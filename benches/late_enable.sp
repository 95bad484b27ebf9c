* late_enable: a unit comparator whose group enable arrives late (review case: a range finder balanced at its edge)
* A plain deck for sign-off: models, temperature and the cmp_unit netlist come from the tool;
* the supply is the parameter vdd. Figures are printed as "name = value".
*
* The case: the input steps from code 40 to T_12 and one range finder's edge is balanced, so its
* window output rises late; a group's en, and with it clk_g = clk_u AND en, can rise with or after
* clk_u. The unit preloads its output latch with hi at clk_u and only a completed StrongARM
* decision overwrites it; for the affected group the force level and the decision agree. This bench
* shows that out, as the encoder takes it at the next clk_rf rise (6.5 ns after clk_u), is then
* never wrong, whenever en and clk_g arrive.
*
* One comparator, k = 28 (group 3): pair A = (vinp, a_28), pair B = (vinn, b_36), threshold
* T_28 = a_28 - b_36 = -4 LSB. Three copies of the unit share the clocks and en, each with its own
* input and force level (DC):
*   Xa: Vin = T_28 + 12 LSB, hi = 1   levels agree: out must be 1
*   Xb: Vin = T_28 - 12 LSB, hi = 0   levels agree: out must be 0
*   Xc: Vin = T_28 - 12 LSB, hi = 1   levels disagree (information only: where the decision stops
*                                     overwriting the preload)
* Timing (8 ns periods, 125 MHz, 50 ps edges): clk_u rises 1.5 ns into each period, high 4 ns.
*   periods 0-2   warm-up, en and clk_g low: the preload sets every latch to hi (defined state)
*   periods 3-18  en rises at clk_u + (-0.4 + 0.1*(p-3)) ns, i.e. -0.4 .. +1.1 ns in 0.1 ns steps;
*                 clk_g = clk_u AND en through a 100 ps gate: it rises 100 ps after the later of
*                 clk_u and en, and falls 100 ps after clk_u; en falls 6.0 ns into the period (after
*                 clk_g, so no strobe is cut short), which leaves en low >= 3 ns before the next
*                 rise: the second-stage tail is back at its floor, as in a group deselected the
*                 period before
*   out is read at 8*(p+1) ns, the next clk_rf rise, 6.5 ns after clk_u.
* Figures: late_enable_errors (periods of Xa and Xb whose out is not the agreeing level),
* late_enable_cases (32), late_disagree_hi (periods of Xc that end with out = hi, not judged).

.param kk=28
.param vcm=0.75 lsb=12.5m
.param thr={(kk-32)*lsb}
.param vhi={thr+12*lsb} vlo={thr-12*lsb}
.param vtapa={0.55+kk*lsb/2} vtapb={0.55+(64-kk)*lsb/2}

* supplies: units on vddu, bias references on vddb
Vddu vddu 0 {vdd}
Vddb vddb 0 {vdd}
Vss  vss  0 0

* bias: 5 uA into a diode-connected unit device of each kind (bias convention of the macro), from a
* source with 100 Mohm of output resistance (see the unit bench: it gives the diode nodes a
* conductance at the solver's all-zero start)
Ibn vddb vbn 5u
Rbn vddb vbn 100meg
XMbn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
Ibf vbf vss 5u
Rbf vbf vss 100meg
XMbf vbf vbf vddb vddb sg13_lv_pmos w=4u l=1u ng=1 m=1

* ladder taps of comparator 28 (a_28 = 0.725 V, b_36 = 0.775 V): ideal sources
Vra vra 0 {vtapa}
Vrb vrb 0 {vtapb}

* inputs: ideal DC sources through 50 ohm; "h" above the threshold, "l" below
Vshp shp 0 {vcm+vhi/2}
Vshn shn 0 {vcm-vhi/2}
Vslp slp 0 {vcm+vlo/2}
Vsln sln 0 {vcm-vlo/2}
Rhp shp vinhp 50
Rhn shn vinhn 50
Rlp slp vinlp 50
Rln sln vinln 50
Rlpc slp vinlpc 50
Rlnc sln vinlnc 50

* force levels
Vhi1 hi1 0 {vdd}
Vhi0 hi0 0 0

* clk_u: 125 MHz, rising at 1.5 ns, high 4 ns
Vclku clk_u 0 pulse(0 {vdd} 1.5n 50p 50p 3.95n 8n)
* en: low in periods 0-2; in period p = 3..18 it rises at 8p + 1.5 + (-0.4 + 0.1(p-3)) ns, falls at 8p + 6 ns
Ven en 0 pwl(0 0
+ 25.1n 0 25.15n {vdd} 30n {vdd} 30.05n 0
+ 33.2n 0 33.25n {vdd} 38n {vdd} 38.05n 0
+ 41.3n 0 41.35n {vdd} 46n {vdd} 46.05n 0
+ 49.4n 0 49.45n {vdd} 54n {vdd} 54.05n 0
+ 57.5n 0 57.55n {vdd} 62n {vdd} 62.05n 0
+ 65.6n 0 65.65n {vdd} 70n {vdd} 70.05n 0
+ 73.7n 0 73.75n {vdd} 78n {vdd} 78.05n 0
+ 81.8n 0 81.85n {vdd} 86n {vdd} 86.05n 0
+ 89.9n 0 89.95n {vdd} 94n {vdd} 94.05n 0
+ 98n 0 98.05n {vdd} 102n {vdd} 102.05n 0
+ 106.1n 0 106.15n {vdd} 110n {vdd} 110.05n 0
+ 114.2n 0 114.25n {vdd} 118n {vdd} 118.05n 0
+ 122.3n 0 122.35n {vdd} 126n {vdd} 126.05n 0
+ 130.4n 0 130.45n {vdd} 134n {vdd} 134.05n 0
+ 138.5n 0 138.55n {vdd} 142n {vdd} 142.05n 0
+ 146.6n 0 146.65n {vdd} 150n {vdd} 150.05n 0)
* clk_g = clk_u AND en, 100 ps gate delay: rises 100 ps after the later of clk_u and en
* (clk_u + 0.1 ns for offsets up to 0, en + 0.1 ns after), falls at clk_u's fall + 0.1 ns
Vclkg clk_g 0 pwl(0 0
+ 25.6n 0 25.65n {vdd} 29.6n {vdd} 29.65n 0
+ 33.6n 0 33.65n {vdd} 37.6n {vdd} 37.65n 0
+ 41.6n 0 41.65n {vdd} 45.6n {vdd} 45.65n 0
+ 49.6n 0 49.65n {vdd} 53.6n {vdd} 53.65n 0
+ 57.6n 0 57.65n {vdd} 61.6n {vdd} 61.65n 0
+ 65.7n 0 65.75n {vdd} 69.6n {vdd} 69.65n 0
+ 73.8n 0 73.85n {vdd} 77.6n {vdd} 77.65n 0
+ 81.9n 0 81.95n {vdd} 85.6n {vdd} 85.65n 0
+ 90n 0 90.05n {vdd} 93.6n {vdd} 93.65n 0
+ 98.1n 0 98.15n {vdd} 101.6n {vdd} 101.65n 0
+ 106.2n 0 106.25n {vdd} 109.6n {vdd} 109.65n 0
+ 114.3n 0 114.35n {vdd} 117.6n {vdd} 117.65n 0
+ 122.4n 0 122.45n {vdd} 125.6n {vdd} 125.65n 0
+ 130.5n 0 130.55n {vdd} 133.6n {vdd} 133.65n 0
+ 138.6n 0 138.65n {vdd} 141.6n {vdd} 141.65n 0
+ 146.7n 0 146.75n {vdd} 149.6n {vdd} 149.65n 0)

*    vinp   vinn   vra vrb clk_u clk_g en hi  vbn vbf out  vdd  vss
Xa vinhp  vinhn  vra vrb clk_u clk_g en hi1 vbn vbf outa vddu vss cmp_unit
Xb vinlp  vinln  vra vrb clk_u clk_g en hi0 vbn vbf outb vddu vss cmp_unit
Xc vinlpc vinlnc vra vrb clk_u clk_g en hi1 vbn vbf outc vddu vss cmp_unit

.control
set num_threads=1
save v(outa) v(outb) v(outc) v(vddu)
tran 5p 152.5n
let vd = v(vddu)
let na = v(outa)/vd
let nb = v(outb)/vd
let nc = v(outc)/vd
let errors = 0
let cases = 0
let dis_hi = 0
let missing = 0
foreach p 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let ts = 8e-9*($p + 1)
  let offs = (-0.4 + 0.1*($p - 3))
  * a failed meas keeps its old value: preset each to -1, which matches no level
  let oa = -1
  let ob = -1
  let oc = -1
  meas tran oa find na at=$&ts
  meas tran ob find nb at=$&ts
  meas tran oc find nc at=$&ts
  if oa < -0.5
    let missing = missing + 1
  end
  if ob < -0.5
    let missing = missing + 1
  end
  if oc < -0.5
    let missing = missing + 1
  end
  if abs(oa - 1) > 0.5
    let errors = errors + 1
  end
  if abs(ob) > 0.5
    let errors = errors + 1
  end
  if abs(oc - 1) < 0.5
    let dis_hi = dis_hi + 1
  end
  let cases = cases + 2
  echo "en at clk_u $&offs ns: out (a, b, c) / vdd at the next clk_rf: $&oa $&ob $&oc"
end
* a missing read already counts as an error for a and b (-1 matches no level)
let late_enable_errors = errors
if missing > 0
  echo "warning: $&missing reads of out failed"
end
let late_enable_cases = cases
let late_disagree_hi = dis_hi
echo "late_enable_errors = $&late_enable_errors"
echo "late_enable_cases = $&late_enable_cases"
echo "late_disagree_hi = $&late_disagree_hi"
.endc
.end
