v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_unit: unit comparator of Monwin, 39 MOS. Differential-difference preamp (always on, 40 uA),
second stage (45 uA selected, 5 uA floor deselected), StrongARM latch on clk_g, output latch preloaded with
hi at clk_u and overwritten by the StrongARM's decision. Trips at v(vinp)-v(vinn) = v(vra)-v(vrb); out = 1
when Vin >= threshold. Bias: vbn = one 5 uA NMOS unit (W2u/L1u), vbf = one 5 uA PMOS unit (W4u/L1u).
Polarity: p1p-p1n and o2p-o2n follow Vin; ap falls on a 1. With both clocks low every node has a DC path:
the StrongARM is reset to vdd, the preload path's middle node pm follows out through NX1, the bias and
preamp nodes are set by their sources (the only node between two off devices is qt, inside the hi stack).} -600 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=vinp}
C {ipin.sym} -600 -1160 0 0 {name=p2 lab=vinn}
C {ipin.sym} -600 -1120 0 0 {name=p3 lab=vra}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=vrb}
C {ipin.sym} -600 -1040 0 0 {name=p5 lab=clk_u}
C {ipin.sym} -600 -1000 0 0 {name=p6 lab=clk_g}
C {ipin.sym} -600 -960 0 0 {name=p7 lab=en}
C {ipin.sym} -600 -920 0 0 {name=p8 lab=hi}
C {ipin.sym} -600 -880 0 0 {name=p9 lab=vbn}
C {ipin.sym} -600 -840 0 0 {name=p10 lab=vbf}
C {opin.sym} -600 -800 0 0 {name=p11 lab=out}
C {iopin.sym} -600 -760 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 -720 0 0 {name=p13 lab=vss}
T {PREAMP. MA1,MA2 (pair A: vinp, vra) and MB1,MB2 (pair B: vinn, vrb): W/L 40u/1u, 40 um^2 each, the DR-6 floor
(1.23 mV from the two pairs). W/L 40 keeps them in weak inversion (most gm per uA). L = 1u (was 2u, RV-12):
less of the channel charge that a full-scale edge pushes into the far output. 8 fingers of 5 um.} 0 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MA1 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=lMA1d lab=p1n}
C {lab_pin.sym} -20 -1000 0 0 {name=lMA1g lab=vinp}
C {lab_pin.sym} 20 -970 0 0 {name=lMA1s lab=ta}
C {lab_pin.sym} 20 -1000 0 0 {name=lMA1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -1000 0 0 {name=MA2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -1030 0 0 {name=lMA2d lab=p1p}
C {lab_pin.sym} 230 -1000 0 0 {name=lMA2g lab=vra}
C {lab_pin.sym} 270 -970 0 0 {name=lMA2s lab=ta}
C {lab_pin.sym} 270 -1000 0 0 {name=lMA2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1000 0 0 {name=MB1 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1030 0 0 {name=lMB1d lab=p1p}
C {lab_pin.sym} 480 -1000 0 0 {name=lMB1g lab=vinn}
C {lab_pin.sym} 520 -970 0 0 {name=lMB1s lab=tb}
C {lab_pin.sym} 520 -1000 0 0 {name=lMB1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -1000 0 0 {name=MB2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -1030 0 0 {name=lMB2d lab=p1n}
C {lab_pin.sym} 730 -1000 0 0 {name=lMB2g lab=vrb}
C {lab_pin.sym} 770 -970 0 0 {name=lMB2s lab=tb}
C {lab_pin.sym} 770 -1000 0 0 {name=lMB2b lab=vss}
T {MTA,MTB: tails of pair A and B, 4 bias units
each (4 x W2u/L1u from vbn) = 20 uA a pair:
the pole's gm; the bleed keeps RL's drop} 1000 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1000 0 0 {name=MTA l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 0 {name=lMTAd lab=ta}
C {lab_pin.sym} 980 -1000 0 0 {name=lMTAg lab=vbn}
C {lab_pin.sym} 1020 -970 0 0 {name=lMTAs lab=vss}
C {lab_pin.sym} 1020 -1000 0 0 {name=lMTAb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -1000 0 0 {name=MTB l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -1030 0 0 {name=lMTBd lab=tb}
C {lab_pin.sym} 1230 -1000 0 0 {name=lMTBg lab=vbn}
C {lab_pin.sym} 1270 -970 0 0 {name=lMTBs lab=vss}
C {lab_pin.sym} 1270 -1000 0 0 {name=lMTBb lab=vss}
T {CFA,CFB: feedthrough cancellation (RV-3), MIM
7.2u x 7.2u (~78 fF): vinn onto vra, vinp onto vrb.
Pair A puts ~100 fF of vinp onto vra near balance,
falling to ~5 fF at +-0.4 V of Vin; 78 fF is that
coupling averaged with the ladder's weight around
the middle taps (feedthrough bench at four corners).} 1500 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -1000 0 0 {name=CFA model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -1030 0 0 {name=lCFAp lab=vinn}
C {lab_pin.sym} 1500 -970 0 0 {name=lCFAm lab=vra}
C {sg13g2_pr/cap_cmim.sym} 1750 -1000 0 0 {name=CFB model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1750 -1030 0 0 {name=lCFBp lab=vinp}
C {lab_pin.sym} 1750 -970 0 0 {name=lCFBm lab=vrb}
T {CNA,CNB: neutralisation (RV-12), MIM 3.2u x 3.2u
(~15 fF): vinp onto p1p, vinn onto p1n, against the
input devices' drain coupling (Cgd and the drain share
of the channel charge) that a full-scale edge puts
on the other output just before clk_u (kick bench
end_errors 0 at four corners, p1 >= 7 mV right).} 2000 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -1000 0 0 {name=CNA model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -1030 0 0 {name=lCNAp lab=vinp}
C {lab_pin.sym} 2000 -970 0 0 {name=lCNAm lab=p1p}
C {sg13g2_pr/cap_cmim.sym} 2250 -1000 0 0 {name=CNB model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2250 -1030 0 0 {name=lCNBp lab=vinn}
C {lab_pin.sym} 2250 -970 0 0 {name=lCNBm lab=p1n}
T {RL1,RL2: preamp loads, rppd 0.5u x 40u (about 21 kOhm). With the bleed they carry
20 - 7.5 = 12.5 uA at balance: 0.23-0.30 V of drop, so the input devices of pair A (0.95 V gates) keep
about 0.15 V of VDS at slow_hot. Gain 3.1-4.3 over the corners, pole <= 1.9 ns (RV-12).} 0 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=RL1 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=lRL1p lab=vdd}
C {lab_pin.sym} 0 -670 0 0 {name=lRL1m lab=p1p}
C {sg13g2_pr/rppd.sym} 250 -700 0 0 {name=RL2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -730 0 0 {name=lRL2p lab=vdd}
C {lab_pin.sym} 250 -670 0 0 {name=lRL2m lab=p1n}
T {MBP, MBN: bleed from vbf into each preamp output, W/L 12u/2u (two fingers of 6 um,
1.5 vbf units, 7.5 uA): takes part of the branch current off RL, raising the gain at the same drop.
Four times the area of 6u/1u at the same W/L (RV-13): about 0.2 mV input-referred (both).} 500 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MBP l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -730 0 0 {name=lMBPs lab=vdd}
C {lab_pin.sym} 480 -700 0 0 {name=lMBPg lab=vbf}
C {lab_pin.sym} 520 -670 0 0 {name=lMBPd lab=p1p}
C {lab_pin.sym} 520 -700 0 0 {name=lMBPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -700 0 0 {name=MBN l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -730 0 0 {name=lMBNs lab=vdd}
C {lab_pin.sym} 730 -700 0 0 {name=lMBNg lab=vbf}
C {lab_pin.sym} 770 -670 0 0 {name=lMBNd lab=p1n}
C {lab_pin.sym} 770 -700 0 0 {name=lMBNb lab=vdd}
T {MC1,MC2: swing clamp. MC1 pulls p1p up from vdd when p1n is
above it by more than a threshold (MC2 the reverse): |p1p-p1n|
stays under about 0.5 V on overload (recovery; the input device
on the low side stays out of triode, so the input capacitance
stays near 150-300 fF), off at balance (VGS = 0) at every corner.
W/L 0.5u/1u. Gate on the other output, drain on vdd: the former
anti-parallel diodes between p1p and p1n left the operating
point needing gmin stepping at slow_cold (RV-9).} 1000 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -700 0 0 {name=MC1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 0 {name=lMC1d lab=vdd}
C {lab_pin.sym} 980 -700 0 0 {name=lMC1g lab=p1n}
C {lab_pin.sym} 1020 -670 0 0 {name=lMC1s lab=p1p}
C {lab_pin.sym} 1020 -700 0 0 {name=lMC1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -700 0 0 {name=MC2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -730 0 0 {name=lMC2d lab=vdd}
C {lab_pin.sym} 1230 -700 0 0 {name=lMC2g lab=p1p}
C {lab_pin.sym} 1270 -670 0 0 {name=lMC2s lab=p1n}
C {lab_pin.sym} 1270 -700 0 0 {name=lMC2b lab=vss}
T {SECOND STAGE. M21,M22: W/L 10u/0.3u (3.0 um^2), 22.5 uA each when selected. Their offset is divided by the
preamp gain; their gate capacitance loads the preamp, their Miller part is neutralised by MNA, MNB (below).
W/L 33 keeps them near moderate inversion at 22.5 uA, so gain holds at the same drop (4.01 at fast_hot).
45 uA selected against 5 uA of floor keeps normal over all-on current under 0.75 (row current_ratio).} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M21 l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lM21d lab=o2n}
C {lab_pin.sym} -20 -400 0 0 {name=lM21g lab=p1p}
C {lab_pin.sym} 20 -370 0 0 {name=lM21s lab=t2}
C {lab_pin.sym} 20 -400 0 0 {name=lM21b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -400 0 0 {name=M22 l=0.3u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=lM22d lab=o2p}
C {lab_pin.sym} 230 -400 0 0 {name=lM22g lab=p1n}
C {lab_pin.sym} 270 -370 0 0 {name=lM22s lab=t2}
C {lab_pin.sym} 270 -400 0 0 {name=lM22b lab=vss}
T {MT2F: floor tail, 1 unit (5 uA),
always on. MT2S: 8 units (40 uA),
switched in series by MSW (W4u/L0.13u)
from en.} 500 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=MT2F l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=lMT2Fd lab=t2}
C {lab_pin.sym} 480 -400 0 0 {name=lMT2Fg lab=vbn}
C {lab_pin.sym} 520 -370 0 0 {name=lMT2Fs lab=vss}
C {lab_pin.sym} 520 -400 0 0 {name=lMT2Fb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -400 0 0 {name=MSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -430 0 0 {name=lMSWd lab=t2}
C {lab_pin.sym} 730 -400 0 0 {name=lMSWg lab=en}
C {lab_pin.sym} 770 -370 0 0 {name=lMSWs lab=t2s}
C {lab_pin.sym} 770 -400 0 0 {name=lMSWb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MT2S l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=lMT2Sd lab=t2s}
C {lab_pin.sym} 980 -400 0 0 {name=lMT2Sg lab=vbn}
C {lab_pin.sym} 1020 -370 0 0 {name=lMT2Ss lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=lMT2Sb lab=vss}
T {R21,R22: rppd 0.5u x 37u (about
19 kOhm): 22.5 uA gives about 0.43 V
drop, gain 4.0-5.9; o2 common mode suits
the StrongARM's NMOS inputs.} 1250 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -400 0 0 {name=R21 w=0.5e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -430 0 0 {name=lR21p lab=vdd}
C {lab_pin.sym} 1250 -370 0 0 {name=lR21m lab=o2p}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=R22 w=0.5e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -430 0 0 {name=lR22p lab=vdd}
C {lab_pin.sym} 1500 -370 0 0 {name=lR22m lab=o2n}
T {MNA,MNB: Miller neutralisation of M21,M22, W/L 5u/0.3u,
source and drain on one net (their overlap, 2 x 5u, is
M21's 10u of drain overlap): p1p onto o2p, p1n onto o2n,
so p1 sees about 2 Cgd, not (1 + A2) Cgd. Drawn as the
second stage's end fingers (its dummies before). Pole
at slow_cold 1.92 -> 1.54 ns (schematic), 2.21 -> 1.82
ns (extraction); no current, no mismatch share.} 1750 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -400 0 0 {name=MNA l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -430 0 0 {name=lMNAd lab=o2p}
C {lab_pin.sym} 1730 -400 0 0 {name=lMNAg lab=p1p}
C {lab_pin.sym} 1770 -370 0 0 {name=lMNAs lab=o2p}
C {lab_pin.sym} 1770 -400 0 0 {name=lMNAb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MNB l=0.3u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=lMNBd lab=o2n}
C {lab_pin.sym} 1980 -400 0 0 {name=lMNBg lab=p1n}
C {lab_pin.sym} 2020 -370 0 0 {name=lMNBs lab=o2n}
C {lab_pin.sym} 2020 -400 0 0 {name=lMNBb lab=vss}
T {STRONGARM on clk_g (clk_g low: reset, ap = an = x1 = x2 = vdd). MLT: clocked tail W2u/L0.13u. ML1,ML2: inputs
W/L 3u/0.4u (1.2 um^2, was 0.9; RV-13): latch offset is divided by both gains. ML3-ML6: cross-coupled W1u, minimum L for speed.
MR1-MR4: reset of ap, an, x1, x2, W0.5u (small: energy a decision). x1 and x2 also gate NX1 and NX2 below:
one minimum NMOS each, so both sides carry the same load.} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MLT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMLTd lab=lt}
C {lab_pin.sym} -20 -100 0 0 {name=lMLTg lab=clk_g}
C {lab_pin.sym} 20 -70 0 0 {name=lMLTs lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=lMLTb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -100 0 0 {name=ML1 l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -130 0 0 {name=lML1d lab=x1}
C {lab_pin.sym} 230 -100 0 0 {name=lML1g lab=o2p}
C {lab_pin.sym} 270 -70 0 0 {name=lML1s lab=lt}
C {lab_pin.sym} 270 -100 0 0 {name=lML1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=ML2 l=0.4u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=lML2d lab=x2}
C {lab_pin.sym} 480 -100 0 0 {name=lML2g lab=o2n}
C {lab_pin.sym} 520 -70 0 0 {name=lML2s lab=lt}
C {lab_pin.sym} 520 -100 0 0 {name=lML2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -100 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=lML3d lab=ap}
C {lab_pin.sym} 730 -100 0 0 {name=lML3g lab=an}
C {lab_pin.sym} 770 -70 0 0 {name=lML3s lab=x1}
C {lab_pin.sym} 770 -100 0 0 {name=lML3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=ML4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=lML4d lab=an}
C {lab_pin.sym} 980 -100 0 0 {name=lML4g lab=ap}
C {lab_pin.sym} 1020 -70 0 0 {name=lML4s lab=x2}
C {lab_pin.sym} 1020 -100 0 0 {name=lML4b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -100 0 0 {name=ML5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 0 {name=lML5s lab=vdd}
C {lab_pin.sym} 1230 -100 0 0 {name=lML5g lab=an}
C {lab_pin.sym} 1270 -70 0 0 {name=lML5d lab=ap}
C {lab_pin.sym} 1270 -100 0 0 {name=lML5b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=ML6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=lML6s lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=lML6g lab=ap}
C {lab_pin.sym} 1520 -70 0 0 {name=lML6d lab=an}
C {lab_pin.sym} 1520 -100 0 0 {name=lML6b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -100 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -130 0 0 {name=lMR1s lab=vdd}
C {lab_pin.sym} 1730 -100 0 0 {name=lMR1g lab=clk_g}
C {lab_pin.sym} 1770 -70 0 0 {name=lMR1d lab=ap}
C {lab_pin.sym} 1770 -100 0 0 {name=lMR1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=lMR2s lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=lMR2g lab=clk_g}
C {lab_pin.sym} 2020 -70 0 0 {name=lMR2d lab=an}
C {lab_pin.sym} 2020 -100 0 0 {name=lMR2b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -100 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -130 0 0 {name=lMR3s lab=vdd}
C {lab_pin.sym} 2230 -100 0 0 {name=lMR3g lab=clk_g}
C {lab_pin.sym} 2270 -70 0 0 {name=lMR3d lab=x1}
C {lab_pin.sym} 2270 -100 0 0 {name=lMR3b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=lMR4s lab=vdd}
C {lab_pin.sym} 2480 -100 0 0 {name=lMR4g lab=clk_g}
C {lab_pin.sym} 2520 -70 0 0 {name=lMR4d lab=x2}
C {lab_pin.sym} 2520 -100 0 0 {name=lMR4b lab=vdd}
T {OUTPUT LATCH (11 MOS, was 24). out and qb: a latch (NA/PA drive out from qb, NB/PB drive qb from out).
MWP, MWN: PMOS writes gated by ap and an directly (off while the StrongARM resets): ap low (a 1) pulls out up,
an low (a 0) pulls qb up. Preload of hi at clk_u: NP/NX1 pass hi onto out (a strong 0) and NX2/NS/NG pull qb
down when hi = 1, both while clk_u is high and the StrongARM has not started (x1, x2 high): a deselected unit
(clk_g low) and a late-enabled one take hi at clk_u; a selected unit's decision then overwrites it. The
preload is cut as soon as x1/x2 fall (about 0.1 ns after clk_g), so it never fights a decision (no static
current). Strength order: writes (1u PMOS) > NA, NB (0.15u) and preload paths > keepers PA, PB. clk_u falls
before clk_g (clk_g = clk_u AND en): the latch then holds the decision through clk_u low, and out changes
only after clk_u rises (DR-2). out drives the encoder directly (NA/PA, MWP).} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MWP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMWPs lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=lMWPg lab=ap}
C {lab_pin.sym} 20 230 0 0 {name=lMWPd lab=out}
C {lab_pin.sym} 20 200 0 0 {name=lMWPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=lMWNs lab=vdd}
C {lab_pin.sym} 230 200 0 0 {name=lMWNg lab=an}
C {lab_pin.sym} 270 230 0 0 {name=lMWNd lab=qb}
C {lab_pin.sym} 270 200 0 0 {name=lMWNb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=lNAd lab=out}
C {lab_pin.sym} 480 200 0 0 {name=lNAg lab=qb}
C {lab_pin.sym} 520 230 0 0 {name=lNAs lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=lNAb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=PA l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=lPAs lab=vdd}
C {lab_pin.sym} 730 200 0 0 {name=lPAg lab=qb}
C {lab_pin.sym} 770 230 0 0 {name=lPAd lab=out}
C {lab_pin.sym} 770 200 0 0 {name=lPAb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=lNBd lab=qb}
C {lab_pin.sym} 980 200 0 0 {name=lNBg lab=out}
C {lab_pin.sym} 1020 230 0 0 {name=lNBs lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=lNBb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=PB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=lPBs lab=vdd}
C {lab_pin.sym} 1230 200 0 0 {name=lPBg lab=out}
C {lab_pin.sym} 1270 230 0 0 {name=lPBd lab=qb}
C {lab_pin.sym} 1270 200 0 0 {name=lPBb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=NX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lNX1d lab=out}
C {lab_pin.sym} 1480 200 0 0 {name=lNX1g lab=x1}
C {lab_pin.sym} 1520 230 0 0 {name=lNX1s lab=pm}
C {lab_pin.sym} 1520 200 0 0 {name=lNX1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=NP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 0 {name=lNPd lab=pm}
C {lab_pin.sym} 1730 200 0 0 {name=lNPg lab=clk_u}
C {lab_pin.sym} 1770 230 0 0 {name=lNPs lab=hi}
C {lab_pin.sym} 1770 200 0 0 {name=lNPb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=NX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=lNX2d lab=qb}
C {lab_pin.sym} 1980 200 0 0 {name=lNX2g lab=x2}
C {lab_pin.sym} 2020 230 0 0 {name=lNX2s lab=qs}
C {lab_pin.sym} 2020 200 0 0 {name=lNX2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 200 0 0 {name=NS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 170 0 0 {name=lNSd lab=qs}
C {lab_pin.sym} 2230 200 0 0 {name=lNSg lab=clk_u}
C {lab_pin.sym} 2270 230 0 0 {name=lNSs lab=qt}
C {lab_pin.sym} 2270 200 0 0 {name=lNSb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=NG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=lNGd lab=qt}
C {lab_pin.sym} 2480 200 0 0 {name=lNGg lab=hi}
C {lab_pin.sym} 2520 230 0 0 {name=lNGs lab=vss}
C {lab_pin.sym} 2520 200 0 0 {name=lNGb lab=vss}
