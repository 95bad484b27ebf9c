v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Monwin bias: cascode mirrors from the 20 uA pin (current flows into ibias); each output line has a diode of its own.
vbn: gate of an NMOS unit source (W=2u L=1u, 5 uA at Vds >= 0.2 V); vbnc: its cascode gate;
vbf: gate of a PMOS unit source (W=4u L=1u, 5 uA from vdd). 100 uA in all (budget 0.1 mA), and the start-up branch's 0.15-0.5 uA.
vbn carries about 30 pF of tail gates (63 units x 17 unit devices) and vbf about 40 pF of bleed gates: their diodes set how fast a kick
from the switched tails recovers (design notes, bias lines).} -1100 -800 0 0 0 0.3 0.3 {}
T {N1/N3: pin diode, 4 units (W=2u L=1u, the tails' width, so narrow-width Vth matches) at 20 uA under a W=2u L=0.5u cascode; vbr = Vgs(N1), x1 ~0.2 V.} -1100 -560 0 0 0 0.25 0.25 {}
T {R1: 5 kohm rppd from the pin to vbr; with C1 it filters the pin (tau ~7 ns).} -1100 -100 0 0 0 0.25 0.25 {}
T {N6/N7 (2 units) into P8 (2 PMOS units, 10 uA) under its cascode P8C: vbp, the reference of P9 and P10; the cascodes hold P8 and P10 at one Vds.} -700 -640 0 0 0 0.25 0.25 {}
T {N10/N11 (1 unit, 5 uA) into P12 (W=1u L=2u, an eighth of the unit's W/L): vbpc = vdd - Vsg(P12), 0.21-0.54 V over the corners (bias bench), the PMOS cascodes' gate.} -1100 -700 0 0 0 0.25 0.25 {}
T {P9 (1 unit, 5 uA) into N5 (W=0.5u L=3u): vbnc = Vgs(N5), about 0.2 V plus one Vgs.} -300 -640 0 0 0 0.25 0.25 {}
T {P10/P10C (8 units, 40 uA) into N1B/N3B (8 units): vbn, the tails' line, with twice the pin diode's gm.} 100 -680 0 0 0 0.25 0.25 {}
T {N8/N9 (4 units, 20 uA) into P11 (4 PMOS units): vbf, the bleeds' line.} 500 -720 0 0 0 0.25 0.25 {}
T {C1, C2: MIM 30x30 um (~1.3 pF) on vbr (the pin filter) and vbnc; C3 on vbf to vdd.
No MIM on the pin: there the kit's MIM (55 mohm in series, a femtosecond pole) on a node held by R1 alone stopped a run (design notes).} -300 -150 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -200 0 0 {name=N1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -200 0 0 {name=l1 lab=vbr}
C {lab_pin.sym} -880 -230 0 0 {name=l2 lab=x1}
C {lab_pin.sym} -880 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -880 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -300 0 0 {name=N3 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -300 0 0 {name=l5 lab=vbnc}
C {lab_pin.sym} -880 -330 0 0 {name=l6 lab=vbr}
C {lab_pin.sym} -880 -270 0 0 {name=l7 lab=x1}
C {lab_pin.sym} -880 -300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} -1000 -20 0 0 {name=R1 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1000 -50 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -1000 10 0 0 {name=l10 lab=vbr}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=N6 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -200 0 0 {name=l11 lab=vbr}
C {lab_pin.sym} -580 -230 0 0 {name=l12 lab=x2}
C {lab_pin.sym} -580 -170 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -580 -200 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=N7 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l15 lab=vbnc}
C {lab_pin.sym} -580 -330 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} -580 -270 0 0 {name=l17 lab=x2}
C {lab_pin.sym} -580 -300 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -400 0 0 {name=P8C l=0.5u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -400 0 0 {name=l19 lab=vbpc}
C {lab_pin.sym} -580 -430 0 0 {name=l20 lab=y8}
C {lab_pin.sym} -580 -370 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} -580 -400 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -500 0 0 {name=P8 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -500 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} -580 -530 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -580 -470 0 0 {name=l25 lab=y8}
C {lab_pin.sym} -580 -500 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -450 0 0 {name=N10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -450 0 0 {name=l27 lab=vbr}
C {lab_pin.sym} -880 -480 0 0 {name=l28 lab=x5}
C {lab_pin.sym} -880 -420 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -880 -450 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -550 0 0 {name=N11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -550 0 0 {name=l31 lab=vbnc}
C {lab_pin.sym} -880 -580 0 0 {name=l32 lab=vbpc}
C {lab_pin.sym} -880 -520 0 0 {name=l33 lab=x5}
C {lab_pin.sym} -880 -550 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -650 0 0 {name=P12 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -650 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} -880 -680 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -880 -620 0 0 {name=l37 lab=vbpc}
C {lab_pin.sym} -880 -650 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -450 0 0 {name=P9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -450 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} -180 -480 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} -180 -420 0 0 {name=l41 lab=vbnc}
C {lab_pin.sym} -180 -450 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=N5 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=l43 lab=vbnc}
C {lab_pin.sym} -180 -330 0 0 {name=l44 lab=vbnc}
C {lab_pin.sym} -180 -270 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -180 -300 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=P10 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l47 lab=vbp}
C {lab_pin.sym} 220 -530 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 220 -470 0 0 {name=l49 lab=y10}
C {lab_pin.sym} 220 -500 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=P10C l=0.5u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l51 lab=vbpc}
C {lab_pin.sym} 220 -430 0 0 {name=l52 lab=y10}
C {lab_pin.sym} 220 -370 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 220 -400 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=N3B l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l55 lab=vbnc}
C {lab_pin.sym} 220 -330 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 220 -270 0 0 {name=l57 lab=x3}
C {lab_pin.sym} 220 -300 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=N1B l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 220 -230 0 0 {name=l60 lab=x3}
C {lab_pin.sym} 220 -170 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=N8 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l63 lab=vbr}
C {lab_pin.sym} 620 -230 0 0 {name=l64 lab=x4}
C {lab_pin.sym} 620 -170 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=N9 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l67 lab=vbnc}
C {lab_pin.sym} 620 -330 0 0 {name=l68 lab=vbf}
C {lab_pin.sym} 620 -270 0 0 {name=l69 lab=x4}
C {lab_pin.sym} 620 -300 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=P11 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -450 0 0 {name=l71 lab=vbf}
C {lab_pin.sym} 620 -480 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 620 -420 0 0 {name=l73 lab=vbf}
C {lab_pin.sym} 620 -450 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -200 -20 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -50 0 0 {name=l75 lab=vbr}
C {lab_pin.sym} -200 10 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 -20 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -50 0 0 {name=l77 lab=vbnc}
C {lab_pin.sym} -100 10 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -20 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -50 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 0 10 0 0 {name=l80 lab=vbf}
T {Start-up: with vbnc at 0 every cascode is off, vbp and vbpc sit near vdd, P9 is off and N5 holds vbnc at 0, a second DC state that no current leaves.
P13 (W=0.15u L=20u, gate at vss): a weak pull-up of su, 0.15-0.5 uA over the corners, all that the branch draws once the lines are up.
N13 (W=1u L=1u, gate vbnc): sinks far more than P13 once vbnc passes a threshold, so su sits within 3 mV of vss at the working vbnc (0.58-0.75 V).
N14 (W=0.5u L=0.5u, gate su): while vbnc is low, su is near vdd and N14 pulls vbp down, which turns on P9 (vbnc) and P10 (vbn) together;
off, it leaks at most 7 nA from vbp (fast_hot, 85 C), 0.07 % of P8's 10 uA. All lines within 5 mV of their working point 0.8-1.0 us after a 10 ns ramp (startup bench).} 900 -800 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=P13 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -500 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1020 -530 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1020 -470 0 0 {name=l83 lab=su}
C {lab_pin.sym} 1020 -500 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -350 0 0 {name=N13 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -350 0 0 {name=l85 lab=vbnc}
C {lab_pin.sym} 1020 -380 0 0 {name=l86 lab=su}
C {lab_pin.sym} 1020 -320 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 -350 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=N14 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 0 {name=l89 lab=su}
C {lab_pin.sym} 1220 -380 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 1220 -320 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 -350 0 0 {name=l92 lab=vss}
C {ipin.sym} -1300 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -1300 -260 0 0 {name=p2 lab=vbn}
C {opin.sym} -1300 -220 0 0 {name=p3 lab=vbnc}
C {opin.sym} -1300 -180 0 0 {name=p4 lab=vbf}
C {iopin.sym} -1300 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1300 -100 0 0 {name=p6 lab=vss}
