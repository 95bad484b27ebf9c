* unit_shares: input-referred offset of one cmp_unit by stage, on the schematic (DR-6)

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
* second-stage load drop (one side), for the offset estimate
let dr2op = v(vddu) - v(xdut.o2p)
set dr2_s = "$&dr2op"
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
* ---- input-referred offset by stage (DR-6), at this operating point. Each device's sigma from the
* kit's mismatch cards with its own W, L and m: sigma VT = A/sqrt(m W L), A = 3.9 mV um NMOS and
* 2.2 mV um PMOS, current factor 0.5 and 0.33 % um; rppd sigma R/R from its sheet (1.5 % um), width
* and length (0.01 um^1.5) terms. Referred to Vin through the pairs' transconductance G (a current
* into p1p or p1n), the preamp gain (at p1) or both gains (at o2). The StrongARM counts by its
* input pair alone.
let ga1 = {ma1_gm}
let ga2 = {ma2_gm}
let gb1 = {mb1_gm}
let gb2 = {mb2_gm}
let gpa = 2*ga1*ga2/(ga1 + ga2)
let gpb = 2*gb1*gb2/(gb1 + gb2)
let gin = (gpa + gpb)/2
* area of a device in um^2: m W L
let apr = {ma1_area}
let abl = {mbp_area}
let a21 = {m21_area}
let al1 = {ml1_area}
* pairs MA1, MA2, MB1, MB2
let ida = {ma1_ids}
let idb = {mb1_ids}
let svp = 3.9e-3/sqrt(apr)
let sbp = 0.005/sqrt(apr)
let v_pairs = 2*(gpa/gin)^2*(svp^2 + (sbp*ida/gpa)^2) + 2*(gpb/gin)^2*(svp^2 + (sbp*idb/gpb)^2)
* bleed MBP, MBN: a current error into p1
let gbl = {mbp_gm}
let ibl = {mbp_ids}
let v_bleed = 2*((gbl*2.2e-3)^2 + (ibl*0.0033)^2)/abl/gin^2
* loads RL1, RL2, carrying the pairs' current less the bleed's
let wrl = {rl1_w}
let lrl = {rl1_l}
let srl = sqrt(0.015^2/(wrl*lrl) + (0.01/wrl)^2/lrl + (0.01/lrl)^2/wrl)
let irl = ida + idb - ibl
let v_loads = 2*(irl*srl/gin)^2
* second stage M21, M22, at p1
let g21 = {m21_gm}
let i21 = {m21_ids}
let v_second = 2*((3.9e-3)^2 + (0.005*i21/g21)^2)/a21/gain_pre^2
* second-stage loads R21, R22: their drop's error at o2
let wr2 = {r21_w}
let lr2 = {r21_l}
let sr2 = sqrt(0.015^2/(wr2*lr2) + (0.01/wr2)^2/lr2 + (0.01/lr2)^2/wr2)
let dr2 = $dr2_s
let v_second_loads = 2*(dr2*sr2)^2/(gain_pre*gain_2nd)^2
* StrongARM inputs ML1, ML2, at o2
let v_latch = 2*(3.9e-3)^2/al1/(gain_pre*gain_2nd)^2
let v_all = v_pairs + v_bleed + v_loads + v_second + v_second_loads + v_latch
let offset_share_pairs = v_pairs/v_all
let offset_share_bleed = v_bleed/v_all
let offset_share_loads = v_loads/v_all
let offset_share_second = v_second/v_all
let offset_share_second_loads = v_second_loads/v_all
let offset_share_latch = v_latch/v_all
let offset_sigma_est_mv = sqrt(v_all)*1e3
echo "offset_share_pairs = $&offset_share_pairs"
echo "offset_share_bleed = $&offset_share_bleed"
echo "offset_share_loads = $&offset_share_loads"
echo "offset_share_second = $&offset_share_second"
echo "offset_share_second_loads = $&offset_share_second_loads"
echo "offset_share_latch = $&offset_share_latch"
echo "offset_sigma_est_mv = $&offset_sigma_est_mv"

.endc
.end
