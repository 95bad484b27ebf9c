v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Monwin clock generator: clk_rf = clk buffered; clk_u = clk_rf delayed by t_d (1.87 ns at tt).
t_d must exceed RF decision (0.6 ns) + enable settling + 0.2 ns, and with the preamp delay difference stay
<= 2.0 ns (aperture gap, DR-9). The delay comes from two current-starved stages whose sink current is set
by vbn (a bias current, so t_d ~ C * Vdd/2 / I tracks neither the process's speed nor its threshold).} -1000 -700 0 0 0 0.3 0.3 {}
T {I1, I2: clk input buffer; I2 (Wn 4u / Wp 8u) drives clk_rf: 8 range-finder latches, the delay line and
the all-on sampler, about 300 fF.} -1000 -520 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -300 0 0 {name=P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 -300 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -780 -330 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -780 -270 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} -780 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -200 0 0 {name=N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 -200 0 0 {name=l5 lab=clk}
C {lab_pin.sym} -780 -230 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} -780 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -780 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=P2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} -580 -330 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -580 -270 0 0 {name=l11 lab=clk_rf}
C {lab_pin.sym} -580 -300 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=N2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -200 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} -580 -230 0 0 {name=l14 lab=clk_rf}
C {lab_pin.sym} -580 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -580 -200 0 0 {name=l16 lab=vss}
T {S1: starved inverter on clk_rf; its pull-down runs through NS1 (vbn, 4 unit devices, 20 uA), so d1
falls slowly on clk_rf's rise; NC4, an NMOS capacitor of two W=1.75u L=1u fingers (about 44 fF from
0.5 to 1.1 V, where the timed edge runs, plus ~10 fF of gates) sets the slope: t_d must cover the range
finder's decision after a full-scale step plus the drivers' settling plus 0.2 ns at slow_cold
(enable_margin), while t_d plus the preamp delay difference stays under 2.0 ns (aperture_gap). It was a 4x4 um MIM, whose model puts 55 mohm
in series with the plate: with its ~1 fs pole on a node that slews every period, the macro's runs
stopped with 'timestep too small' as d1 or d2 crossed mid-rail (design notes). t_d 1.87 ns at tt,
2.19-2.20 ns at the slow corners, 2.03 ns at fast_hot (aperture bench); 2.2u fingers gave 2.28-2.64 ns
and an aperture gap of 2.32 ns at slow_hot, 1.5u fingers 1.63-1.96 ns. Its pull-up is fast.} -400 -520 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=PS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l17 lab=clk_rf}
C {lab_pin.sym} -280 -330 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -280 -270 0 0 {name=l19 lab=d1}
C {lab_pin.sym} -280 -300 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=NS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l21 lab=clk_rf}
C {lab_pin.sym} -280 -230 0 0 {name=l22 lab=d1}
C {lab_pin.sym} -280 -170 0 0 {name=l23 lab=s1}
C {lab_pin.sym} -280 -200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=NB1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} -280 -130 0 0 {name=l26 lab=s1}
C {lab_pin.sym} -280 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -280 -100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=NC4 l=1u w=1.75u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l29 lab=d1}
C {lab_pin.sym} -180 -130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -180 -70 0 0 {name=l30b lab=vss}
C {lab_pin.sym} -180 -100 0 0 {name=l30c lab=vss}
T {S2: the same starved stage on d1 (inverted polarity), so it delays clk_rf's fall by as much as S1
delays its rise: clk_u keeps a 50 % duty.} -100 -520 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=PS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 20 -330 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 20 -300 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=NS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 20 -230 0 0 {name=l36 lab=d2}
C {lab_pin.sym} 20 -170 0 0 {name=l37 lab=s2}
C {lab_pin.sym} 20 -200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=NB2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 20 -130 0 0 {name=l40 lab=s2}
C {lab_pin.sym} 20 -70 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=NC5 l=1u w=1.75u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 120 -130 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 120 -70 0 0 {name=l44b lab=vss}
C {lab_pin.sym} 120 -100 0 0 {name=l44c lab=vss}
T {I3, I4: restore the slow edges; I4 (Wn 8u / Wp 16u) drives clk_u: 8 drivers' gating and 63 units'
output latches, about 600 fF, with edges of ~50 ps.} 200 -520 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=P3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l45 lab=d2}
C {lab_pin.sym} 320 -330 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l47 lab=d3}
C {lab_pin.sym} 320 -300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=N3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l49 lab=d2}
C {lab_pin.sym} 320 -230 0 0 {name=l50 lab=d3}
C {lab_pin.sym} 320 -170 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=P4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l53 lab=d3}
C {lab_pin.sym} 520 -330 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 520 -270 0 0 {name=l55 lab=clk_u}
C {lab_pin.sym} 520 -300 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=N4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l57 lab=d3}
C {lab_pin.sym} 520 -230 0 0 {name=l58 lab=clk_u}
C {lab_pin.sym} 520 -170 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l60 lab=vss}
C {ipin.sym} -1100 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -1100 -260 0 0 {name=p2 lab=clk_rf}
C {opin.sym} -1100 -220 0 0 {name=p3 lab=clk_u}
C {ipin.sym} -1100 -180 0 0 {name=p4 lab=vbn}
C {iopin.sym} -1100 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1100 -100 0 0 {name=p6 lab=vss}
