rf_edges: one range finder (rf_window) through level changes, 4 LSB overdrives and full-window jumps (DR-3), with open edges (DR-5)
* Window under test: lower edge at T_el, upper edge at T_eh, ideal ladder taps (a_e = 0.55 V + e * 6.25 mV,
* b_(64-e) likewise), so the edges sit at (el-32) and (eh-32) LSB. el = 4, eh = 20 is window W_1 (16 codes).
* Vin = v(vinp)-v(vinn) around 0.75 V, each input through 50 ohm, 100 ps edges. clk_rf at 125 MHz, strobe k
* rises at 8k+1 ns; the level for strobe k is applied at 8k-3 ns (4 ns ahead). Strobes 0-2 are warm-up.
* Two more cells on the same taps, each behind its own 50 ohm pair and on its own supply, have one edge
* removed by their pins as W_0 (use_lo = 0) and W_7 (use_hi = 0) have in the macro (DR-5).
* Figures:
*   t_win_ns        clk_rf 50 % to win 50 %, worst over the 4 LSB cases that change win
*   win_extra_edges edges of win beyond one in a strobe period, strobes 3..25 (all three cells)
*   win_wrong       strobe periods whose win before the next strobe is not the ideal one (cell under test)
*   win_open_wrong  the same for the two open-edge cells together (DR-5)
*   i_rf_ua         mean supply current of the cell under test, strobes 3..25
*   pre_gain        the lower preamp's differential output change between the settled levels 4 LSB below
*                   and 4 LSB above its edge (strobes 4 and 5, read 0.5 ns before each strobe), over 8 LSB
*   t_pre_ns        front-end delay, defined as for the unit's preamp: the input step lands at the strobe
*                   time minus the aperture (here 4 ns), and t_pre is the time from the middle of the step
*                   (the 100 ps source edge) to the zero crossing of the differential output of the preamp
*                   whose edge the step crosses; worst over every step that crosses an edge (4 LSB steps and
*                   full-window jumps), both preamps. t_pre_4lsb_ns: worst over the steps that end 4 LSB past
*                   the edge they cross.
* Start: the hold latch (win, qb) is the one memory node with clocks low; it starts reset (win = 0).

.param el=4 eh=20 lsb=12.5m vcm=0.75 seg=6.25m
.param tr=100p

* supplies: the cell under test alone on vdd; the open-edge cells on vdd2; bias references on vddb
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}

* bias: an ideal 5 uA into a diode-connected NMOS unit (vbn); one NMOS unit copy of it feeds the PMOS
* diode reference (vbf), as the bias_mirror makes vbf (every node with a defined DC path)
ibn vddb vbn 5u
xrn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xnf vbf vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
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
* no lower:  1    1   1   0   1    1     0     1     1    0    1     1   1   1   0   1   0   1   0   1   0    1    1
* no upper:  1    0   1   1   1    0     1     0     0    1    0     1   0   1   1   1   1   0   1   1   1    0    1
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
rsp0 sp vinp0 50
rsn0 sn vinn0 50
rsp7 sp vinp7 50
rsn7 sn vinn7 50

* clk_rf: 125 MHz, 50 ps edges, high 4 ns, first rise at 1 ns (low at the start: every latch precharged)
vclk clk_rf 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)

* the cell under test: both edges in use
xrf vinp vinn vla vlb vha vhb vdd vdd clk_rf win vbn vbf vdd vss rf_window
* open-edge cells: no lower edge (as W_0), no upper edge (as W_7)
xrf0 vinp0 vinn0 vla vlb vha vhb vss vdd2 clk_rf win0 vbn vbf vdd2 vss rf_window
xrf7 vinp7 vinn7 vla vlb vha vhb vdd2 vss clk_rf win7 vbn vbf vdd2 vss rf_window
* load on each win: three drivers' inputs and wire
cwin win 0 20f
cwin0 win0 0 20f
cwin7 win7 0 20f

.option method=gear reltol=1e-4
.ic v(win)=0 v(xrf.qb)={vdd} v(win0)=0 v(xrf0.qb)={vdd} v(win7)=0 v(xrf7.qb)={vdd}

.control
set num_threads=1
save v(win) v(win0) v(win7) v(vdd) i(vdd) v(xrf.lop) v(xrf.lon) v(xrf.hop) v(xrf.hon)
tran 5p 209n
let vh = v(vdd)[0]/2
* ideal win for strobes 0..25 (both edges, no lower edge, no upper edge) and the strobes whose win
* changes with 4 LSB on the deciding edge
compose expw values 1 1 1 1 0 1 0 1 0 0 0 0 0 0 1 0 1 0 1 0 0 0 1 0 0 1
compose exp0 values 1 1 1 1 1 1 0 1 1 0 1 1 0 1 1 1 1 0 1 0 1 0 1 0 1 1
compose exp7 values 1 1 1 1 0 1 1 1 0 1 0 0 1 0 1 0 1 1 1 1 0 1 1 1 0 1
compose odk values 4 5 6 7 14 15 16 17 18 19
* the levels in LSB, stored plus 50 (a leading minus sign would be read as a subtraction)
compose levp values 30 30 30 30 18 26 42 34 3.5 40.5 3.5 19.5 56.5 19.5 26 18 26 42 34 42 18 42 30 56.5 3.5 30
let lev = levp - 50
let vdl = v(xrf.lop) - v(xrf.lon)
let vdh = v(xrf.hop) - v(xrf.hon)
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
* t_pre: from the middle of each input step that crosses an edge to the zero crossing of that edge's preamp
* the edges in LSB: el - 32 and eh - 32 (the control block does not see .param values)
let el_lsb = -28
let eh_lsb = -12
let tpmax = 0
let tp4max = 0
let k = 4
while k < 26
  let ts = 8n*k - 3n + 50p
  let te = ts + 3.9n
  let lp = lev[k-1]
  let lc = lev[k]
  let ed = 0
  while ed < 2
    let edg = el_lsb
    if ed > 0
      let edg = eh_lsb
    end
    let s_p = 0
    if lp ge edg
      let s_p = 1
    end
    let s_c = 0
    if lc ge edg
      let s_c = 1
    end
    if s_p <> s_c
      let tz = -1
      if ed < 1
        meas tran tz when vdl=0 cross=1 from=$&ts to=$&te
      else
        meas tran tz when vdh=0 cross=1 from=$&ts to=$&te
      end
      let dp = tz - ts
      if tz < 0
        let dp = 1
      end
      echo "strobe $&k edge $&ed ($&lp -> $&lc LSB): t_pre = $&dp"
      if dp > tpmax
        let tpmax = dp
      end
      if abs(abs(lc - edg) - 4) < 0.01
        if dp > tp4max
          let tp4max = dp
        end
      end
    end
    let ed = ed + 1
  end
  let k = k + 1
end
let t_pre_ns = tpmax*1e9
let t_pre_4lsb_ns = tp4max*1e9
* edges beyond one in each strobe period (up to three looked for), and the final win of each period
let extra = 0
let wrong = 0
let owrong = 0
let k = 3
while k < 26
  let t0 = 8n*k + 1n
  let t1 = t0 + 8n
  let ts = t0 + 7.5n
  let cell = 0
  while cell < 3
    let nedg = 0
    let cc = 1
    while cc < 4
      let te = -1
      if cell eq 0
        meas tran te when v(win)=$&vh cross=$&cc from=$&t0 to=$&t1
      end
      if cell eq 1
        meas tran te when v(win0)=$&vh cross=$&cc from=$&t0 to=$&t1
      end
      if cell eq 2
        meas tran te when v(win7)=$&vh cross=$&cc from=$&t0 to=$&t1
      end
      if te > 0
        let nedg = nedg + 1
      end
      let cc = cc + 1
    end
    if nedg > 1
      let extra = extra + nedg - 1
    end
    let wv = -1
    if cell eq 0
      meas tran wv find v(win) at=$&ts
      let want = expw[k]
    end
    if cell eq 1
      meas tran wv find v(win0) at=$&ts
      let want = exp0[k]
    end
    if cell eq 2
      meas tran wv find v(win7) at=$&ts
      let want = exp7[k]
    end
    let wd = 0
    if wv > vh
      let wd = 1
    end
    if wv < 0
      let wd = 2
    end
    if wd <> want
      if cell eq 0
        let wrong = wrong + 1
      else
        let owrong = owrong + 1
      end
      echo "strobe $&k cell $&cell : win wrong"
    end
    let cell = cell + 1
  end
  let k = k + 1
end
* the lower preamp's gain over 4 LSB either side of its edge, read 0.5 ns before strobes 4 and 5
meas tran g4 find vdl at=32.5n
meas tran g5 find vdl at=40.5n
let pre_gain = (g5 - g4)/(8*12.5m)
meas tran iavg avg i(vdd) from=25n to=209n
let i_rf_ua = -iavg*1e6
let win_extra_edges = extra
let win_wrong = wrong
let win_open_wrong = owrong
echo "t_win_ns = $&t_win_ns"
echo "t_pre_ns = $&t_pre_ns"
echo "t_pre_4lsb_ns = $&t_pre_4lsb_ns"
echo "pre_gain = $&pre_gain"
echo "win_extra_edges = $&win_extra_edges"
echo "win_wrong = $&win_wrong"
echo "win_open_wrong = $&win_open_wrong"
echo "i_rf_ua = $&i_rf_ua"
.endc
.end
