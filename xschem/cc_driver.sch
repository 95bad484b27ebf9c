v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cc_driver: current-control driver of one group of eight units. Static CMOS.} -900 -300 0 0 0.3 0.3 {}
T {en = w_lo | w_mid | w_hi | allon_s | none   (second-stage tail switches of the 8 units: 8 x 10 fF + 20 fF wire)} -900 -260 0 0 0.22 0.22 {}
T {hi = w_up | hi_in   (force level of the group's deselected units: 8 x 5 fF + 20 fF wire, and hi_in of driver g-1)} -900 -235 0 0 0.22 0.22 {}
T {clk_g = clk_u AND en   (the 8 StrongARM clocks: 8 x 15 fF + 30 fF wire). en is settled before clk_u rises, so the clk_u-to-clk_g path} -900 -210 0 0 0.22 0.22 {}
T {(one NAND2 with clk_u on the device next to the output, one inverter) sees the same static en whatever input set it: matched gating (DR-7).} -900 -185 0 0 0.22 0.22 {}
C {ipin.sym} -1100 -100 0 0 {name=p1 lab=w_lo}
C {ipin.sym} -1100 -60 0 0 {name=p2 lab=w_mid}
C {ipin.sym} -1100 -20 0 0 {name=p3 lab=w_hi}
C {ipin.sym} -1100 20 0 0 {name=p4 lab=w_up}
C {ipin.sym} -1100 60 0 0 {name=p5 lab=hi_in}
C {ipin.sym} -1100 100 0 0 {name=p6 lab=allon_s}
C {ipin.sym} -1100 140 0 0 {name=p7 lab=none}
C {ipin.sym} -1100 180 0 0 {name=p8 lab=clk_u}
C {opin.sym} -1000 220 0 0 {name=p9 lab=en}
C {opin.sym} -1000 260 0 0 {name=p10 lab=hi}
C {opin.sym} -1000 300 0 0 {name=p11 lab=clk_g}
C {iopin.sym} -1100 340 0 0 {name=p12 lab=vdd}
C {iopin.sym} -1100 380 0 0 {name=p13 lab=vss}

T {M1-M6: na = NOR3(w_lo, w_mid, w_hi); n 0.5u, p 3u (three in series); drives the en NAND only} -800 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l1 lab=na}
C {lab_pin.sym} -620 300 0 0 {name=l2 lab=w_lo}
C {lab_pin.sym} -580 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -580 300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 270 0 0 {name=l5 lab=na}
C {lab_pin.sym} -420 300 0 0 {name=l6 lab=w_mid}
C {lab_pin.sym} -380 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l9 lab=na}
C {lab_pin.sym} -220 300 0 0 {name=l10 lab=w_hi}
C {lab_pin.sym} -180 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -180 300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -820 0 0 0 {name=l14 lab=w_lo}
C {lab_pin.sym} -780 30 0 0 {name=l15 lab=a1}
C {lab_pin.sym} -780 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 120 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 90 0 0 {name=l17 lab=a1}
C {lab_pin.sym} -820 120 0 0 {name=l18 lab=w_mid}
C {lab_pin.sym} -780 150 0 0 {name=l19 lab=a2}
C {lab_pin.sym} -780 120 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 240 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 210 0 0 {name=l21 lab=a2}
C {lab_pin.sym} -820 240 0 0 {name=l22 lab=w_hi}
C {lab_pin.sym} -780 270 0 0 {name=l23 lab=na}
C {lab_pin.sym} -780 240 0 0 {name=l24 lab=vdd}

T {M7-M10: nb = NOR2(allon_s, none); n 0.5u, p 1u (two in series)} 0 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=nb}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=allon_s}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=none}
C {lab_pin.sym} 220 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=allon_s}
C {lab_pin.sym} 20 30 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 20 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l37 lab=b1}
C {lab_pin.sym} -20 120 0 0 {name=l38 lab=none}
C {lab_pin.sym} 20 150 0 0 {name=l39 lab=nb}
C {lab_pin.sym} 20 120 0 0 {name=l40 lab=vdd}

T {M11-M14: en = NAND2(na, nb); n 4u (series) p 3u: drives 100 fF of tail-switch gates and wire} 400 -120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l41 lab=en}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=na}
C {lab_pin.sym} 420 330 0 0 {name=l43 lab=c1}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l45 lab=c1}
C {lab_pin.sym} 380 450 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 420 480 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 450 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l50 lab=na}
C {lab_pin.sym} 420 30 0 0 {name=l51 lab=en}
C {lab_pin.sym} 420 0 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 620 30 0 0 {name=l55 lab=en}
C {lab_pin.sym} 620 0 0 0 {name=l56 lab=vdd}

T {M15-M18: gb = NAND2(clk_u, en), clk_u on the upper (output-side) NMOS, en below it; n 3u p 2u} 800 -120 0 0 0.18 0.18 {}
T {M19,M20: clk_g = not gb; n 6u p 16u: 150 fF in a few tens of ps} 800 -95 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l57 lab=gb}
C {lab_pin.sym} 780 300 0 0 {name=l58 lab=clk_u}
C {lab_pin.sym} 820 330 0 0 {name=l59 lab=c2}
C {lab_pin.sym} 820 300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 420 0 0 {name=l61 lab=c2}
C {lab_pin.sym} 780 450 0 0 {name=l62 lab=en}
C {lab_pin.sym} 820 480 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 820 450 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=clk_u}
C {lab_pin.sym} 820 30 0 0 {name=l67 lab=gb}
C {lab_pin.sym} 820 0 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l70 lab=en}
C {lab_pin.sym} 1020 30 0 0 {name=l71 lab=gb}
C {lab_pin.sym} 1020 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M19 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l73 lab=clk_g}
C {lab_pin.sym} 1180 300 0 0 {name=l74 lab=gb}
C {lab_pin.sym} 1220 330 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M20 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l78 lab=gb}
C {lab_pin.sym} 1220 30 0 0 {name=l79 lab=clk_g}
C {lab_pin.sym} 1220 0 0 0 {name=l80 lab=vdd}

T {M21-M24: hb = NOR2(w_up, hi_in); n 1u, p 2u (two in series). M25,M26: hi = not hb; n 4u p 8u: besides 60 fF, hi must hold
its level while eight deselected units' preloads pull on it at clk_u; with n 1u it rose to 0.13 V at slow_cold and the units
kept their old level (staircase at slow_cold, design notes). hi_in comes from the OR tree in monwin.spice} -800 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 700 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 670 0 0 {name=l81 lab=hb}
C {lab_pin.sym} -620 700 0 0 {name=l82 lab=w_up}
C {lab_pin.sym} -580 730 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -580 700 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 700 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l85 lab=hb}
C {lab_pin.sym} -420 700 0 0 {name=l86 lab=hi_in}
C {lab_pin.sym} -380 730 0 0 {name=l87 lab=vss}
C {lab_pin.sym} -380 700 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 500 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 470 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -820 500 0 0 {name=l90 lab=w_up}
C {lab_pin.sym} -780 530 0 0 {name=l91 lab=h1}
C {lab_pin.sym} -780 500 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 620 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 590 0 0 {name=l93 lab=h1}
C {lab_pin.sym} -820 620 0 0 {name=l94 lab=hi_in}
C {lab_pin.sym} -780 650 0 0 {name=l95 lab=hb}
C {lab_pin.sym} -780 620 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l97 lab=hi}
C {lab_pin.sym} -220 700 0 0 {name=l98 lab=hb}
C {lab_pin.sym} -180 730 0 0 {name=l99 lab=vss}
C {lab_pin.sym} -180 700 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=M26 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -220 500 0 0 {name=l102 lab=hb}
C {lab_pin.sym} -180 530 0 0 {name=l103 lab=hi}
C {lab_pin.sym} -180 500 0 0 {name=l104 lab=vdd}
