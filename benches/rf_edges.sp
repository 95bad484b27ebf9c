rf_edges: one range finder (rf_window) through level changes, 4 LSB overdrives and full-window jumps (DR-3)
* Window under test: lower edge at T_el, upper edge at T_eh, ideal ladder taps (a_e = 0.55 V + e * 6.25 mV,
* b_(64-e) likewise), so the edges sit at (el-32) and (eh-32) LSB. el = 4, eh = 20 is window W_1 (16 codes).
* Vin = v(vinp)-v(vinn) around 0.75 V, each input through 50 ohm, 100 ps edges. clk_rf at 125 MHz, strobe k
* rises at 8k+1 ns; the level for strobe k is applied at 8k-3 ns (4 ns ahead). Strobes 0-2 are warm-up.
* Figures: t_win_ns (clk_rf 50 % to win 50 %, worst over the 4 LSB cases that change win),
* win_extra_edges (edges of win beyond one in a strobe period, strobes 3..25), win_wrong (strobe periods whose
* win before the next strobe is not the ideal one), i_rf_ua (mean supply current of the cell, strobes 3..25).

.param el=4 eh=20 lsb=12.5m vcm=0.75 seg=6.25m
.param tr=100p

* supplies: the cell alone on vdd; bias references on their own supply of the same value
vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}

* bias: an ideal 5 uA into a diode-connected reference of each kind (bias convention)
ibn vddb vbn 5u
xrn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
ibp vbf 0 5u
xrp vbf vbf vddb vddb sg13_lv_pmos w=4u l=1u ng=1 m=1

* ideal ladder taps for the two edges
vla vla 0 {0.55 + el*seg}
vlb vlb 0 {0.55 + (64-el)*seg}
vha vha 0 {0.55 + eh*seg}
vhb vhb 0 {0.55 + (64-eh)*seg}

* Vin in LSB (a PWL on node vlsb), then each input from vcm +- Vin/2 through 50 ohm
* strobe:   0-3   4   5   6   7    8     9    10    11    12   13    14  15  16  17  18  19  20  21  22  23   24   25
* Vin/LSB: -20  -32 -24  -8 -16 -46.5 -9.5 -46.5 -30.5  6.5 -30.5 -24 -32 -24  -8 -16  -8 -32  -8 -20  6.5 -46.5 -20
* win:       1    0   1   0   1    0     0     0     0    0    0     1   0   1   0   1   0   0   0   1   0    0    1
vlsb vlsb 0 pwl(0 -20 29n -20 29.1n -32 37n -32 37.1n -24 45n -24 45.1n -8 53n -8 53.1n -16
+ 61n -16 61.1n -46.5 69n -46.5 69.1n -9.5 77n -9.5 77.1n -46.5 85n -46.5 85.1n -30.5
+ 93n -30.5 93.1n 6.5 101n 6.5 101.1n -30.5 109n -30.5 109.1n -24 117n -24 117.1n -32
+ 125n -32 125.1n -24 133n -24 133.1n -8 141n -8 141.1n -16 149n -16 149.1n -8
+ 157n -8 157.1n -32 165n -32 165.1n -8 173n -8 173.1n -20 181n -20 181.1n 6.5
+ 189n 6.5 189.1n -46.5 197n -46.5 197.1n -20)
bsp sp 0 v = {vcm} + 0.5*{lsb}*v(vlsb)
bsn sn 0 v = {vcm} - 0.5*{lsb}*v(vlsb)
rsp sp vinp 50
rsn sn vinn 50

* clk_rf: 125 MHz, 50 ps edges, high 4 ns, first rise at 1 ns
vclk clk_rf 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)

* the cell: both edges in use
xrf vinp vinn vla vlb vha vhb vdd vdd clk_rf win vbn vbf vdd vss rf_window
* load on win: three drivers' inputs and wire
cwin win 0 20f

.option method=gear reltol=1e-4
.ic v(xrf.q)=0 v(xrf.qb)={vdd}

.control
set num_threads=1
tran 5p 209n
let vh = v(vdd)[0]/2
* ideal win for strobes 0..25 and the strobes whose win changes with 4 LSB on the deciding edge
compose expw values 1 1 1 1 0 1 0 1 0 0 0 0 0 0 1 0 1 0 1 0 0 0 1 0 0 1
compose odk values 4 5 6 7 14 15 16 17 18 19
* t_win: clk_rf 50 % to win 50 % in each 4 LSB case
let twmax = 0
let j = 0
while j < length(odk)
  let k = odk[j]
  let t0 = 8n*k + 1n
  let t1 = t0 + 4n
  let tw = -1
  meas tran tw when v(win)=$&vh cross=1 from=$&t0 to=$&t1
  let dt = tw - t0 - 25p
  if tw < 0
    let dt = 1
  end
  echo "strobe $&k : t_win = $&dt"
  if dt > twmax
    let twmax = dt
  end
  let j = j + 1
end
let t_win_ns = twmax*1e9
* edges beyond one in each strobe period (up to three looked for), and the final win of each period
let extra = 0
let wrong = 0
let k = 3
while k < 26
  let t0 = 8n*k + 1n
  let t1 = t0 + 8n
  let nedg = 0
  let c = 1
  while c < 4
    let te = -1
    meas tran te when v(win)=$&vh cross=$&c from=$&t0 to=$&t1
    if te > 0
      let nedg = nedg + 1
    end
    let c = c + 1
  end
  if nedg > 1
    let extra = extra + nedg - 1
  end
  let ts = t0 + 7.5n
  let wv = -1
  meas tran wv find v(win) at=$&ts
  let wd = 0
  if wv > vh
    let wd = 1
  end
  if wv < 0
    let wd = 2
  end
  if wd <> expw[k]
    let wrong = wrong + 1
    echo "strobe $&k : win wrong"
  end
  let k = k + 1
end
meas tran iavg avg i(vdd) from=25n to=209n
let i_rf_ua = -iavg*1e6
let win_extra_edges = extra
let win_wrong = wrong
echo "t_win_ns = $&t_win_ns"
echo "win_extra_edges = $&win_extra_edges"
echo "win_wrong = $&win_wrong"
echo "i_rf_ua = $&i_rf_ua"
.endc
.end
