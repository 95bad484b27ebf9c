* Monwin: 6-bit 125 MS/s flash ADC macro with selective current supply (IHP SG13G2, sg13_lv).
* Pins as in the architecture: vinp vinn refp refn ibias clk trim_lo[3:0] trim_hi[3:0] allon dout[5:0]
* vdd vss (buses written bit by bit, MSB first: tl3..tl0 = trim_lo, th3..th0 = trim_hi, d5..d0 = dout).
* Leaf cells (xschem, netlisted into build/xschem/): ladder, cmp_unit, rf_window, cc_driver, clkgen,
* bias_mirror. The comparator array is spice/cmp_array.spice; the encoder runs in d_cosim
* (spice/encoder.spice). Glue logic is from the kit's sg13g2_stdcell library.
.include cmp_array.spice
.include encoder.spice

.subckt monwin vinp vinn refp refn ibias clk tl3 tl2 tl1 tl0 th3 th2 th1 th0 allon d5 d4 d3 d2 d1 d0
+ vdd vss
xbias ibias vbn vbnc vbf vdd vss bias_mirror
xclk clk clk_rf clk_u vbn vdd vss clkgen
xarr vdd vss vinp vinn refp refn tl3 tl2 tl1 tl0 th3 th2 th1 th0 a4 b60 a12 b52 a20 b44 a28 b36 a36 b28
+ a44 b20 a52 b12 a60 b4 en0 en1 en2 en3 en4 en5 en6 en7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7
+ clkg0 clkg1 clkg2 clkg3 clkg4 clkg5 clkg6 clkg7 clk_u vbn vbf
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26
+ t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50
+ t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 cmp_array

* Range finders: window j is T_(8j-4) <= Vin < T_(8j+12), edges (a_e, b_(64-e)). W_0 has no lower
* edge and W_7 no upper edge (use_lo/use_hi low, DR-5); their unused edge inputs sit on a real tap.
xw0 vinp vinn a4 b60 a12 b52 vss vdd clk_rf w0 vbn vbf vdd vss rf_window
xw1 vinp vinn a4 b60 a20 b44 vdd vdd clk_rf w1 vbn vbf vdd vss rf_window
xw2 vinp vinn a12 b52 a28 b36 vdd vdd clk_rf w2 vbn vbf vdd vss rf_window
xw3 vinp vinn a20 b44 a36 b28 vdd vdd clk_rf w3 vbn vbf vdd vss rf_window
xw4 vinp vinn a28 b36 a44 b20 vdd vdd clk_rf w4 vbn vbf vdd vss rf_window
xw5 vinp vinn a36 b28 a52 b12 vdd vdd clk_rf w5 vbn vbf vdd vss rf_window
xw6 vinp vinn a44 b20 a60 b4 vdd vdd clk_rf w6 vbn vbf vdd vss rf_window
xw7 vinp vinn a52 b12 a60 b4 vdd vss clk_rf w7 vbn vbf vdd vss rf_window

* allon sampled at clk_rf with the windows, so a mode change acts at a strobe (DR-4).
xsa allon_s allon_sn clk_rf allon vdd vdd vss sg13g2_dfrbp_1
* none: no window set this period; every group is then enabled (fail-safe, DR-5).
xn0 nlo w0 w1 w2 w3 vdd vss sg13g2_nor4_1
xn1 nhi w4 w5 w6 w7 vdd vss sg13g2_nor4_1
xn2 none nlo nhi vdd vss sg13g2_and2_1

* Current-control drivers: en_g = W_(g-1) | W_g | W_(g+1) | allon_s | none, hi_g = W_(g+2) | up_(g+3),
* clk_g_g = clk_u & en_g. up_k = W_k | ... | W_7 comes from a two-level OR tree (lookahead), not from
* the next driver's hi: a six-stage ripple of hi reached group 0 0.45 ns after clk_u at tt (step
* bench, RV-2), while the tree's two levels settle with the enables.
xo6 up6 w6 w7 vdd vss sg13g2_or2_1
xo5 up5 w5 w6 w7 vdd vss sg13g2_or3_1
xo4 up4 w4 w5 w6 w7 vdd vss sg13g2_or4_1
xo3 up3 w3 up4 vdd vss sg13g2_or2_1
xd0 vss w0 w1 w2 up3 allon_s none clk_u en0 hi0 clkg0 vdd vss cc_driver
xd1 w0 w1 w2 w3 up4 allon_s none clk_u en1 hi1 clkg1 vdd vss cc_driver
xd2 w1 w2 w3 w4 up5 allon_s none clk_u en2 hi2 clkg2 vdd vss cc_driver
xd3 w2 w3 w4 w5 up6 allon_s none clk_u en3 hi3 clkg3 vdd vss cc_driver
xd4 w3 w4 w5 w6 w7 allon_s none clk_u en4 hi4 clkg4 vdd vss cc_driver
xd5 w4 w5 w6 w7 vss allon_s none clk_u en5 hi5 clkg5 vdd vss cc_driver
xd6 w5 w6 w7 vss hi7 allon_s none clk_u en6 hi6 clkg6 vdd vss cc_driver
xd7 w6 w7 vss vss vss allon_s none clk_u en7 hi7 clkg7 vdd vss cc_driver

* Encoder: majority, ones-count, register on clk_rf's rise; dout changes one clock after the sample.
xenc clk_rf t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 d0 d1 d2 d3 d4 d5 vdd vss encoder_cosim
.ends monwin
