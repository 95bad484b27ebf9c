v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_window: latched window comparator (range finder). win = (Vin >= v(vla)-v(vlb) OR use_lo = 0) AND (Vin < v(vha)-v(vhb) OR use_hi = 0), Vin = v(vinp)-v(vinn).} -1300 -1260 0 0 0.30 0.30 {}
T {Each edge: always-on differential-difference preamp, then a StrongARM latch on clk_rf; both feed a NAND set-reset latch of two complex gates, whose output is win. 56 devices (RV-7).} -1300 -1225 0 0 0.22 0.22 {}
T {One change a strobe (DR-3): a StrongARM pulls exactly one output low, so set (pl and nh low) and reset (nl or ph low) never meet in one strobe; set waits for both edges, reset is final as soon as one edge fails.} -1300 -1200 0 0 0.22 0.22 {}
T {Open edges (DR-5): use_lo = 0 bypasses pl in the set path (M38), cuts its pull-down branch (M44) and takes the reset pull-up M47 off (its source is use_lo); use_hi likewise (M40, M46, M48).} -1300 -1175 0 0 0.22 0.22 {}
T {Defined start (RV-9), clk_rf low: pl nl ph nh, and the StrongARM drains lxp lxn hxp hxn precharged to vdd; each tail (lsx, hsx) sits one Vgs below the higher preamp output, the input pair working as a source follower from the precharged drains, so only xw (between two off PMOS) and the hold latch (win, qb), the one memory, have no driven level; benches start the latch reset.} -1300 -1150 0 0 0.22 0.22 {}
T {vbf is not used in this cut (all bias from vbn).} -1300 -1125 0 0 0.22 0.22 {}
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
T {LOWER EDGE PREAMP (DDA). Pair A (vinp, vla), pair B (vinn, vlb); lop - lon > 0 when Vin > v(vla)-v(vlb).} -1300 -1060 0 0 0.22 0.22 {}
T {M1-M4: input pairs W/L 20u/2u = 40 um^2 (offset 0.62 mV a device, DR-6); wide so that Vgs ~0.27 V at ss -20 C keeps tails >= 0.28 V at 0.55 V inputs} -1300 -1035 0 0 0.18 0.18 {}
T {R1,R2: rppd 0.5u x 50u = 25.8 kohm: 4 LSB gain 2.0-2.8 over corners; CM drop 0.26 V keeps the 0.925 V edge pair saturated at 1.08 V (Vds 0.18 V at slow_hot, balance)} -1300 -1010 0 0 0.18 0.18 {}
T {M5,M6: 10 uA tails = 2 bias units (W 2u L 1u, m=2) as the vbn convention} -1300 -620 0 0 0.18 0.18 {}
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
T {UPPER EDGE PREAMP: same as the lower one (M7-M12, R3, R4), pairs (vinp, vha) and (vinn, vhb); hop - hon > 0 when Vin > v(vha)-v(vhb).} 0 -1060 0 0 0.22 0.22 {}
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
T {LOWER EDGE STRONGARM on clk_rf. pl falls when Vin >= lower edge (pass), nl when below (fail); all nodes precharged high while clk_rf is low.} -1300 -560 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -150 0 0 {name=M13 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -180 0 0 {name=l57 lab=lsx}
C {lab_pin.sym} -820 -150 0 0 {name=l58 lab=clk_rf}
C {lab_pin.sym} -780 -120 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -780 -150 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -250 0 0 {name=M15 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -280 0 0 {name=l65 lab=lxp}
C {lab_pin.sym} -1020 -250 0 0 {name=l66 lab=lop}
C {lab_pin.sym} -980 -220 0 0 {name=l67 lab=lsx}
C {lab_pin.sym} -980 -250 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -250 0 0 {name=M16 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -280 0 0 {name=l69 lab=lxn}
C {lab_pin.sym} -620 -250 0 0 {name=l70 lab=lon}
C {lab_pin.sym} -580 -220 0 0 {name=l71 lab=lsx}
C {lab_pin.sym} -580 -250 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -350 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -380 0 0 {name=l73 lab=pl}
C {lab_pin.sym} -1020 -350 0 0 {name=l74 lab=nl}
C {lab_pin.sym} -980 -320 0 0 {name=l75 lab=lxp}
C {lab_pin.sym} -980 -350 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -350 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -380 0 0 {name=l77 lab=nl}
C {lab_pin.sym} -620 -350 0 0 {name=l78 lab=pl}
C {lab_pin.sym} -580 -320 0 0 {name=l79 lab=lxn}
C {lab_pin.sym} -580 -350 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -450 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -480 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -1020 -450 0 0 {name=l82 lab=nl}
C {lab_pin.sym} -980 -420 0 0 {name=l83 lab=pl}
C {lab_pin.sym} -980 -450 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -450 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -480 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -620 -450 0 0 {name=l86 lab=pl}
C {lab_pin.sym} -580 -420 0 0 {name=l87 lab=nl}
C {lab_pin.sym} -580 -450 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -450 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -480 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -1220 -450 0 0 {name=l90 lab=clk_rf}
C {lab_pin.sym} -1180 -420 0 0 {name=l91 lab=pl}
C {lab_pin.sym} -1180 -450 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -450 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -480 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -420 -450 0 0 {name=l94 lab=clk_rf}
C {lab_pin.sym} -380 -420 0 0 {name=l95 lab=nl}
C {lab_pin.sym} -380 -450 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -300 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -330 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -1220 -300 0 0 {name=l98 lab=clk_rf}
C {lab_pin.sym} -1180 -270 0 0 {name=l99 lab=lxp}
C {lab_pin.sym} -1180 -300 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -420 -300 0 0 {name=l102 lab=clk_rf}
C {lab_pin.sym} -380 -270 0 0 {name=l103 lab=lxn}
C {lab_pin.sym} -380 -300 0 0 {name=l104 lab=vdd}
T {M15,M16: latch input pair W/L 2u/0.2u: 8.7 mV pair sigma, /preamp gain 2.0 (slow_hot) = 4.4 mV input-referred with the preamp pairs (budget 5 mV); 1.5u was 5.1 mV} -1300 -535 0 0 0.18 0.18 {}
T {M13: clock tail 0.75u/0.13u (0.57-0.58 ns to win at 4 LSB, slow corners; 1.5u gave 0.52-0.54 but its 16 tails fell 0.46 V in 33 ps together on a full-scale tone and stopped the macro's run, RV-16); M17-M20 regenerative pair 0.6u/0.13u (small: the latch energy counts in the 50 uA); M21-M24 reset 0.3u/0.13u (all four nodes reset, no memory between strobes)} -1300 -515 0 0 0.18 0.18 {}
T {No tail precharge: a PMOS that held lsx and hsx at vdd made 16 tails fall 0.9 V together at clk_rf, and the macro's runs stopped there ('timestep too small', design notes); without it the tails start at 0.7-0.92 V (0.92 V with a preamp output at the rail, full scale) and the decision is no slower (rf_edges)} -1300 -495 0 0 0.18 0.18 {}
T {UPPER EDGE STRONGARM: same sizes as the lower one (M25-M36). ph falls when Vin >= upper edge (fail), nh when below (pass).} 0 -560 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=M25 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l105 lab=hsx}
C {lab_pin.sym} 480 -150 0 0 {name=l106 lab=clk_rf}
C {lab_pin.sym} 520 -120 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 520 -150 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M27 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l113 lab=hxp}
C {lab_pin.sym} 280 -250 0 0 {name=l114 lab=hop}
C {lab_pin.sym} 320 -220 0 0 {name=l115 lab=hsx}
C {lab_pin.sym} 320 -250 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=M28 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 0 {name=l117 lab=hxn}
C {lab_pin.sym} 680 -250 0 0 {name=l118 lab=hon}
C {lab_pin.sym} 720 -220 0 0 {name=l119 lab=hsx}
C {lab_pin.sym} 720 -250 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -350 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l121 lab=ph}
C {lab_pin.sym} 280 -350 0 0 {name=l122 lab=nh}
C {lab_pin.sym} 320 -320 0 0 {name=l123 lab=hxp}
C {lab_pin.sym} 320 -350 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -350 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 0 {name=l125 lab=nh}
C {lab_pin.sym} 680 -350 0 0 {name=l126 lab=ph}
C {lab_pin.sym} 720 -320 0 0 {name=l127 lab=hxn}
C {lab_pin.sym} 720 -350 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -450 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 280 -450 0 0 {name=l130 lab=nh}
C {lab_pin.sym} 320 -420 0 0 {name=l131 lab=ph}
C {lab_pin.sym} 320 -450 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 680 -450 0 0 {name=l134 lab=ph}
C {lab_pin.sym} 720 -420 0 0 {name=l135 lab=nh}
C {lab_pin.sym} 720 -450 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 80 -450 0 0 {name=l138 lab=clk_rf}
C {lab_pin.sym} 120 -420 0 0 {name=l139 lab=ph}
C {lab_pin.sym} 120 -450 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -480 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 880 -450 0 0 {name=l142 lab=clk_rf}
C {lab_pin.sym} 920 -420 0 0 {name=l143 lab=nh}
C {lab_pin.sym} 920 -450 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l146 lab=clk_rf}
C {lab_pin.sym} 120 -270 0 0 {name=l147 lab=hxp}
C {lab_pin.sym} 120 -300 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l150 lab=clk_rf}
C {lab_pin.sym} 920 -270 0 0 {name=l151 lab=hxn}
C {lab_pin.sym} 920 -300 0 0 {name=l152 lab=vdd}
T {HOLD: NAND set-reset latch of two complex gates; set and reset come straight from the StrongARM outputs (active low), so no gate fights another and the latch holds while all four are high (clk_rf low, or before a decision).} -1300 40 0 0 0.22 0.22 {}
T {M37-M46: win = NOT(qb AND ((pl AND use_lo) OR (nh AND use_hi))). Set: pl and nh low pull win up through M37, M39 (1u each: win drives 20 fF) with the pull-down cut. Hold: win = NOT qb (M41 0.5u, M42 1u). M43/M45 0.7u, M44/M46 1u (static, on when the edge is used).} -1300 65 0 0 0.18 0.18 {}
T {M47-M52: qb = NAND3(win, nl, ph): a fail (nl or ph low) pulls qb up through M47 or M48 (1u), with its series pull-down cut; then win falls through M42. Sizes on pl, nl, ph, nh are the same (one 1u PMOS and one 0.7u NMOS gate each), so both StrongARM sides see equal loads.} -1300 90 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 300 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 270 0 0 {name=l153 lab=xw}
C {lab_pin.sym} -1120 300 0 0 {name=l154 lab=pl}
C {lab_pin.sym} -1080 330 0 0 {name=l155 lab=win}
C {lab_pin.sym} -1080 300 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 300 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 270 0 0 {name=l157 lab=xw}
C {lab_pin.sym} -920 300 0 0 {name=l158 lab=use_lo}
C {lab_pin.sym} -880 330 0 0 {name=l159 lab=win}
C {lab_pin.sym} -880 300 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 180 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 150 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} -1120 180 0 0 {name=l162 lab=nh}
C {lab_pin.sym} -1080 210 0 0 {name=l163 lab=xw}
C {lab_pin.sym} -1080 180 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 180 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 150 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} -920 180 0 0 {name=l166 lab=use_hi}
C {lab_pin.sym} -880 210 0 0 {name=l167 lab=xw}
C {lab_pin.sym} -880 180 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 180 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 150 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -720 180 0 0 {name=l170 lab=qb}
C {lab_pin.sym} -680 210 0 0 {name=l171 lab=win}
C {lab_pin.sym} -680 180 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 420 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 390 0 0 {name=l173 lab=win}
C {lab_pin.sym} -720 420 0 0 {name=l174 lab=qb}
C {lab_pin.sym} -680 450 0 0 {name=l175 lab=yw}
C {lab_pin.sym} -680 420 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 540 0 0 {name=M43 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 510 0 0 {name=l177 lab=yw}
C {lab_pin.sym} -820 540 0 0 {name=l178 lab=pl}
C {lab_pin.sym} -780 570 0 0 {name=l179 lab=y3}
C {lab_pin.sym} -780 540 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 660 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 630 0 0 {name=l181 lab=y3}
C {lab_pin.sym} -820 660 0 0 {name=l182 lab=use_lo}
C {lab_pin.sym} -780 690 0 0 {name=l183 lab=vss}
C {lab_pin.sym} -780 660 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 540 0 0 {name=M45 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 510 0 0 {name=l185 lab=yw}
C {lab_pin.sym} -620 540 0 0 {name=l186 lab=nh}
C {lab_pin.sym} -580 570 0 0 {name=l187 lab=y4}
C {lab_pin.sym} -580 540 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 660 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 630 0 0 {name=l189 lab=y4}
C {lab_pin.sym} -620 660 0 0 {name=l190 lab=use_hi}
C {lab_pin.sym} -580 690 0 0 {name=l191 lab=vss}
C {lab_pin.sym} -580 660 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 180 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 150 0 0 {name=l193 lab=use_lo}
C {lab_pin.sym} -220 180 0 0 {name=l194 lab=nl}
C {lab_pin.sym} -180 210 0 0 {name=l195 lab=qb}
C {lab_pin.sym} -180 180 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l197 lab=use_hi}
C {lab_pin.sym} -20 180 0 0 {name=l198 lab=ph}
C {lab_pin.sym} 20 210 0 0 {name=l199 lab=qb}
C {lab_pin.sym} 20 180 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 180 180 0 0 {name=l202 lab=win}
C {lab_pin.sym} 220 210 0 0 {name=l203 lab=qb}
C {lab_pin.sym} 220 180 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M50 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l205 lab=qb}
C {lab_pin.sym} -20 420 0 0 {name=l206 lab=nl}
C {lab_pin.sym} 20 450 0 0 {name=l207 lab=y1}
C {lab_pin.sym} 20 420 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M51 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l209 lab=y1}
C {lab_pin.sym} -20 540 0 0 {name=l210 lab=ph}
C {lab_pin.sym} 20 570 0 0 {name=l211 lab=y2}
C {lab_pin.sym} 20 540 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l213 lab=y2}
C {lab_pin.sym} -20 660 0 0 {name=l214 lab=win}
C {lab_pin.sym} 20 690 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l216 lab=vss}
