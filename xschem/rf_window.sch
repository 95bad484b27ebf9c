v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_window: latched window comparator (range finder). win = (Vin >= v(vla)-v(vlb) OR use_lo = 0) AND (Vin < v(vha)-v(vhb) OR use_hi = 0), Vin = v(vinp)-v(vinn).} -1300 -1200 0 0 0.3 0.3 {}
T {Each edge: always-on differential-difference preamp (replica of the unit's front end), then a StrongARM latch on clk_rf.} -1300 -1160 0 0 0.25 0.25 {}
T {win is set or reset by dual-rail completion logic: it changes once per strobe, only when both edge decisions are complete (DR-3), and holds to the next clk_rf.} -1300 -1130 0 0 0.25 0.25 {}
T {vbf is not used in this cut (all bias from vbn).} -1300 -1100 0 0 0.25 0.25 {}
C {ipin.sym} -1600 -900 0 0 {name=p1 lab=vinp}
C {ipin.sym} -1600 -860 0 0 {name=p2 lab=vinn}
C {ipin.sym} -1600 -820 0 0 {name=p3 lab=vla}
C {ipin.sym} -1600 -780 0 0 {name=p4 lab=vlb}
C {ipin.sym} -1600 -740 0 0 {name=p5 lab=vha}
C {ipin.sym} -1600 -700 0 0 {name=p6 lab=vhb}
C {ipin.sym} -1600 -660 0 0 {name=p7 lab=use_lo}
C {ipin.sym} -1600 -620 0 0 {name=p8 lab=use_hi}
C {ipin.sym} -1600 -580 0 0 {name=p9 lab=clk_rf}
C {opin.sym} -1500 -540 0 0 {name=p10 lab=win}
C {ipin.sym} -1600 -500 0 0 {name=p11 lab=vbn}
C {ipin.sym} -1600 -460 0 0 {name=p12 lab=vbf}
C {iopin.sym} -1600 -420 0 0 {name=p13 lab=vdd}
C {iopin.sym} -1600 -380 0 0 {name=p14 lab=vss}

T {LOWER EDGE PREAMP (DDA). Pair A (vinp, vla), pair B (vinn, vlb); lon falls when Vin > v(vla)-v(vlb).} -1300 -1060 0 0 0.22 0.22 {}
T {M1-M4: input pairs W/L 20u/2u = 40 um^2 (offset 0.62 mV a device, DR-6); wide so that Vgs ~0.27 V at ss -20 C keeps tails >= 0.28 V at 0.55 V inputs} -1300 -1035 0 0 0.18 0.18 {}
T {M5,M6: 10 uA tails = 2 bias units (W 2u L 1u, m=2) as the vbn convention} -1300 -620 0 0 0.18 0.18 {}
T {R1,R2: rppd 0.5u x 50u = 25.8 kohm: gain gm*R 2.5 tt (2.0-2.9 over corners); CM drop 0.27 V keeps the 0.95 V input pair saturated at 1.08 V (Vds >= 0.18 V at slow_hot)} -1300 -1010 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -1200 -950 0 0 {name=R1 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -980 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -1200 -920 0 0 {name=l2 lab=lop}
C {sg13g2_pr/rppd.sym} -1000 -950 0 0 {name=R2 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -980 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -1000 -920 0 0 {name=l4 lab=lon}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -800 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -830 0 0 {name=l5 lab=lon}
C {lab_pin.sym} -1120 -800 0 0 {name=l6 lab=vinp}
C {lab_pin.sym} -1080 -770 0 0 {name=l7 lab=lta}
C {lab_pin.sym} -1080 -800 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -800 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -830 0 0 {name=l9 lab=lop}
C {lab_pin.sym} -920 -800 0 0 {name=l10 lab=vla}
C {lab_pin.sym} -880 -770 0 0 {name=l11 lab=lta}
C {lab_pin.sym} -880 -800 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -800 0 0 {name=M3 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -830 0 0 {name=l13 lab=lop}
C {lab_pin.sym} -720 -800 0 0 {name=l14 lab=vinn}
C {lab_pin.sym} -680 -770 0 0 {name=l15 lab=ltb}
C {lab_pin.sym} -680 -800 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -800 0 0 {name=M4 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -830 0 0 {name=l17 lab=lon}
C {lab_pin.sym} -520 -800 0 0 {name=l18 lab=vlb}
C {lab_pin.sym} -480 -770 0 0 {name=l19 lab=ltb}
C {lab_pin.sym} -480 -800 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -650 0 0 {name=M5 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -680 0 0 {name=l21 lab=lta}
C {lab_pin.sym} -1020 -650 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} -980 -620 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -980 -650 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -650 0 0 {name=M6 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -680 0 0 {name=l25 lab=ltb}
C {lab_pin.sym} -620 -650 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} -580 -620 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -580 -650 0 0 {name=l28 lab=vss}

T {UPPER EDGE PREAMP: same as the lower one (M7-M12, R3, R4), pairs (vinp, vha) and (vinn, vhb); hon falls when Vin > v(vha)-v(vhb).} 0 -1060 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 0 -950 0 0 {name=R3 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -980 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 0 -920 0 0 {name=l30 lab=hop}
C {sg13g2_pr/rppd.sym} 200 -950 0 0 {name=R4 w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -980 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 200 -920 0 0 {name=l32 lab=hon}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -800 0 0 {name=M7 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -830 0 0 {name=l33 lab=hon}
C {lab_pin.sym} 80 -800 0 0 {name=l34 lab=vinp}
C {lab_pin.sym} 120 -770 0 0 {name=l35 lab=hta}
C {lab_pin.sym} 120 -800 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -800 0 0 {name=M8 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l37 lab=hop}
C {lab_pin.sym} 280 -800 0 0 {name=l38 lab=vha}
C {lab_pin.sym} 320 -770 0 0 {name=l39 lab=hta}
C {lab_pin.sym} 320 -800 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -800 0 0 {name=M9 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -830 0 0 {name=l41 lab=hop}
C {lab_pin.sym} 480 -800 0 0 {name=l42 lab=vinn}
C {lab_pin.sym} 520 -770 0 0 {name=l43 lab=htb}
C {lab_pin.sym} 520 -800 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -800 0 0 {name=M10 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -830 0 0 {name=l45 lab=hon}
C {lab_pin.sym} 680 -800 0 0 {name=l46 lab=vhb}
C {lab_pin.sym} 720 -770 0 0 {name=l47 lab=htb}
C {lab_pin.sym} 720 -800 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -650 0 0 {name=M11 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -680 0 0 {name=l49 lab=hta}
C {lab_pin.sym} 180 -650 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 220 -620 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 -650 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -650 0 0 {name=M12 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -680 0 0 {name=l53 lab=htb}
C {lab_pin.sym} 580 -650 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 620 -620 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 -650 0 0 {name=l56 lab=vss}

T {LOWER EDGE STRONGARM on clk_rf. pl falls when Vin >= lower edge, nl when below; both precharged high while clk_rf is low.} -1300 -560 0 0 0.22 0.22 {}
T {M14,M15: latch input pair W/L 2u/0.2u: 8.7 mV pair sigma, /preamp gain 2.5 = 3.5 mV input-referred; small, for the 50 uA budget (dynamic share <= 10 uA)} -1300 -535 0 0 0.18 0.18 {}
T {M13: clock tail 1.5u/0.13u (decides in ~100 ps at 4 LSB, slow corners); M16-M19 regenerative pair 0.6u/0.13u (small: the latch energy counts in the 50 uA); M20-M23 reset 0.3u/0.13u (all four nodes reset, no memory between strobes)} -1300 -515 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -150 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -180 0 0 {name=l57 lab=lsx}
C {lab_pin.sym} -820 -150 0 0 {name=l58 lab=clk_rf}
C {lab_pin.sym} -780 -120 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -780 -150 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -250 0 0 {name=M14 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -280 0 0 {name=l61 lab=lxp}
C {lab_pin.sym} -1020 -250 0 0 {name=l62 lab=lop}
C {lab_pin.sym} -980 -220 0 0 {name=l63 lab=lsx}
C {lab_pin.sym} -980 -250 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -250 0 0 {name=M15 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -280 0 0 {name=l65 lab=lxn}
C {lab_pin.sym} -620 -250 0 0 {name=l66 lab=lon}
C {lab_pin.sym} -580 -220 0 0 {name=l67 lab=lsx}
C {lab_pin.sym} -580 -250 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -350 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -380 0 0 {name=l69 lab=pl}
C {lab_pin.sym} -1020 -350 0 0 {name=l70 lab=nl}
C {lab_pin.sym} -980 -320 0 0 {name=l71 lab=lxp}
C {lab_pin.sym} -980 -350 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -350 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -380 0 0 {name=l73 lab=nl}
C {lab_pin.sym} -620 -350 0 0 {name=l74 lab=pl}
C {lab_pin.sym} -580 -320 0 0 {name=l75 lab=lxn}
C {lab_pin.sym} -580 -350 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -450 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -480 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -1020 -450 0 0 {name=l78 lab=nl}
C {lab_pin.sym} -980 -420 0 0 {name=l79 lab=pl}
C {lab_pin.sym} -980 -450 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -450 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -480 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -620 -450 0 0 {name=l82 lab=pl}
C {lab_pin.sym} -580 -420 0 0 {name=l83 lab=nl}
C {lab_pin.sym} -580 -450 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -450 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -480 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -1220 -450 0 0 {name=l86 lab=clk_rf}
C {lab_pin.sym} -1180 -420 0 0 {name=l87 lab=pl}
C {lab_pin.sym} -1180 -450 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -450 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -480 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -420 -450 0 0 {name=l90 lab=clk_rf}
C {lab_pin.sym} -380 -420 0 0 {name=l91 lab=nl}
C {lab_pin.sym} -380 -450 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -300 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -330 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -1220 -300 0 0 {name=l94 lab=clk_rf}
C {lab_pin.sym} -1180 -270 0 0 {name=l95 lab=lxp}
C {lab_pin.sym} -1180 -300 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -420 -300 0 0 {name=l98 lab=clk_rf}
C {lab_pin.sym} -380 -270 0 0 {name=l99 lab=lxn}
C {lab_pin.sym} -380 -300 0 0 {name=l100 lab=vdd}

T {UPPER EDGE STRONGARM: same sizes as the lower one (M24-M34). ph falls when Vin >= upper edge, nh when below.} 0 -560 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l101 lab=hsx}
C {lab_pin.sym} 380 -150 0 0 {name=l102 lab=clk_rf}
C {lab_pin.sym} 420 -120 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 -150 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M25 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l105 lab=hxp}
C {lab_pin.sym} 180 -250 0 0 {name=l106 lab=hop}
C {lab_pin.sym} 220 -220 0 0 {name=l107 lab=hsx}
C {lab_pin.sym} 220 -250 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M26 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l109 lab=hxn}
C {lab_pin.sym} 580 -250 0 0 {name=l110 lab=hon}
C {lab_pin.sym} 620 -220 0 0 {name=l111 lab=hsx}
C {lab_pin.sym} 620 -250 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 0 {name=l113 lab=ph}
C {lab_pin.sym} 180 -350 0 0 {name=l114 lab=nh}
C {lab_pin.sym} 220 -320 0 0 {name=l115 lab=hxp}
C {lab_pin.sym} 220 -350 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -350 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l117 lab=nh}
C {lab_pin.sym} 580 -350 0 0 {name=l118 lab=ph}
C {lab_pin.sym} 620 -320 0 0 {name=l119 lab=hxn}
C {lab_pin.sym} 620 -350 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 180 -450 0 0 {name=l122 lab=nh}
C {lab_pin.sym} 220 -420 0 0 {name=l123 lab=ph}
C {lab_pin.sym} 220 -450 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 580 -450 0 0 {name=l126 lab=ph}
C {lab_pin.sym} 620 -420 0 0 {name=l127 lab=nh}
C {lab_pin.sym} 620 -450 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l130 lab=clk_rf}
C {lab_pin.sym} 20 -420 0 0 {name=l131 lab=ph}
C {lab_pin.sym} 20 -450 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -450 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -480 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 780 -450 0 0 {name=l134 lab=clk_rf}
C {lab_pin.sym} 820 -420 0 0 {name=l135 lab=nh}
C {lab_pin.sym} 820 -450 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l138 lab=clk_rf}
C {lab_pin.sym} 20 -270 0 0 {name=l139 lab=hxp}
C {lab_pin.sym} 20 -300 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l142 lab=clk_rf}
C {lab_pin.sym} 820 -270 0 0 {name=l143 lab=hxn}
C {lab_pin.sym} 820 -300 0 0 {name=l144 lab=vdd}

T {DECISION LOGIC on the latch outputs (active low, precharged high; the loser dips to ~0.86 V at 1.2 V, well above the ~0.55 V gate thresholds).} -1300 -40 0 0 0.22 0.22 {}
T {Dual rail: each edge gives pass, fail and done signals that rise at most once a strobe; sb (set) falls only when both edges pass, rb (reset) only when one edge fails and the other is done.} -1300 -15 0 0 0.18 0.18 {}
T {M35-M38: ulb = not use_lo, uhb = not use_hi (static pins; minimum inverters)} -1300 10 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 150 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 120 0 0 {name=l145 lab=ulb}
C {lab_pin.sym} -1120 150 0 0 {name=l146 lab=use_lo}
C {lab_pin.sym} -1080 180 0 0 {name=l147 lab=vss}
C {lab_pin.sym} -1080 150 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 50 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 20 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} -1120 50 0 0 {name=l150 lab=use_lo}
C {lab_pin.sym} -1080 80 0 0 {name=l151 lab=ulb}
C {lab_pin.sym} -1080 50 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 150 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 120 0 0 {name=l153 lab=uhb}
C {lab_pin.sym} -920 150 0 0 {name=l154 lab=use_hi}
C {lab_pin.sym} -880 180 0 0 {name=l155 lab=vss}
C {lab_pin.sym} -880 150 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 50 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 20 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} -920 50 0 0 {name=l158 lab=use_hi}
C {lab_pin.sym} -880 80 0 0 {name=l159 lab=uhb}
C {lab_pin.sym} -880 50 0 0 {name=l160 lab=vdd}

T {M39-M46: pslo = NAND(use_lo, pl) (above lower edge or no lower edge), pshi = NAND(use_hi, nh) (below upper edge or none); n 0.5u p 0.5u (light latch load; every gate toggles each strobe, so widths are kept small for the 50 uA budget)} -700 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 450 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 420 0 0 {name=l161 lab=pslo}
C {lab_pin.sym} -720 450 0 0 {name=l162 lab=pl}
C {lab_pin.sym} -680 480 0 0 {name=l163 lab=g1}
C {lab_pin.sym} -680 450 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 600 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 570 0 0 {name=l165 lab=g1}
C {lab_pin.sym} -720 600 0 0 {name=l166 lab=use_lo}
C {lab_pin.sym} -680 630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} -680 600 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 300 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 270 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -720 300 0 0 {name=l170 lab=pl}
C {lab_pin.sym} -680 330 0 0 {name=l171 lab=pslo}
C {lab_pin.sym} -680 300 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 300 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 270 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} -520 300 0 0 {name=l174 lab=use_lo}
C {lab_pin.sym} -480 330 0 0 {name=l175 lab=pslo}
C {lab_pin.sym} -480 300 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 450 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 420 0 0 {name=l177 lab=pshi}
C {lab_pin.sym} -320 450 0 0 {name=l178 lab=nh}
C {lab_pin.sym} -280 480 0 0 {name=l179 lab=g2}
C {lab_pin.sym} -280 450 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 600 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 570 0 0 {name=l181 lab=g2}
C {lab_pin.sym} -320 600 0 0 {name=l182 lab=use_hi}
C {lab_pin.sym} -280 630 0 0 {name=l183 lab=vss}
C {lab_pin.sym} -280 600 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} -320 300 0 0 {name=l186 lab=nh}
C {lab_pin.sym} -280 330 0 0 {name=l187 lab=pshi}
C {lab_pin.sym} -280 300 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} -120 300 0 0 {name=l190 lab=use_hi}
C {lab_pin.sym} -80 330 0 0 {name=l191 lab=pshi}
C {lab_pin.sym} -80 300 0 0 {name=l192 lab=vdd}

T {M47-M54: fllo = NOR(ulb, nl) (lower edge fails), flhi = NOR(uhb, ph) (upper edge fails); n 0.3u, p 1u in series} -1300 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 800 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 770 0 0 {name=l193 lab=fllo}
C {lab_pin.sym} -1120 800 0 0 {name=l194 lab=nl}
C {lab_pin.sym} -1080 830 0 0 {name=l195 lab=vss}
C {lab_pin.sym} -1080 800 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 800 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 770 0 0 {name=l197 lab=fllo}
C {lab_pin.sym} -920 800 0 0 {name=l198 lab=ulb}
C {lab_pin.sym} -880 830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} -880 800 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 1000 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 970 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -1120 1000 0 0 {name=l202 lab=ulb}
C {lab_pin.sym} -1080 1030 0 0 {name=l203 lab=g3}
C {lab_pin.sym} -1080 1000 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 1150 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 1120 0 0 {name=l205 lab=g3}
C {lab_pin.sym} -1120 1150 0 0 {name=l206 lab=nl}
C {lab_pin.sym} -1080 1180 0 0 {name=l207 lab=fllo}
C {lab_pin.sym} -1080 1150 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 800 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 770 0 0 {name=l209 lab=flhi}
C {lab_pin.sym} -720 800 0 0 {name=l210 lab=ph}
C {lab_pin.sym} -680 830 0 0 {name=l211 lab=vss}
C {lab_pin.sym} -680 800 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 800 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 770 0 0 {name=l213 lab=flhi}
C {lab_pin.sym} -520 800 0 0 {name=l214 lab=uhb}
C {lab_pin.sym} -480 830 0 0 {name=l215 lab=vss}
C {lab_pin.sym} -480 800 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1000 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 970 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} -720 1000 0 0 {name=l218 lab=uhb}
C {lab_pin.sym} -680 1030 0 0 {name=l219 lab=g4}
C {lab_pin.sym} -680 1000 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 1150 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 1120 0 0 {name=l221 lab=g4}
C {lab_pin.sym} -720 1150 0 0 {name=l222 lab=ph}
C {lab_pin.sym} -680 1180 0 0 {name=l223 lab=flhi}
C {lab_pin.sym} -680 1150 0 0 {name=l224 lab=vdd}

T {M55-M66: dnlo = NAND3(use_lo, pl, nl), dnhi = NAND3(use_hi, ph, nh): an edge has decided (or is unused); off the critical path (the other edge has >= 12 LSB): n 0.3u, p 0.5u} -300 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 770 0 0 {name=l225 lab=dnlo}
C {lab_pin.sym} -320 800 0 0 {name=l226 lab=pl}
C {lab_pin.sym} -280 830 0 0 {name=l227 lab=g5}
C {lab_pin.sym} -280 800 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 950 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 920 0 0 {name=l229 lab=g5}
C {lab_pin.sym} -320 950 0 0 {name=l230 lab=nl}
C {lab_pin.sym} -280 980 0 0 {name=l231 lab=g6}
C {lab_pin.sym} -280 950 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1100 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1070 0 0 {name=l233 lab=g6}
C {lab_pin.sym} -320 1100 0 0 {name=l234 lab=use_lo}
C {lab_pin.sym} -280 1130 0 0 {name=l235 lab=vss}
C {lab_pin.sym} -280 1100 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 800 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 770 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} -120 800 0 0 {name=l238 lab=pl}
C {lab_pin.sym} -80 830 0 0 {name=l239 lab=dnlo}
C {lab_pin.sym} -80 800 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 950 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 920 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} -120 950 0 0 {name=l242 lab=nl}
C {lab_pin.sym} -80 980 0 0 {name=l243 lab=dnlo}
C {lab_pin.sym} -80 950 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1100 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1070 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} -120 1100 0 0 {name=l246 lab=use_lo}
C {lab_pin.sym} -80 1130 0 0 {name=l247 lab=dnlo}
C {lab_pin.sym} -80 1100 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l249 lab=dnhi}
C {lab_pin.sym} 80 800 0 0 {name=l250 lab=nh}
C {lab_pin.sym} 120 830 0 0 {name=l251 lab=g7}
C {lab_pin.sym} 120 800 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 950 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 920 0 0 {name=l253 lab=g7}
C {lab_pin.sym} 80 950 0 0 {name=l254 lab=ph}
C {lab_pin.sym} 120 980 0 0 {name=l255 lab=g8}
C {lab_pin.sym} 120 950 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l257 lab=g8}
C {lab_pin.sym} 80 1100 0 0 {name=l258 lab=use_hi}
C {lab_pin.sym} 120 1130 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 120 1100 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l262 lab=nh}
C {lab_pin.sym} 320 830 0 0 {name=l263 lab=dnhi}
C {lab_pin.sym} 320 800 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 950 0 0 {name=M65 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 920 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 280 950 0 0 {name=l266 lab=ph}
C {lab_pin.sym} 320 980 0 0 {name=l267 lab=dnhi}
C {lab_pin.sym} 320 950 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=M66 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 280 1100 0 0 {name=l270 lab=use_hi}
C {lab_pin.sym} 320 1130 0 0 {name=l271 lab=dnhi}
C {lab_pin.sym} 320 1100 0 0 {name=l272 lab=vdd}

T {M67-M70: sb = NAND(pslo, pshi): set when both edges pass; n 0.5u (series) p 0.3u} 100 220 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=l273 lab=sb}
C {lab_pin.sym} 80 450 0 0 {name=l274 lab=pslo}
C {lab_pin.sym} 120 480 0 0 {name=l275 lab=g9}
C {lab_pin.sym} 120 450 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l277 lab=g9}
C {lab_pin.sym} 80 600 0 0 {name=l278 lab=pshi}
C {lab_pin.sym} 120 630 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l282 lab=pslo}
C {lab_pin.sym} 320 330 0 0 {name=l283 lab=sb}
C {lab_pin.sym} 320 300 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l286 lab=pshi}
C {lab_pin.sym} 520 330 0 0 {name=l287 lab=sb}
C {lab_pin.sym} 520 300 0 0 {name=l288 lab=vdd}

T {M71-M78: rb = AOI22(fllo, dnhi, flhi, dnlo): reset when one edge fails and the other is done; n 0.5u (series) p 0.5u} 500 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l289 lab=rb}
C {lab_pin.sym} 480 800 0 0 {name=l290 lab=fllo}
C {lab_pin.sym} 520 830 0 0 {name=l291 lab=g10}
C {lab_pin.sym} 520 800 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 950 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 0 {name=l293 lab=g10}
C {lab_pin.sym} 480 950 0 0 {name=l294 lab=dnhi}
C {lab_pin.sym} 520 980 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 520 950 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l297 lab=rb}
C {lab_pin.sym} 680 800 0 0 {name=l298 lab=flhi}
C {lab_pin.sym} 720 830 0 0 {name=l299 lab=g11}
C {lab_pin.sym} 720 800 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 950 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 920 0 0 {name=l301 lab=g11}
C {lab_pin.sym} 680 950 0 0 {name=l302 lab=dnlo}
C {lab_pin.sym} 720 980 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 720 950 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l306 lab=fllo}
C {lab_pin.sym} 920 830 0 0 {name=l307 lab=g12}
C {lab_pin.sym} 920 800 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1080 800 0 0 {name=l310 lab=dnhi}
C {lab_pin.sym} 1120 830 0 0 {name=l311 lab=g12}
C {lab_pin.sym} 1120 800 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 950 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 920 0 0 {name=l313 lab=g12}
C {lab_pin.sym} 880 950 0 0 {name=l314 lab=flhi}
C {lab_pin.sym} 920 980 0 0 {name=l315 lab=rb}
C {lab_pin.sym} 920 950 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 950 0 0 {name=M78 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 920 0 0 {name=l317 lab=g12}
C {lab_pin.sym} 1080 950 0 0 {name=l318 lab=dnlo}
C {lab_pin.sym} 1120 980 0 0 {name=l319 lab=rb}
C {lab_pin.sym} 1120 950 0 0 {name=l320 lab=vdd}

T {HOLD: NAND SR latch M79-M86 (q = NAND(sb, qb), qb = NAND(rb, q); sb, rb high between decisions: holds to the next decision); n 0.5u, p 0.5u (qb side p 1u: reset path)} 900 160 0 0 0.18 0.18 {}
T {M87-M90: win = NAND(qb, sb): rises one gate after sb on a set, falls one gate after qb on a reset; n 3u (series) p 2u for the drivers' inputs and wire} 900 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l321 lab=q}
C {lab_pin.sym} 880 450 0 0 {name=l322 lab=sb}
C {lab_pin.sym} 920 480 0 0 {name=l323 lab=g13}
C {lab_pin.sym} 920 450 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l325 lab=g13}
C {lab_pin.sym} 880 600 0 0 {name=l326 lab=qb}
C {lab_pin.sym} 920 630 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=l330 lab=sb}
C {lab_pin.sym} 1120 330 0 0 {name=l331 lab=q}
C {lab_pin.sym} 1120 300 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1280 300 0 0 {name=l334 lab=qb}
C {lab_pin.sym} 1320 330 0 0 {name=l335 lab=q}
C {lab_pin.sym} 1320 300 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l337 lab=qb}
C {lab_pin.sym} 1480 450 0 0 {name=l338 lab=rb}
C {lab_pin.sym} 1520 480 0 0 {name=l339 lab=g14}
C {lab_pin.sym} 1520 450 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l341 lab=g14}
C {lab_pin.sym} 1480 600 0 0 {name=l342 lab=q}
C {lab_pin.sym} 1520 630 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=M85 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l346 lab=rb}
C {lab_pin.sym} 1720 330 0 0 {name=l347 lab=qb}
C {lab_pin.sym} 1720 300 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=M86 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 1880 300 0 0 {name=l350 lab=q}
C {lab_pin.sym} 1920 330 0 0 {name=l351 lab=qb}
C {lab_pin.sym} 1920 300 0 0 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M87 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l353 lab=win}
C {lab_pin.sym} 1480 800 0 0 {name=l354 lab=sb}
C {lab_pin.sym} 1520 830 0 0 {name=l355 lab=g15}
C {lab_pin.sym} 1520 800 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 950 0 0 {name=M88 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 920 0 0 {name=l357 lab=g15}
C {lab_pin.sym} 1480 950 0 0 {name=l358 lab=qb}
C {lab_pin.sym} 1520 980 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1520 950 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=M89 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 1680 800 0 0 {name=l362 lab=sb}
C {lab_pin.sym} 1720 830 0 0 {name=l363 lab=win}
C {lab_pin.sym} 1720 800 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 800 0 0 {name=M90 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 1880 800 0 0 {name=l366 lab=qb}
C {lab_pin.sym} 1920 830 0 0 {name=l367 lab=win}
C {lab_pin.sym} 1920 800 0 0 {name=l368 lab=vdd}
