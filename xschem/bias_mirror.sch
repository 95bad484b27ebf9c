v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Monwin bias: wide-swing cascode mirror from the 20 uA pin (current flows into ibias).
vbn: gate of an NMOS unit source (W=2u L=1u, 5 uA at Vds >= 0.2 V); vbnc: its cascode gate;
vbf: gate of a PMOS unit source (W=4u L=1u, 5 uA from vdd). 30 uA in all (budget 0.1 mA).} -900 -600 0 0 0 0.3 0.3 {}
T {N1: input device, 4 unit devices (W=2u L=1u, m=4: the same width as every tail, so narrow-width Vth matches) at 20 uA; its gate is tied above the cascode N3, so vbn = its Vgs
and its drain sits at vbnc - Vgs(N3), about 0.2 V, as in every unit tail (wide swing).} -900 -450 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=N1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -200 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -580 -230 0 0 {name=l2 lab=x1}
C {lab_pin.sym} -580 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -580 -200 0 0 {name=l4 lab=vss}
T {N3: cascode of the input branch, W=2u L=0.5u m=4: short for a low Vgs, so N1 keeps ~0.2 V.} -900 -380 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=N3 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 -300 0 0 {name=l5 lab=vbnc}
C {lab_pin.sym} -580 -330 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -580 -270 0 0 {name=l7 lab=x1}
C {lab_pin.sym} -580 -300 0 0 {name=l8 lab=vss}
T {R1: 5 kohm rppd (w=1u l=19u) from the pin to vbn: with C1 it filters the pin (tau ~7 ns),
and it gives the pin a node of its own (drop 0.1 V, which an ideal source or a mirror absorbs).} -900 -140 0 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -700 -50 0 0 {name=R1 w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -80 0 0 {name=l8b lab=ibias}
C {lab_pin.sym} -700 -20 0 0 {name=l8c lab=vbn}
T {N6, N7: one unit copy (W=2u L=1u under a W=2u L=0.5u cascode) feeds 5 uA to the PMOS diode P8.} -300 -450 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=N6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} -180 -230 0 0 {name=l10 lab=x2}
C {lab_pin.sym} -180 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -180 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=N7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=l13 lab=vbnc}
C {lab_pin.sym} -180 -330 0 0 {name=l14 lab=vbf}
C {lab_pin.sym} -180 -270 0 0 {name=l15 lab=x2}
C {lab_pin.sym} -180 -300 0 0 {name=l16 lab=vss}
T {P8: PMOS diode, the unit W=4u L=1u at 5 uA: its gate is vbf.} -300 -560 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -450 0 0 {name=P8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -450 0 0 {name=l17 lab=vbf}
C {lab_pin.sym} -180 -480 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -180 -420 0 0 {name=l19 lab=vbf}
C {lab_pin.sym} -180 -450 0 0 {name=l20 lab=vdd}
T {P9 (unit PMOS, 5 uA) into N5: vbnc = Vgs(N5). N5 is W=0.5u L=3u, about a 24th of the unit's W/L,
so vbnc sits about 0.2 V plus one Vgs above vss.} 100 -560 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=P9 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -450 0 0 {name=l21 lab=vbf}
C {lab_pin.sym} 220 -480 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 220 -420 0 0 {name=l23 lab=vbnc}
C {lab_pin.sym} 220 -450 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=N5 l=3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l25 lab=vbnc}
C {lab_pin.sym} 220 -330 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 220 -270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l28 lab=vss}
T {C1..C3: MIM decoupling, 30x30 um (~1.3 pF) each: vbn and vbnc feed some 300 gates whose drains
switch with the windows; vbf to vdd.} 100 -150 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 -50 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -80 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 200 -20 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -50 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -80 0 0 {name=l31 lab=vbnc}
C {lab_pin.sym} 300 -20 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -50 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -80 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 400 -20 0 0 {name=l34 lab=vbf}
T {C4: MIM on the pin's own node, 18x18 um (~0.5 pF): the pin's decoupling. That node is driven by
the pin's current source and R1 alone; R1 C4 ~2.5 ns. It is static, so the MIM's series resistance
does no harm here (design notes, clock generator's MIMs).} 500 -150 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 -50 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -80 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 500 -20 0 0 {name=l36 lab=vss}
C {ipin.sym} -1000 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -1000 -260 0 0 {name=p2 lab=vbn}
C {opin.sym} -1000 -220 0 0 {name=p3 lab=vbnc}
C {opin.sym} -1000 -180 0 0 {name=p4 lab=vbf}
C {iopin.sym} -1000 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1000 -100 0 0 {name=p6 lab=vss}
