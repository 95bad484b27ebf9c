v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_unit: unit comparator of Monwin. Differential-difference preamp (always on, 20 uA), second stage
(60 uA selected, 5 uA floor deselected), StrongARM latch on clk_g, SR output latch loaded with hi on clk_u.
Trips at v(vinp)-v(vinn) = v(vra)-v(vrb); out = 1 when Vin >= threshold. Bias: vbn = one 5 uA NMOS unit
(W2u/L1u), vbf = one 5 uA PMOS unit (W4u/L1u). Polarity: p1p-p1n and o2p-o2n follow Vin; ap falls on a 1.} -600 -1400 0 0 0.3 0.3 {}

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

T {PREAMP. MA1,MA2 (pair A: vinp, vra) and MB1,MB2 (pair B: vinn, vrb): W/L 36u/2u, 72 um^2 each (DR-6 asks >= 40):
the two pairs give 0.92 mV sigma, which leaves room for a small second stage (preamp pole); 72 rather than 80 um^2
keeps vinp/vinn under 300 fF at slow_hot. W/L 18 keeps them in weak inversion: VGS about 0.28 V at 5 uA at
slow_cold, so the tails keep >= 0.2 V with 0.55 V inputs. A narrow long device (W/L 0.1) needs VGS 0.75 V
there and cannot work at the bottom of the ladder. 6 fingers of 6 um.} 0 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MA1 l=2u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=lMA1d lab=p1n}
C {lab_pin.sym} -20 -1000 0 0 {name=lMA1g lab=vinp}
C {lab_pin.sym} 20 -970 0 0 {name=lMA1s lab=ta}
C {lab_pin.sym} 20 -1000 0 0 {name=lMA1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -1000 0 0 {name=MA2 l=2u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -1030 0 0 {name=lMA2d lab=p1p}
C {lab_pin.sym} 230 -1000 0 0 {name=lMA2g lab=vra}
C {lab_pin.sym} 270 -970 0 0 {name=lMA2s lab=ta}
C {lab_pin.sym} 270 -1000 0 0 {name=lMA2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1000 0 0 {name=MB1 l=2u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1030 0 0 {name=lMB1d lab=p1p}
C {lab_pin.sym} 480 -1000 0 0 {name=lMB1g lab=vinn}
C {lab_pin.sym} 520 -970 0 0 {name=lMB1s lab=tb}
C {lab_pin.sym} 520 -1000 0 0 {name=lMB1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -1000 0 0 {name=MB2 l=2u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -1030 0 0 {name=lMB2d lab=p1n}
C {lab_pin.sym} 730 -1000 0 0 {name=lMB2g lab=vrb}
C {lab_pin.sym} 770 -970 0 0 {name=lMB2s lab=tb}
C {lab_pin.sym} 770 -1000 0 0 {name=lMB2b lab=vss}
T {MTA,MTB: tails of pair A and B,
2 bias units each (2 x W2u/L1u
from vbn) = 10 uA a pair} 1000 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1000 0 0 {name=MTA l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 0 {name=lMTAd lab=ta}
C {lab_pin.sym} 980 -1000 0 0 {name=lMTAg lab=vbn}
C {lab_pin.sym} 1020 -970 0 0 {name=lMTAs lab=vss}
C {lab_pin.sym} 1020 -1000 0 0 {name=lMTAb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -1000 0 0 {name=MTB l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -1030 0 0 {name=lMTBd lab=tb}
C {lab_pin.sym} 1230 -1000 0 0 {name=lMTBg lab=vbn}
C {lab_pin.sym} 1270 -970 0 0 {name=lMTBs lab=vss}
C {lab_pin.sym} 1270 -1000 0 0 {name=lMTBb lab=vss}

T {RL1,RL2: preamp loads, rppd 0.5u x 100u (about 52 kOhm, 50 um^2 for 0.2 % matching).
They carry 10 - 5 = 5 uA at balance: about 0.29 V drop, so p1p/p1n sit near 0.79 V at 1.08 V and the
input devices with 0.95 V gates stay in saturation at slow_cold; gain = gm x (52k || ro).} 0 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=RL1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=lRL1p lab=vdd}
C {lab_pin.sym} 0 -670 0 0 {name=lRL1m lab=p1p}
C {sg13g2_pr/rppd.sym} 250 -700 0 0 {name=RL2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -730 0 0 {name=lRL2p lab=vdd}
C {lab_pin.sym} 250 -670 0 0 {name=lRL2m lab=p1n}
T {MBP1/MBP2, MBN1/MBN2: bleed from vbf, 2 parallel x 2 series PMOS units (W/L 8u/2u, about 5 uA)
into each preamp output: takes half the branch current off RL, doubling the gain at the same drop.
16 um^2 a side keeps their current mismatch at about 0.5 mV input-referred.} 500 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=MBP1 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -730 0 0 {name=lMBP1s lab=vdd}
C {lab_pin.sym} 480 -700 0 0 {name=lMBP1g lab=vbf}
C {lab_pin.sym} 520 -670 0 0 {name=lMBP1d lab=bpp}
C {lab_pin.sym} 520 -700 0 0 {name=lMBP1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -700 0 0 {name=MBP2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -730 0 0 {name=lMBP2s lab=bpp}
C {lab_pin.sym} 730 -700 0 0 {name=lMBP2g lab=vbf}
C {lab_pin.sym} 770 -670 0 0 {name=lMBP2d lab=p1p}
C {lab_pin.sym} 770 -700 0 0 {name=lMBP2b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=MBN1 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 0 {name=lMBN1s lab=vdd}
C {lab_pin.sym} 980 -700 0 0 {name=lMBN1g lab=vbf}
C {lab_pin.sym} 1020 -670 0 0 {name=lMBN1d lab=bpn}
C {lab_pin.sym} 1020 -700 0 0 {name=lMBN1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -700 0 0 {name=MBN2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -730 0 0 {name=lMBN2s lab=bpn}
C {lab_pin.sym} 1230 -700 0 0 {name=lMBN2g lab=vbf}
C {lab_pin.sym} 1270 -670 0 0 {name=lMBN2d lab=p1n}
C {lab_pin.sym} 1270 -700 0 0 {name=lMBN2b lab=vdd}
T {MC1,MC2: swing clamp, anti-parallel diode-
connected W1u/L0.5u: hold |p1p-p1n| to about
0.5 V on overload (recovery), off at balance
(VGS = VDS = 0).} 1500 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=MC1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 0 {name=lMC1d lab=p1p}
C {lab_pin.sym} 1480 -700 0 0 {name=lMC1g lab=p1p}
C {lab_pin.sym} 1520 -670 0 0 {name=lMC1s lab=p1n}
C {lab_pin.sym} 1520 -700 0 0 {name=lMC1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -700 0 0 {name=MC2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -730 0 0 {name=lMC2d lab=p1n}
C {lab_pin.sym} 1730 -700 0 0 {name=lMC2g lab=p1n}
C {lab_pin.sym} 1770 -670 0 0 {name=lMC2s lab=p1p}
C {lab_pin.sym} 1770 -700 0 0 {name=lMC2b lab=vss}

T {SECOND STAGE. M21,M22: W/L 6u/0.5u (3 um^2), 30 uA each when selected. Kept small: their gate
capacitance is half the preamp's load, so their area is set by the preamp pole against their own
offset (divided by the preamp gain).} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M21 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=lM21d lab=o2n}
C {lab_pin.sym} -20 -400 0 0 {name=lM21g lab=p1p}
C {lab_pin.sym} 20 -370 0 0 {name=lM21s lab=t2}
C {lab_pin.sym} 20 -400 0 0 {name=lM21b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -400 0 0 {name=M22 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=lM22d lab=o2p}
C {lab_pin.sym} 230 -400 0 0 {name=lM22g lab=p1n}
C {lab_pin.sym} 270 -370 0 0 {name=lM22s lab=t2}
C {lab_pin.sym} 270 -400 0 0 {name=lM22b lab=vss}
T {MT2F: floor tail, 1 unit (5 uA),
always on. MT2S: 11 units (55 uA),
switched in series by MSW (W4u/L0.13u,
about 30 mV at 50 uA, slow) from en.} 500 -520 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MT2S l=1u w=2u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=lMT2Sd lab=t2s}
C {lab_pin.sym} 980 -400 0 0 {name=lMT2Sg lab=vbn}
C {lab_pin.sym} 1020 -370 0 0 {name=lMT2Ss lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=lMT2Sb lab=vss}
T {R21,R22: rppd 0.5u x 27u (about
14 kOhm): 30 uA gives 0.42 V drop,
gain about 4; o2 common mode suits
the StrongARM's NMOS inputs.} 1250 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -400 0 0 {name=R21 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -430 0 0 {name=lR21p lab=vdd}
C {lab_pin.sym} 1250 -370 0 0 {name=lR21m lab=o2p}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=R22 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -430 0 0 {name=lR22p lab=vdd}
C {lab_pin.sym} 1500 -370 0 0 {name=lR22m lab=o2n}

T {STRONGARM on clk_g (clk_g low: reset, ap = an = vdd). MLT: clocked tail W2u/L0.13u. ML1,ML2: inputs
W/L 3u/0.3u (0.9 um^2): latch offset is divided by both gains (about 15-19). ML3-ML6: cross-coupled W1u,
minimum L for speed. MR1-MR4: reset of ap, an, x1, x2, W0.5u (small: energy a decision).} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MLT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=lMLTd lab=lt}
C {lab_pin.sym} -20 -100 0 0 {name=lMLTg lab=clk_g}
C {lab_pin.sym} 20 -70 0 0 {name=lMLTs lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=lMLTb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -100 0 0 {name=ML1 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -130 0 0 {name=lML1d lab=x1}
C {lab_pin.sym} 230 -100 0 0 {name=lML1g lab=o2p}
C {lab_pin.sym} 270 -70 0 0 {name=lML1s lab=lt}
C {lab_pin.sym} 270 -100 0 0 {name=lML1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=ML2 l=0.3u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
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

T {OUTPUT LATCH. I1,I2: equal inverters buffer ap, an (dp = not ap, dn = not an): the StrongARM sees the
same load on both sides whatever the latch holds (a state-dependent load there biased its decisions).
NO1-NO4: und = nor(dp, dn), 1 while the StrongARM is undecided. I3: hib = not hi. Minimum sizes.} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=I1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lI1Nd lab=dp}
C {lab_pin.sym} -20 200 0 0 {name=lI1Ng lab=ap}
C {lab_pin.sym} 20 230 0 0 {name=lI1Ns lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=lI1Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=I1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=lI1Ps lab=vdd}
C {lab_pin.sym} 230 200 0 0 {name=lI1Pg lab=ap}
C {lab_pin.sym} 270 230 0 0 {name=lI1Pd lab=dp}
C {lab_pin.sym} 270 200 0 0 {name=lI1Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=I2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=lI2Nd lab=dn}
C {lab_pin.sym} 480 200 0 0 {name=lI2Ng lab=an}
C {lab_pin.sym} 520 230 0 0 {name=lI2Ns lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=lI2Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=I2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=lI2Ps lab=vdd}
C {lab_pin.sym} 730 200 0 0 {name=lI2Pg lab=an}
C {lab_pin.sym} 770 230 0 0 {name=lI2Pd lab=dn}
C {lab_pin.sym} 770 200 0 0 {name=lI2Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=NO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=lNO1d lab=und}
C {lab_pin.sym} 980 200 0 0 {name=lNO1g lab=dp}
C {lab_pin.sym} 1020 230 0 0 {name=lNO1s lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=lNO1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 200 0 0 {name=NO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 170 0 0 {name=lNO2d lab=und}
C {lab_pin.sym} 1230 200 0 0 {name=lNO2g lab=dn}
C {lab_pin.sym} 1270 230 0 0 {name=lNO2s lab=vss}
C {lab_pin.sym} 1270 200 0 0 {name=lNO2b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=NO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lNO3s lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=lNO3g lab=dp}
C {lab_pin.sym} 1520 230 0 0 {name=lNO3d lab=nu1}
C {lab_pin.sym} 1520 200 0 0 {name=lNO3b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 200 0 0 {name=NO4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 170 0 0 {name=lNO4s lab=nu1}
C {lab_pin.sym} 1730 200 0 0 {name=lNO4g lab=dn}
C {lab_pin.sym} 1770 230 0 0 {name=lNO4d lab=und}
C {lab_pin.sym} 1770 200 0 0 {name=lNO4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=I3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=lI3Nd lab=hib}
C {lab_pin.sym} 1980 200 0 0 {name=lI3Ng lab=hi}
C {lab_pin.sym} 2020 230 0 0 {name=lI3Ns lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=lI3Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 200 0 0 {name=I3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 170 0 0 {name=lI3Ps lab=vdd}
C {lab_pin.sym} 2230 200 0 0 {name=lI3Pg lab=hi}
C {lab_pin.sym} 2270 230 0 0 {name=lI3Pd lab=hib}
C {lab_pin.sym} 2270 200 0 0 {name=lI3Pb lab=vdd}

T {LQ,LB: latch q/qb, weak minimum inverters (W0.3u) so the pull-downs win. RQ1/RB1 (W1u): a decision pulls
q low (dn) or qb low (dp). RQ2-RQ4 / RB2-RB4 (W1u): preload, while clk_u is high and the StrongARM is
undecided, q low when hi = 0 or qb low when hi = 1. With clk_u low nothing pulls: the latch holds.
O1: out = not qb, W0.5u/1u to drive the encoder input.} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=LQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=lLQNd lab=q}
C {lab_pin.sym} -20 500 0 0 {name=lLQNg lab=qb}
C {lab_pin.sym} 20 530 0 0 {name=lLQNs lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=lLQNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=LQP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=lLQPs lab=vdd}
C {lab_pin.sym} 230 500 0 0 {name=lLQPg lab=qb}
C {lab_pin.sym} 270 530 0 0 {name=lLQPd lab=q}
C {lab_pin.sym} 270 500 0 0 {name=lLQPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=LBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=lLBNd lab=qb}
C {lab_pin.sym} 480 500 0 0 {name=lLBNg lab=q}
C {lab_pin.sym} 520 530 0 0 {name=lLBNs lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=lLBNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 500 0 0 {name=LBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 470 0 0 {name=lLBPs lab=vdd}
C {lab_pin.sym} 730 500 0 0 {name=lLBPg lab=q}
C {lab_pin.sym} 770 530 0 0 {name=lLBPd lab=qb}
C {lab_pin.sym} 770 500 0 0 {name=lLBPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=RQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=lRQ1d lab=q}
C {lab_pin.sym} 980 500 0 0 {name=lRQ1g lab=dn}
C {lab_pin.sym} 1020 530 0 0 {name=lRQ1s lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=lRQ1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 500 0 0 {name=RQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 470 0 0 {name=lRQ2d lab=q}
C {lab_pin.sym} 1230 500 0 0 {name=lRQ2g lab=clk_u}
C {lab_pin.sym} 1270 530 0 0 {name=lRQ2s lab=qa1}
C {lab_pin.sym} 1270 500 0 0 {name=lRQ2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=RQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=lRQ3d lab=qa1}
C {lab_pin.sym} 1480 500 0 0 {name=lRQ3g lab=und}
C {lab_pin.sym} 1520 530 0 0 {name=lRQ3s lab=qa2}
C {lab_pin.sym} 1520 500 0 0 {name=lRQ3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 500 0 0 {name=RQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 470 0 0 {name=lRQ4d lab=qa2}
C {lab_pin.sym} 1730 500 0 0 {name=lRQ4g lab=hib}
C {lab_pin.sym} 1770 530 0 0 {name=lRQ4s lab=vss}
C {lab_pin.sym} 1770 500 0 0 {name=lRQ4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=RB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=lRB1d lab=qb}
C {lab_pin.sym} 1980 500 0 0 {name=lRB1g lab=dp}
C {lab_pin.sym} 2020 530 0 0 {name=lRB1s lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=lRB1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 500 0 0 {name=RB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 470 0 0 {name=lRB2d lab=qb}
C {lab_pin.sym} 2230 500 0 0 {name=lRB2g lab=clk_u}
C {lab_pin.sym} 2270 530 0 0 {name=lRB2s lab=ba1}
C {lab_pin.sym} 2270 500 0 0 {name=lRB2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=RB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 0 {name=lRB3d lab=ba1}
C {lab_pin.sym} 2480 500 0 0 {name=lRB3g lab=und}
C {lab_pin.sym} 2520 530 0 0 {name=lRB3s lab=ba2}
C {lab_pin.sym} 2520 500 0 0 {name=lRB3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 500 0 0 {name=RB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 470 0 0 {name=lRB4d lab=ba2}
C {lab_pin.sym} 2730 500 0 0 {name=lRB4g lab=hi}
C {lab_pin.sym} 2770 530 0 0 {name=lRB4s lab=vss}
C {lab_pin.sym} 2770 500 0 0 {name=lRB4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 500 0 0 {name=O1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=lO1Nd lab=out}
C {lab_pin.sym} 2980 500 0 0 {name=lO1Ng lab=qb}
C {lab_pin.sym} 3020 530 0 0 {name=lO1Ns lab=vss}
C {lab_pin.sym} 3020 500 0 0 {name=lO1Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 500 0 0 {name=O1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 470 0 0 {name=lO1Ps lab=vdd}
C {lab_pin.sym} 3230 500 0 0 {name=lO1Pg lab=qb}
C {lab_pin.sym} 3270 530 0 0 {name=lO1Pd lab=out}
C {lab_pin.sym} 3270 500 0 0 {name=lO1Pb lab=vdd}
