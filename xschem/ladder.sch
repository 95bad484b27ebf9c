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
settling after kick (DR-10); not lower, since the trim switches' resistance must stay small beside it.} -1400 -1300 0 0 0.3 0.3 {}
T {Top segment of each string, code = 4k + j (k = word[3:2], j = word[1:0]): two one-hot stages in series.
Coarse stage: refp -> one of 4 PMOS switches -> tap c_k of a chain of three 4r resistors ending at x.
Fine stage: x -> one of 4 PMOS switches -> tap f_j of a chain of three r resistors ending at a_63 (b_63).
R_top = (4k + j) r + 2 Ron, r = 2.5 ohm (0.1 LSB of the end transition): the same 16 steps as a
one-hot of 16, with 8 switches and two 2-to-4 decoders a word instead of 16 switches and 16 NAND4s.
Exactly one switch of each stage carries the string current; each switch is 1200 um (Ron ~3 ohm), so
2 Ron ~6 ohm as the single 600 um switch before: the same outward travel (~0.3 LSB from code 3) and drift.} -1400 -1050 0 0 0.3 0.3 {}
T {RA, RB: 63 segments a string, rppd w=80u l=3.6u = 12.6 ohm (0.9 ohm of it contacts); wide for matching.} -1400 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -1300 -700 0 0 {name=RA[62:0] w=80e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 -730 0 0 {name=l1 lab=a[63:1]}
C {lab_pin.sym} -1300 -670 0 0 {name=l2 lab=a[62:1],refn}
C {sg13g2_pr/rppd.sym} -1100 -700 0 0 {name=RB[62:0] w=80e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1100 -730 0 0 {name=l3 lab=b[63:1]}
C {lab_pin.sym} -1100 -670 0 0 {name=l4 lab=b[62:1],refn}
T {FA, FB: fine chain, rppd w=80u l=0.5u = 2.5 ohm (one step, 0.1 LSB); f_0 is a_63 (b_63).} -1400 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -1300 -500 0 0 {name=FA[2:0] w=80e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 -530 0 0 {name=l5 lab=fa[3:1]}
C {lab_pin.sym} -1300 -470 0 0 {name=l6 lab=fa[2:1],a[63]}
C {sg13g2_pr/rppd.sym} -1100 -500 0 0 {name=FB[2:0] w=80e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1100 -530 0 0 {name=l7 lab=fb[3:1]}
C {lab_pin.sym} -1100 -470 0 0 {name=l8 lab=fb[2:1],b[63]}
T {CA, CB: coarse chain, rppd w=80u l=2.81u = 10.0 ohm (four steps: 0.875 ohm of contacts + 260 ohm/sq body,
so one device of 4r, not four in series; its tracking error with corners stays under 0.03 LSB a step); c_0 is x.} -1400 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -1300 -300 0 0 {name=CA[2:0] w=80e-6 l=2.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1300 -330 0 0 {name=l9 lab=ca[3:1]}
C {lab_pin.sym} -1300 -270 0 0 {name=l10 lab=ca[2:1],xa}
C {sg13g2_pr/rppd.sym} -1100 -300 0 0 {name=CB[2:0] w=80e-6 l=2.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1100 -330 0 0 {name=l11 lab=cb[3:1]}
C {lab_pin.sym} -1100 -270 0 0 {name=l12 lab=cb[2:1],xb}
T {SCA, SCB: coarse switches refp -> c_k; SFA, SFB: fine switches x -> f_j. PMOS w=1200u l=0.13u (120 fingers of 10 um),
Ron ~3 ohm each; gate ~2.5 pF, driven low (on) by its NAND2's stack, high (off) by its slower pull-ups.} -1400 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -80 0 0 {name=SCA[3:0] l=0.13u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -80 0 0 {name=l13 lab=sca_n[3:0]}
C {lab_pin.sym} -1280 -110 0 0 {name=l14 lab=refp}
C {lab_pin.sym} -1280 -50 0 0 {name=l15 lab=ca[3:1],xa}
C {lab_pin.sym} -1280 -80 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -80 0 0 {name=SFA[3:0] l=0.13u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -80 0 0 {name=l17 lab=sfa_n[3:0]}
C {lab_pin.sym} -1080 -110 0 0 {name=l18 lab=xa}
C {lab_pin.sym} -1080 -50 0 0 {name=l19 lab=fa[3:1],a[63]}
C {lab_pin.sym} -1080 -80 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -80 0 0 {name=SCB[3:0] l=0.13u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -80 0 0 {name=l21 lab=scb_n[3:0]}
C {lab_pin.sym} -880 -110 0 0 {name=l22 lab=refp}
C {lab_pin.sym} -880 -50 0 0 {name=l23 lab=cb[3:1],xb}
C {lab_pin.sym} -880 -80 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -80 0 0 {name=SFB[3:0] l=0.13u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -80 0 0 {name=l25 lab=sfb_n[3:0]}
C {lab_pin.sym} -680 -110 0 0 {name=l26 lab=xb}
C {lab_pin.sym} -680 -50 0 0 {name=l27 lab=fb[3:1],b[63]}
C {lab_pin.sym} -680 -80 0 0 {name=l28 lab=vdd}
T {Decoders: four 2-to-4 one-hot decoders (trim_hi[1:0] -> SFA, trim_hi[3:2] -> SCA, trim_lo[1:0] -> SFB, trim_lo[3:2] -> SCB).
Literals: each word bit drives two inverters: IN gives n, IS (small) feeds IP, which gives p; so n and p
change within one small-inverter delay of each other (the pin carries ~60 fF).
Output m = 2 s1 + s0: out_m = NAND2(L1(s1), L0(s0)), a static CMOS gate holding its switch gate at vdd or vss.
The two gates that share L1 share its bottom NMOS NB; while NB is off, NK (gate L1) holds their middle node
at vdd. So every node of the decoder is tied to a rail or a driven node through an on device in every state
(no node rests between two off devices, where only leakage would set it).
Make-before-break: the stack pulls the new switch gate down (on) faster than the two pull-ups lift the old
one (off): during a word change some switch of each stage keeps its gate below 0.43 V (Vsg >= 0.52 V, at most
~105 ohm at slow_cold for some tens of ps, 3 ohm settled), so the top segment is never left open.} -600 -820 0 0 0.25 0.25 {}
T {IN, IP: literal inverters, NMOS 12u / PMOS 24u (n) and 12u / 24u (p), l=0.13u: each literal drives up to 2 x 56u of NMOS and 2 x 20u of PMOS
(~0.4 pF), edges ~0.15 ns at slow_cold. IS: NMOS 4u / PMOS 8u, drives IP only. NK: PMOS 1u, a keeper that carries no current in DC.} -600 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -480 0 0 {name=INP1[3:0] l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -480 0 0 {name=l29 lab=trim_hi[1],trim_hi[3],trim_lo[1],trim_lo[3]}
C {lab_pin.sym} -480 -510 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -480 -450 0 0 {name=l31 lab=hf1n,hc1n,lf1n,lc1n}
C {lab_pin.sym} -480 -480 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -380 0 0 {name=INN1[3:0] l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -380 0 0 {name=l33 lab=trim_hi[1],trim_hi[3],trim_lo[1],trim_lo[3]}
C {lab_pin.sym} -480 -410 0 0 {name=l34 lab=hf1n,hc1n,lf1n,lc1n}
C {lab_pin.sym} -480 -350 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -480 -380 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -480 0 0 {name=INP0[3:0] l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -480 0 0 {name=l37 lab=trim_hi[0],trim_hi[2],trim_lo[0],trim_lo[2]}
C {lab_pin.sym} -280 -510 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -280 -450 0 0 {name=l39 lab=hf0n,hc0n,lf0n,lc0n}
C {lab_pin.sym} -280 -480 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -380 0 0 {name=INN0[3:0] l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -380 0 0 {name=l41 lab=trim_hi[0],trim_hi[2],trim_lo[0],trim_lo[2]}
C {lab_pin.sym} -280 -410 0 0 {name=l42 lab=hf0n,hc0n,lf0n,lc0n}
C {lab_pin.sym} -280 -350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} -280 -380 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=ISP1[3:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -480 0 0 {name=l45 lab=trim_hi[1],trim_hi[3],trim_lo[1],trim_lo[3]}
C {lab_pin.sym} 320 -510 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 320 -450 0 0 {name=l47 lab=hf1s,hc1s,lf1s,lc1s}
C {lab_pin.sym} 320 -480 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=ISN1[3:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -380 0 0 {name=l49 lab=trim_hi[1],trim_hi[3],trim_lo[1],trim_lo[3]}
C {lab_pin.sym} 320 -410 0 0 {name=l50 lab=hf1s,hc1s,lf1s,lc1s}
C {lab_pin.sym} 320 -350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 320 -380 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -480 0 0 {name=ISP0[3:0] l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -480 0 0 {name=l53 lab=trim_hi[0],trim_hi[2],trim_lo[0],trim_lo[2]}
C {lab_pin.sym} 520 -510 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 520 -450 0 0 {name=l55 lab=hf0s,hc0s,lf0s,lc0s}
C {lab_pin.sym} 520 -480 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -380 0 0 {name=ISN0[3:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -380 0 0 {name=l57 lab=trim_hi[0],trim_hi[2],trim_lo[0],trim_lo[2]}
C {lab_pin.sym} 520 -410 0 0 {name=l58 lab=hf0s,hc0s,lf0s,lc0s}
C {lab_pin.sym} 520 -350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 520 -380 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -480 0 0 {name=IPP1[3:0] l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -480 0 0 {name=l61 lab=hf1s,hc1s,lf1s,lc1s}
C {lab_pin.sym} -80 -510 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} -80 -450 0 0 {name=l63 lab=hf1p,hc1p,lf1p,lc1p}
C {lab_pin.sym} -80 -480 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -380 0 0 {name=IPN1[3:0] l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -380 0 0 {name=l65 lab=hf1s,hc1s,lf1s,lc1s}
C {lab_pin.sym} -80 -410 0 0 {name=l66 lab=hf1p,hc1p,lf1p,lc1p}
C {lab_pin.sym} -80 -350 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -80 -380 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -480 0 0 {name=IPP0[3:0] l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -480 0 0 {name=l69 lab=hf0s,hc0s,lf0s,lc0s}
C {lab_pin.sym} 120 -510 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 120 -450 0 0 {name=l71 lab=hf0p,hc0p,lf0p,lc0p}
C {lab_pin.sym} 120 -480 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -380 0 0 {name=IPN0[3:0] l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -380 0 0 {name=l73 lab=hf0s,hc0s,lf0s,lc0s}
C {lab_pin.sym} 120 -410 0 0 {name=l74 lab=hf0p,hc0p,lf0p,lc0p}
C {lab_pin.sym} 120 -350 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 120 -380 0 0 {name=l76 lab=vss}
T {NT: top NMOS w=56u l=0.13u (8 fingers), NB: shared bottom NMOS w=56u: the stack pulls a ~2.5 pF switch gate
below 0.1 V about 0.5 ns after the bit edge at slow_cold. PU0, PU1: pull-ups w=20u each: slower than the stack, so the
old switch is still on when the new one turns on, and fast enough that the old gate passes 1 V about 1 ns after the edge
(a slower pull-up lengthens the tail of the charge its switch injects: 14 um gave 4.09 ns at slow_hot, 20 um 3.3 ns).} -600 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -150 0 0 {name=NT[15:0] l=0.13u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -150 0 0 {name=l77 lab=hf0p,hf0n,hf0p,hf0n,hc0p,hc0n,hc0p,hc0n,lf0p,lf0n,lf0p,lf0n,lc0p,lc0n,lc0p,lc0n}
C {lab_pin.sym} -480 -180 0 0 {name=l78 lab=sfa_n[3],sfa_n[2],sfa_n[1],sfa_n[0],sca_n[3],sca_n[2],sca_n[1],sca_n[0],sfb_n[3],sfb_n[2],sfb_n[1],sfb_n[0],scb_n[3],scb_n[2],scb_n[1],scb_n[0]}
C {lab_pin.sym} -480 -120 0 0 {name=l79 lab=hfm1,hfm1,hfm0,hfm0,hcm1,hcm1,hcm0,hcm0,lfm1,lfm1,lfm0,lfm0,lcm1,lcm1,lcm0,lcm0}
C {lab_pin.sym} -480 -150 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -150 0 0 {name=NB[7:0] l=0.13u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=l81 lab=hf1p,hf1n,hc1p,hc1n,lf1p,lf1n,lc1p,lc1n}
C {lab_pin.sym} -280 -180 0 0 {name=l82 lab=hfm1,hfm0,hcm1,hcm0,lfm1,lfm0,lcm1,lcm0}
C {lab_pin.sym} -280 -120 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -280 -150 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=NK[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l85 lab=hf1p,hf1n,hc1p,hc1n,lf1p,lf1n,lc1p,lc1n}
C {lab_pin.sym} 320 -180 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l87 lab=hfm1,hfm0,hcm1,hcm0,lfm1,lfm0,lcm1,lcm0}
C {lab_pin.sym} 320 -150 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -150 0 0 {name=PU1[15:0] l=0.13u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -150 0 0 {name=l89 lab=hf1p,hf1p,hf1n,hf1n,hc1p,hc1p,hc1n,hc1n,lf1p,lf1p,lf1n,lf1n,lc1p,lc1p,lc1n,lc1n}
C {lab_pin.sym} -80 -180 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -80 -120 0 0 {name=l91 lab=sfa_n[3],sfa_n[2],sfa_n[1],sfa_n[0],sca_n[3],sca_n[2],sca_n[1],sca_n[0],sfb_n[3],sfb_n[2],sfb_n[1],sfb_n[0],scb_n[3],scb_n[2],scb_n[1],scb_n[0]}
C {lab_pin.sym} -80 -150 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=PU0[15:0] l=0.13u w=20u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -150 0 0 {name=l93 lab=hf0p,hf0n,hf0p,hf0n,hc0p,hc0n,hc0p,hc0n,lf0p,lf0n,lf0p,lf0n,lc0p,lc0n,lc0p,lc0n}
C {lab_pin.sym} 120 -180 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 120 -120 0 0 {name=l95 lab=sfa_n[3],sfa_n[2],sfa_n[1],sfa_n[0],sca_n[3],sca_n[2],sca_n[1],sca_n[0],sfb_n[3],sfb_n[2],sfb_n[1],sfb_n[0],scb_n[3],scb_n[2],scb_n[1],scb_n[0]}
C {lab_pin.sym} 120 -150 0 0 {name=l96 lab=vdd}
C {iopin.sym} -1600 -700 0 0 {name=p1 lab=refp}
C {iopin.sym} -1600 -660 0 0 {name=p2 lab=refn}
C {opin.sym} -1600 -620 0 0 {name=p3 lab=a[63:1]}
C {opin.sym} -1600 -580 0 0 {name=p4 lab=b[63:1]}
C {ipin.sym} -1600 -540 0 0 {name=p5 lab=trim_lo[3:0]}
C {ipin.sym} -1600 -500 0 0 {name=p6 lab=trim_hi[3:0]}
C {iopin.sym} -1600 -460 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1600 -420 0 0 {name=p8 lab=vss}
