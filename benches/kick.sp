kick: the comparator array's kick on the ladder taps and on the input during full-scale steps

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vrp refp 0 0.95
vrn refn 0 0.55

* bias: ideal 20 uA into the mirror's input
iib vdd ibias 20u
xbias ibias vbn vbnc vbf vdd vss bias_mirror

* trim words at 3 (0011), the untrimmed centre of both words (the step bench's words)
vtl3 tl3 0 0
vtl2 tl2 0 0
vtl1 tl1 0 {vdd}
vtl0 tl0 0 {vdd}
vth3 th3 0 0
vth2 th2 0 0
vth1 th1 0 {vdd}
vth0 th0 0 {vdd}

* input: each side through 50 ohm; LOW = 0.559375 / 0.940625 V, HIGH = 0.940625 / 0.559375 V
vsp sp 0 pwl(0 0.559375 27.30n 0.559375 27.40n 0.940625 51.30n 0.940625 51.40n 0.559375
+ 74.80n 0.559375 74.90n 0.940625 98.80n 0.940625 98.90n 0.559375 123.53n 0.559375 123.63n 0.940625
+ 147.53n 0.940625 147.63n 0.559375 171.80n 0.559375 171.90n 0.940625 195.80n 0.940625 195.90n 0.559375)
vsn sn 0 pwl(0 0.940625 27.30n 0.940625 27.40n 0.559375 51.30n 0.559375 51.40n 0.940625
+ 74.80n 0.940625 74.90n 0.559375 98.80n 0.559375 98.90n 0.940625 123.53n 0.940625 123.63n 0.559375
+ 147.53n 0.559375 147.63n 0.940625 171.80n 0.940625 171.90n 0.559375 195.80n 0.559375 195.90n 0.940625)
rsp sp vinp 50
rsn sn vinn 50

* windows: wlo = 1 while the held window is W_0 (level LOW at clk_rf), whi = 1 while it is W_7;
* each changes 0.6 ns after the first clk_rf that sees the new level
vwlo wlo 0 pwl(0 {vdd} 33.60n {vdd} 33.65n 0 57.60n 0 57.65n {vdd} 81.60n {vdd} 81.65n 0
+ 105.60n 0 105.65n {vdd} 129.60n {vdd} 129.65n 0 153.60n 0 153.65n {vdd} 177.60n {vdd} 177.65n 0
+ 201.60n 0 201.65n {vdd})
bwhi whi 0 v = {vdd} - v(wlo)
vzero zero 0 0

* clocks, 50 ps edges: clk_u every period; each clk_g 30 ps later while its group is enabled
vclku clk_u 0 pulse(0 {vdd} 3.65n 50p 50p 3.95n 8n)
vcku30 cku30 0 pulse(0 {vdd} 3.68n 50p 50p 3.95n 8n)
bclkg0 clkg0 0 v = v(cku30) * v(wlo) / {vdd}
bclkg1 clkg1 0 v = v(cku30) * v(wlo) / {vdd}
bclkg6 clkg6 0 v = v(cku30) * v(whi) / {vdd}
bclkg7 clkg7 0 v = v(cku30) * v(whi) / {vdd}

* en_g = W_(g-1) | W_g | W_(g+1): groups 0, 1 on W_0, groups 6, 7 on W_7, groups 2-5 never;
* hi_g = OR of W_j, j >= g + 2: groups 0-5 on W_7
.include ../spice/cmp_array.spice
xarr vdd vss vinp vinn refp refn tl3 tl2 tl1 tl0 th3 th2 th1 th0
+ a4 b60 a12 b52 a20 b44 a28 b36 a36 b28 a44 b20 a52 b12 a60 b4
+ wlo wlo zero zero zero zero whi whi
+ whi whi whi whi whi whi zero zero
+ clkg0 clkg1 zero zero zero zero clkg6 clkg7 clk_u vbn vbf
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 cmp_array

.control
save v(clk_u) v(vinp) v(vinn) v(sp) v(sn) v(a28) v(b36) v(a36) v(b28)
+ v(xarr.a1) v(xarr.b63) v(xarr.a2) v(xarr.b62) v(xarr.a62) v(xarr.b2) v(xarr.a63) v(xarr.b1)
+ v(t1) v(t2) v(t62) v(t63)
+ v(xarr.xu1.p1p) v(xarr.xu1.p1n) v(xarr.xu1.o2p) v(xarr.xu1.o2n)
+ v(xarr.xu2.p1p) v(xarr.xu2.p1n) v(xarr.xu2.o2p) v(xarr.xu2.o2n)
+ v(xarr.xu62.p1p) v(xarr.xu62.p1n) v(xarr.xu62.o2p) v(xarr.xu62.o2n)
+ v(xarr.xu63.p1p) v(xarr.xu63.p1n) v(xarr.xu63.o2p) v(xarr.xu63.o2n)
+ v(xarr.xu1.ta) v(xarr.xu1.tb) v(xarr.xu32.ta) v(xarr.xu32.tb)
tran 0.1n 214n 0 0.1n
wrdata kick.txt v(clk_u) v(vinp) v(vinn) v(sp) v(sn) v(a28) v(b36) v(a36) v(b28)
+ v(xarr.a1) v(xarr.b63) v(xarr.a2) v(xarr.b62) v(xarr.a62) v(xarr.b2) v(xarr.a63) v(xarr.b1)
+ v(t1) v(t2) v(t62) v(t63)
+ v(xarr.xu1.p1p) v(xarr.xu1.p1n) v(xarr.xu1.o2p) v(xarr.xu1.o2n)
+ v(xarr.xu2.p1p) v(xarr.xu2.p1n) v(xarr.xu2.o2p) v(xarr.xu2.o2n)
+ v(xarr.xu62.p1p) v(xarr.xu62.p1n) v(xarr.xu62.o2p) v(xarr.xu62.o2n)
+ v(xarr.xu63.p1p) v(xarr.xu63.p1n) v(xarr.xu63.o2p) v(xarr.xu63.o2n)
+ v(xarr.xu1.ta) v(xarr.xu1.tb) v(xarr.xu32.ta) v(xarr.xu32.tb)
echo "kick_run_done = 1"
.endc
.end
