v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Monwin reference ladder: two matched rppd strings, refn (0.55 V) to refp (0.95 V), 64 segments each.
String A: taps a_1..a_63, top segment trimmed by trim_hi (moves T_63 about 64 times more than T_1).
String B: taps b_1..b_63, top segment trimmed by trim_lo (b_63 sets T_1 = a_1 - b_63; moves T_1 most).
Both trims sit at the strings' tops: a PMOS switch there has Vsg ~0.95 V (3.5 kohm um at slow_cold),
where an NMOS switch at the 0.55 V bottom has 53 kohm um (measured, design notes).
Segment 12.5 ohm: string 800 ohm, 0.5 mA a string (0.4 mW from the references). Low for input
feedthrough along the strings (review case: 63 input pairs couple the input onto the taps) and tap
settling after kick (DR-10); not lower, since the trim switches' resistance must stay small beside it.} -1200 -1000 0 0 0.3 0.3 {}
T {Top segment of each string: t_0 = a_63 (b_63), then 15 trim resistors r = 2.5 ohm (0.1 LSB each)
to t_15; one PMOS switch per t_i to refp, chosen one-hot by the word: R_top = code * r + Ron.
Ron ~6 ohm (600 um): its drift over V and T (+-20 %) moves an end by <= 0.05 LSB.
Code 0 puts the end transition 0.26 LSB outward of ideal, code 15 1.24 LSB inward
(outward travel is bounded by refp); the untrimmed centre is about code 3.} -1200 -700 0 0 0.3 0.3 {}
T {RA, RB: 63 segments a string, rppd w=80u l=3.6u = 12.6 ohm (0.9 ohm of it contacts); wide for matching.} -1200 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -800 -200 0 0 {name=RA[62:0] w=80e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -230 0 0 {name=l1 lab=a[63:1]}
C {lab_pin.sym} -800 -170 0 0 {name=l2 lab=a[62:1],refn}
C {sg13g2_pr/rppd.sym} -600 -200 0 0 {name=RB[62:0] w=80e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -230 0 0 {name=l3 lab=b[63:1]}
C {lab_pin.sym} -600 -170 0 0 {name=l4 lab=b[62:1],refn}
T {TA, TB: trim resistors, rppd w=80u l=0.5u = 2.5 ohm each (0.1 LSB of the end transition).} -1200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -800 0 0 0 {name=TA[14:0] w=80e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -30 0 0 {name=l5 lab=ta[15:1]}
C {lab_pin.sym} -800 30 0 0 {name=l6 lab=ta[14:1],a[63]}
C {sg13g2_pr/rppd.sym} -600 0 0 0 {name=TB[14:0] w=80e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -30 0 0 {name=l7 lab=tb[15:1]}
C {lab_pin.sym} -600 30 0 0 {name=l8 lab=tb[14:1],b[63]}
T {SA, SB: tap switches to refp, PMOS w=600u l=0.13u (60 fingers of 10 um): Ron ~6 ohm, half a segment.} -1200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 200 0 0 {name=SA[15:0] l=0.13u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -840 200 0 0 {name=l9 lab=sa_n[15:0]}
C {lab_pin.sym} -800 170 0 0 {name=l10 lab=refp}
C {lab_pin.sym} -800 230 0 0 {name=l11 lab=ta[15:1],a[63]}
C {lab_pin.sym} -800 200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 200 0 0 {name=SB[15:0] l=0.13u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -640 200 0 0 {name=l13 lab=sb_n[15:0]}
C {lab_pin.sym} -600 170 0 0 {name=l14 lab=refp}
C {lab_pin.sym} -600 230 0 0 {name=l15 lab=tb[15:1],b[63]}
C {lab_pin.sym} -600 200 0 0 {name=l16 lab=vdd}
T {One-hot decoders: sa_n[i] = NAND4 of the literals of code i (index 15..0 left to right).
Minimum-size static gates (w=0.5u/1u l=0.13u): they hold a DC level on the switch gates.} -1200 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=IHP[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -200 0 0 {name=l17 lab=trim_hi[3:0]}
C {lab_pin.sym} -380 -230 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -380 -170 0 0 {name=l19 lab=th_b[3:0]}
C {lab_pin.sym} -380 -200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=IHN[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -100 0 0 {name=l21 lab=trim_hi[3:0]}
C {lab_pin.sym} -380 -130 0 0 {name=l22 lab=th_b[3:0]}
C {lab_pin.sym} -380 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -380 -100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=ILP[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l25 lab=trim_lo[3:0]}
C {lab_pin.sym} -180 -230 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -180 -170 0 0 {name=l27 lab=tl_b[3:0]}
C {lab_pin.sym} -180 -200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=ILN[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l29 lab=trim_lo[3:0]}
C {lab_pin.sym} -180 -130 0 0 {name=l30 lab=tl_b[3:0]}
C {lab_pin.sym} -180 -70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -180 -100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=DHP0[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l33 lab=8*(trim_hi[0],th_b[0])}
C {lab_pin.sym} 20 -230 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l35 lab=sa_n[15:0]}
C {lab_pin.sym} 20 -200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=DHP1[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l37 lab=4*(2*trim_hi[1],2*th_b[1])}
C {lab_pin.sym} 220 -230 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l39 lab=sa_n[15:0]}
C {lab_pin.sym} 220 -200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=DHP2[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l41 lab=2*(4*trim_hi[2],4*th_b[2])}
C {lab_pin.sym} 420 -230 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l43 lab=sa_n[15:0]}
C {lab_pin.sym} 420 -200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=DHP3[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l45 lab=8*trim_hi[3],8*th_b[3]}
C {lab_pin.sym} 620 -230 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l47 lab=sa_n[15:0]}
C {lab_pin.sym} 620 -200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=DHN3[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l49 lab=8*trim_hi[3],8*th_b[3]}
C {lab_pin.sym} 20 -80 0 0 {name=l50 lab=sa_n[15:0]}
C {lab_pin.sym} 20 -20 0 0 {name=l51 lab=nha[15:0]}
C {lab_pin.sym} 20 -50 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -50 0 0 {name=DHN2[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -50 0 0 {name=l53 lab=2*(4*trim_hi[2],4*th_b[2])}
C {lab_pin.sym} 220 -80 0 0 {name=l54 lab=nha[15:0]}
C {lab_pin.sym} 220 -20 0 0 {name=l55 lab=nhb[15:0]}
C {lab_pin.sym} 220 -50 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=DHN1[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 0 {name=l57 lab=4*(2*trim_hi[1],2*th_b[1])}
C {lab_pin.sym} 420 -80 0 0 {name=l58 lab=nhb[15:0]}
C {lab_pin.sym} 420 -20 0 0 {name=l59 lab=nhc[15:0]}
C {lab_pin.sym} 420 -50 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -50 0 0 {name=DHN0[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -50 0 0 {name=l61 lab=8*(trim_hi[0],th_b[0])}
C {lab_pin.sym} 620 -80 0 0 {name=l62 lab=nhc[15:0]}
C {lab_pin.sym} 620 -20 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 -50 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=DLP0[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l65 lab=8*(trim_lo[0],tl_b[0])}
C {lab_pin.sym} 20 120 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=l67 lab=sb_n[15:0]}
C {lab_pin.sym} 20 150 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=DLP1[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l69 lab=4*(2*trim_lo[1],2*tl_b[1])}
C {lab_pin.sym} 220 120 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 220 180 0 0 {name=l71 lab=sb_n[15:0]}
C {lab_pin.sym} 220 150 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=DLP2[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l73 lab=2*(4*trim_lo[2],4*tl_b[2])}
C {lab_pin.sym} 420 120 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 420 180 0 0 {name=l75 lab=sb_n[15:0]}
C {lab_pin.sym} 420 150 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=DLP3[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l77 lab=8*trim_lo[3],8*tl_b[3]}
C {lab_pin.sym} 620 120 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 620 180 0 0 {name=l79 lab=sb_n[15:0]}
C {lab_pin.sym} 620 150 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=DLN3[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l81 lab=8*trim_lo[3],8*tl_b[3]}
C {lab_pin.sym} 20 270 0 0 {name=l82 lab=sb_n[15:0]}
C {lab_pin.sym} 20 330 0 0 {name=l83 lab=nla[15:0]}
C {lab_pin.sym} 20 300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=DLN2[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l85 lab=2*(4*trim_lo[2],4*tl_b[2])}
C {lab_pin.sym} 220 270 0 0 {name=l86 lab=nla[15:0]}
C {lab_pin.sym} 220 330 0 0 {name=l87 lab=nlb[15:0]}
C {lab_pin.sym} 220 300 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=DLN1[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l89 lab=4*(2*trim_lo[1],2*tl_b[1])}
C {lab_pin.sym} 420 270 0 0 {name=l90 lab=nlb[15:0]}
C {lab_pin.sym} 420 330 0 0 {name=l91 lab=nlc[15:0]}
C {lab_pin.sym} 420 300 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=DLN0[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l93 lab=8*(trim_lo[0],tl_b[0])}
C {lab_pin.sym} 620 270 0 0 {name=l94 lab=nlc[15:0]}
C {lab_pin.sym} 620 330 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l96 lab=vss}
C {iopin.sym} -1300 -300 0 0 {name=p1 lab=refp}
C {iopin.sym} -1300 -260 0 0 {name=p2 lab=refn}
C {opin.sym} -1300 -220 0 0 {name=p3 lab=a[63:1]}
C {opin.sym} -1300 -180 0 0 {name=p4 lab=b[63:1]}
C {ipin.sym} -1300 -140 0 0 {name=p5 lab=trim_lo[3:0]}
C {ipin.sym} -1300 -100 0 0 {name=p6 lab=trim_hi[3:0]}
C {iopin.sym} -1300 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1300 -20 0 0 {name=p8 lab=vss}
