v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -880 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=IREF}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=EN}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -600 -780 0 0 {name=p7 lab=TRIM0}
C {opin.sym} -600 -760 0 0 {name=p8 lab=VB13}
C {opin.sym} -600 -740 0 0 {name=p9 lab=VG}
C {opin.sym} -600 -720 0 0 {name=p10 lab=VB26}
C {opin.sym} -600 -700 0 0 {name=p11 lab=CF}
C {opin.sym} -600 -680 0 0 {name=p12 lab=CS2}
C {opin.sym} -600 -660 0 0 {name=p13 lab=CS1}
C {opin.sym} -600 -640 0 0 {name=p14 lab=CS0}
C {opin.sym} -600 -620 0 0 {name=p15 lab=CD2}
C {opin.sym} -600 -600 0 0 {name=p16 lab=CD1}
C {opin.sym} -600 -580 0 0 {name=p17 lab=CD0}
T {bias  reference, mirrors, replicas, cascode gates, power-down} -600 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNREF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l12 lab=IREF}
C {lab_pin.sym} -20 -600 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} 20 -570 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l15 lab=VSS}
T {reference diode, 20 uA at 0.41 V} 45 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MNRAIL l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 280 -600 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 320 -570 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 320 -600 0 0 {name=l19 lab=VSS}
T {10x the diode, 250 uA rail, short recovery at wake} 345 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=MPRAIL l=0.6u w=20u ng=4 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=l20 lab=vp}
C {lab_pin.sym} 280 -900 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 320 -930 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 320 -900 0 0 {name=l23 lab=VDD}
T {rail diode, eight units, 0.6 um for output resistance at low VSD} 345 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -900 0 0 {name=CWVP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -930 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 600 -870 0 0 {name=l25 lab=VSS}
T {rail wire} 645 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MPEN l=0.13u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -870 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 880 -900 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 920 -930 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 920 -900 0 0 {name=l29 lab=VDD}
T {EN inverter, drives 600 um of switch gates} 945 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MNEN l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 880 -600 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 920 -570 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 920 -600 0 0 {name=l33 lab=VSS}
T {EN inverter} 945 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -900 0 0 {name=MPTI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -870 0 0 {name=l34 lab=trimb0}
C {lab_pin.sym} 1280 -900 0 0 {name=l35 lab=TRIM0}
C {lab_pin.sym} 1320 -930 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1320 -900 0 0 {name=l37 lab=VDD}
T {trim inverter, minimum} 1345 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=MNTI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 0 {name=l38 lab=trimb0}
C {lab_pin.sym} 1280 -600 0 0 {name=l39 lab=TRIM0}
C {lab_pin.sym} 1320 -570 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1320 -600 0 0 {name=l41 lab=VSS}
T {trim inverter, minimum} 1345 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -900 0 0 {name=MPTI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -870 0 0 {name=l74 lab=trimb1}
C {lab_pin.sym} 2180 -900 0 0 {name=l75 lab=TRIM1}
C {lab_pin.sym} 2220 -930 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 2220 -900 0 0 {name=l77 lab=VDD}
T {trim inverter, minimum} 2245 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -600 0 0 {name=MNTI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 0 {name=l78 lab=trimb1}
C {lab_pin.sym} 2180 -600 0 0 {name=l79 lab=TRIM1}
C {lab_pin.sym} 2220 -570 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 2220 -600 0 0 {name=l81 lab=VSS}
T {trim inverter, minimum} 2245 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -900 0 0 {name=MPTI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -870 0 0 {name=l114 lab=trimb2}
C {lab_pin.sym} 3080 -900 0 0 {name=l115 lab=TRIM2}
C {lab_pin.sym} 3120 -930 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 3120 -900 0 0 {name=l117 lab=VDD}
T {trim inverter, minimum} 3145 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -600 0 0 {name=MNTI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -630 0 0 {name=l118 lab=trimb2}
C {lab_pin.sym} 3080 -600 0 0 {name=l119 lab=TRIM2}
C {lab_pin.sym} 3120 -570 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 3120 -600 0 0 {name=l121 lab=VSS}
T {trim inverter, minimum} 3145 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPOB13 l=0.6u w=20u ng=4 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l154 lab=d_b13}
C {lab_pin.sym} -20 200 0 0 {name=l155 lab=vp}
C {lab_pin.sym} 20 170 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l157 lab=VDD}
T {20 units of 31.25 uA, 625 uA} 45 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPSB13 l=0.13u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l158 lab=VB13}
C {lab_pin.sym} -20 500 0 0 {name=l159 lab=enb}
C {lab_pin.sym} 20 470 0 0 {name=l160 lab=d_b13}
C {lab_pin.sym} 20 500 0 0 {name=l161 lab=VDD}
T {series switch, about 10 mV drop, 20 um fingers} 45 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 0 {name=MPOG l=0.6u w=20u ng=4 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 230 0 0 {name=l162 lab=d_g}
C {lab_pin.sym} 430 200 0 0 {name=l163 lab=vp}
C {lab_pin.sym} 470 170 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 470 200 0 0 {name=l165 lab=VDD}
T {16 units of 31.25 uA, 0.5 mA replica} 495 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=MPSG l=0.13u w=256u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 530 0 0 {name=l166 lab=VG}
C {lab_pin.sym} 430 500 0 0 {name=l167 lab=enb}
C {lab_pin.sym} 470 470 0 0 {name=l168 lab=d_g}
C {lab_pin.sym} 470 500 0 0 {name=l169 lab=VDD}
T {series switch, about 30 mV drop} 495 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QR13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 0 {name=l222 lab=VB13}
C {lab_pin.sym} -20 900 0 0 {name=l223 lab=VB13}
C {lab_pin.sym} 20 930 0 0 {name=l224 lab=er13}
C {lab_pin.sym} 20 900 0 0 {name=l225 lab=VSS}
T {buffer13 replica, Nx=1 at a quarter of 2.5 mA} 45 875 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 1100 0 0 {name=RR13 w=5u l=0.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1070 0 0 {name=l226 lab=er13}
C {lab_pin.sym} 20 1130 0 0 {name=l227 lab=VSS}
T {63 ohm, quarter width of the 16 ohm emitter} 65 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 900 0 0 {name=MNG l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 870 0 0 {name=l228 lab=VG}
C {lab_pin.sym} 430 900 0 0 {name=l229 lab=VG}
C {lab_pin.sym} 470 930 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 470 900 0 0 {name=l231 lab=VSS}
T {0.13 um holds the switch Vov near 0.37 V at 0.5 mA} 495 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MNPD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l252 lab=VB13}
C {lab_pin.sym} 2780 900 0 0 {name=l253 lab=enb}
C {lab_pin.sym} 2820 930 0 0 {name=l254 lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l255 lab=VSS}
T {pulls the node to VSS with EN low} 2845 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1150 0 0 {name=CWVB13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 1120 0 0 {name=l256 lab=VB13}
C {lab_pin.sym} 2800 1180 0 0 {name=l257 lab=VSS}
T {bias wire} 2845 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 900 0 0 {name=MNPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 870 0 0 {name=l258 lab=VG}
C {lab_pin.sym} 3080 900 0 0 {name=l259 lab=enb}
C {lab_pin.sym} 3120 930 0 0 {name=l260 lab=VSS}
C {lab_pin.sym} 3120 900 0 0 {name=l261 lab=VSS}
T {pulls the node to VSS with EN low} 3145 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 1150 0 0 {name=CWVG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 1120 0 0 {name=l262 lab=VG}
C {lab_pin.sym} 3100 1180 0 0 {name=l263 lab=VSS}
T {bias wire} 3145 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPOB26 l=0.6u w=20u ng=4 m=34 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l301 lab=d_b26}
C {lab_pin.sym} -20 1500 0 0 {name=l302 lab=vp}
C {lab_pin.sym} 20 1470 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l304 lab=VDD}
T {34 units of 31.25 uA, 1.06 mA charges VB26 in 2 ns} 45 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPSB26 l=0.13u w=200u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l305 lab=VB26}
C {lab_pin.sym} -20 1800 0 0 {name=l306 lab=en26b}
C {lab_pin.sym} 20 1770 0 0 {name=l307 lab=d_b26}
C {lab_pin.sym} 20 1800 0 0 {name=l308 lab=VDD}
T {series switch on the delayed enable, 8 fingers to hold power-down leakage} 45 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNR26 l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l309 lab=VB26}
C {lab_pin.sym} 380 1500 0 0 {name=l310 lab=VDD}
C {lab_pin.sym} 420 1530 0 0 {name=l311 lab=cr26}
C {lab_pin.sym} 420 1500 0 0 {name=l312 lab=VSS}
T {cascode replica, 1/4 of the 71 um on per side} 445 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1800 0 0 {name=QR26A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1770 0 0 {name=l313 lab=cr26}
C {lab_pin.sym} 380 1800 0 0 {name=l314 lab=br26}
C {lab_pin.sym} 420 1830 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l316 lab=VSS}
T {replica, 3 of the 12 per side at 0.35 mA each} 445 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 650 1800 0 0 {name=QR26B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 670 1770 0 0 {name=l317 lab=cr26}
C {lab_pin.sym} 630 1800 0 0 {name=l318 lab=br26}
C {lab_pin.sym} 670 1830 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 670 1800 0 0 {name=l320 lab=VSS}
T {replica} 695 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 1800 0 0 {name=QR26C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1770 0 0 {name=l321 lab=cr26}
C {lab_pin.sym} 880 1800 0 0 {name=l322 lab=br26}
C {lab_pin.sym} 920 1830 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 920 1800 0 0 {name=l324 lab=VSS}
T {replica} 945 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2100 0 0 {name=RR26 w=1u l=12.1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2070 0 0 {name=l329 lab=VB26}
C {lab_pin.sym} 400 2130 0 0 {name=l330 lab=br26}
T {3.2 kohm, four times the 0.8 kohm base feed} 445 2075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MNPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l331 lab=VB26}
C {lab_pin.sym} 1380 1500 0 0 {name=l332 lab=en26b}
C {lab_pin.sym} 1420 1530 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 1420 1500 0 0 {name=l334 lab=VSS}
T {pulls the node to VSS with EN low} 1445 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1800 0 0 {name=CWVB26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l335 lab=VB26}
C {lab_pin.sym} 1400 1830 0 0 {name=l336 lab=VSS}
T {bias wire} 1445 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MPDB26 l=0.13u w=200u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l337 lab=dum26}
C {lab_pin.sym} 1780 1500 0 0 {name=l338 lab=gdum}
C {lab_pin.sym} 1820 1470 0 0 {name=l339 lab=d_b26}
C {lab_pin.sym} 1820 1500 0 0 {name=l340 lab=VDD}
T {steers the replica current away while buffer26 waits} 1845 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MNDUM l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l341 lab=dum26}
C {lab_pin.sym} 1780 1800 0 0 {name=l342 lab=dum26}
C {lab_pin.sym} 1820 1830 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1820 1800 0 0 {name=l344 lab=VSS}
T {dummy load near the VB26 level} 1845 1775 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RDLY w=1u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l345 lab=enb}
C {lab_pin.sym} 0 2430 0 0 {name=l346 lab=dly}
T {6.2 kohm, with CDLY about 2.5 ns of delay} 45 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=CDLY model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l347 lab=dly}
C {lab_pin.sym} 0 2730 0 0 {name=l348 lab=VSS}
T {400 fF} 45 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MPDL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l349 lab=dlyb}
C {lab_pin.sym} 380 2400 0 0 {name=l350 lab=dly}
C {lab_pin.sym} 420 2370 0 0 {name=l351 lab=VDD}
C {lab_pin.sym} 420 2400 0 0 {name=l352 lab=VDD}
T {delay inverter} 445 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MNDL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l353 lab=dlyb}
C {lab_pin.sym} 380 2700 0 0 {name=l354 lab=dly}
C {lab_pin.sym} 420 2730 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 420 2700 0 0 {name=l356 lab=VSS}
T {delay inverter} 445 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2400 0 0 {name=MPAEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2430 0 0 {name=l357 lab=en26b}
C {lab_pin.sym} 880 2400 0 0 {name=l358 lab=EN}
C {lab_pin.sym} 920 2370 0 0 {name=l359 lab=VDD}
C {lab_pin.sym} 920 2400 0 0 {name=l360 lab=VDD}
T {NAND2} 945 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPBEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l361 lab=en26b}
C {lab_pin.sym} 1180 2400 0 0 {name=l362 lab=dlyb}
C {lab_pin.sym} 1220 2370 0 0 {name=l363 lab=VDD}
C {lab_pin.sym} 1220 2400 0 0 {name=l364 lab=VDD}
T {NAND2} 1245 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=MNAEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 0 {name=l365 lab=en26b}
C {lab_pin.sym} 880 2700 0 0 {name=l366 lab=EN}
C {lab_pin.sym} 920 2730 0 0 {name=l367 lab=nen}
C {lab_pin.sym} 920 2700 0 0 {name=l368 lab=VSS}
T {NAND2, series pair} 945 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MNBEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l369 lab=nen}
C {lab_pin.sym} 1180 2700 0 0 {name=l370 lab=dlyb}
C {lab_pin.sym} 1220 2730 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 1220 2700 0 0 {name=l372 lab=VSS}
T {NAND2} 1245 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MPOF l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l373 lab=CF}
C {lab_pin.sym} 1580 2400 0 0 {name=l374 lab=en26b}
C {lab_pin.sym} 1620 2370 0 0 {name=l375 lab=VDD}
C {lab_pin.sym} 1620 2400 0 0 {name=l376 lab=VDD}
T {drives 120 um of cascode gates} 1645 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=MNOF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l377 lab=CF}
C {lab_pin.sym} 1580 2700 0 0 {name=l378 lab=en26b}
C {lab_pin.sym} 1620 2730 0 0 {name=l379 lab=VSS}
C {lab_pin.sym} 1620 2700 0 0 {name=l380 lab=VSS}
T {drives 120 um of cascode gates} 1645 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MPAG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2430 0 0 {name=l381 lab=gdum}
C {lab_pin.sym} 2080 2400 0 0 {name=l382 lab=EN}
C {lab_pin.sym} 2120 2370 0 0 {name=l383 lab=VDD}
C {lab_pin.sym} 2120 2400 0 0 {name=l384 lab=VDD}
T {NAND2} 2145 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2400 0 0 {name=MPBG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2430 0 0 {name=l385 lab=gdum}
C {lab_pin.sym} 2380 2400 0 0 {name=l386 lab=en26b}
C {lab_pin.sym} 2420 2370 0 0 {name=l387 lab=VDD}
C {lab_pin.sym} 2420 2400 0 0 {name=l388 lab=VDD}
T {NAND2} 2445 2375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2700 0 0 {name=MNAG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 0 {name=l389 lab=gdum}
C {lab_pin.sym} 2080 2700 0 0 {name=l390 lab=EN}
C {lab_pin.sym} 2120 2730 0 0 {name=l391 lab=ngd}
C {lab_pin.sym} 2120 2700 0 0 {name=l392 lab=VSS}
T {NAND2, series pair} 2145 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2700 0 0 {name=MNBG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 0 {name=l393 lab=ngd}
C {lab_pin.sym} 2380 2700 0 0 {name=l394 lab=en26b}
C {lab_pin.sym} 2420 2730 0 0 {name=l395 lab=VSS}
C {lab_pin.sym} 2420 2700 0 0 {name=l396 lab=VSS}
T {NAND2} 2445 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPAS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l397 lab=ncs2}
C {lab_pin.sym} -20 3200 0 0 {name=l398 lab=CF}
C {lab_pin.sym} 20 3170 0 0 {name=l399 lab=VDD}
C {lab_pin.sym} 20 3200 0 0 {name=l400 lab=VDD}
T {NAND2} 45 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=MPBS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3230 0 0 {name=l401 lab=ncs2}
C {lab_pin.sym} 280 3200 0 0 {name=l402 lab=TRIM2}
C {lab_pin.sym} 320 3170 0 0 {name=l403 lab=VDD}
C {lab_pin.sym} 320 3200 0 0 {name=l404 lab=VDD}
T {NAND2} 345 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MNAS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 0 {name=l405 lab=ncs2}
C {lab_pin.sym} -20 3500 0 0 {name=l406 lab=CF}
C {lab_pin.sym} 20 3530 0 0 {name=l407 lab=mcs2}
C {lab_pin.sym} 20 3500 0 0 {name=l408 lab=VSS}
T {NAND2, series pair} 45 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3500 0 0 {name=MNBS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3470 0 0 {name=l409 lab=mcs2}
C {lab_pin.sym} 280 3500 0 0 {name=l410 lab=TRIM2}
C {lab_pin.sym} 320 3530 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 320 3500 0 0 {name=l412 lab=VSS}
T {NAND2} 345 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 3200 0 0 {name=MPOS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 3230 0 0 {name=l413 lab=CS2}
C {lab_pin.sym} 630 3200 0 0 {name=l414 lab=ncs2}
C {lab_pin.sym} 670 3170 0 0 {name=l415 lab=VDD}
C {lab_pin.sym} 670 3200 0 0 {name=l416 lab=VDD}
T {cascode gate driver} 695 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 3500 0 0 {name=MNOS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 3470 0 0 {name=l417 lab=CS2}
C {lab_pin.sym} 630 3500 0 0 {name=l418 lab=ncs2}
C {lab_pin.sym} 670 3530 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} 670 3500 0 0 {name=l420 lab=VSS}
T {cascode gate driver} 695 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3200 0 0 {name=MPAS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3230 0 0 {name=l421 lab=ncs1}
C {lab_pin.sym} 980 3200 0 0 {name=l422 lab=CF}
C {lab_pin.sym} 1020 3170 0 0 {name=l423 lab=VDD}
C {lab_pin.sym} 1020 3200 0 0 {name=l424 lab=VDD}
T {NAND2} 1045 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3200 0 0 {name=MPBS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3230 0 0 {name=l425 lab=ncs1}
C {lab_pin.sym} 1280 3200 0 0 {name=l426 lab=TRIM1}
C {lab_pin.sym} 1320 3170 0 0 {name=l427 lab=VDD}
C {lab_pin.sym} 1320 3200 0 0 {name=l428 lab=VDD}
T {NAND2} 1345 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3500 0 0 {name=MNAS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3470 0 0 {name=l429 lab=ncs1}
C {lab_pin.sym} 980 3500 0 0 {name=l430 lab=CF}
C {lab_pin.sym} 1020 3530 0 0 {name=l431 lab=mcs1}
C {lab_pin.sym} 1020 3500 0 0 {name=l432 lab=VSS}
T {NAND2, series pair} 1045 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3500 0 0 {name=MNBS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3470 0 0 {name=l433 lab=mcs1}
C {lab_pin.sym} 1280 3500 0 0 {name=l434 lab=TRIM1}
C {lab_pin.sym} 1320 3530 0 0 {name=l435 lab=VSS}
C {lab_pin.sym} 1320 3500 0 0 {name=l436 lab=VSS}
T {NAND2} 1345 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 3200 0 0 {name=MPOS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 3230 0 0 {name=l437 lab=CS1}
C {lab_pin.sym} 1630 3200 0 0 {name=l438 lab=ncs1}
C {lab_pin.sym} 1670 3170 0 0 {name=l439 lab=VDD}
C {lab_pin.sym} 1670 3200 0 0 {name=l440 lab=VDD}
T {cascode gate driver} 1695 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 3500 0 0 {name=MNOS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 3470 0 0 {name=l441 lab=CS1}
C {lab_pin.sym} 1630 3500 0 0 {name=l442 lab=ncs1}
C {lab_pin.sym} 1670 3530 0 0 {name=l443 lab=VSS}
C {lab_pin.sym} 1670 3500 0 0 {name=l444 lab=VSS}
T {cascode gate driver} 1695 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3200 0 0 {name=MPAS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3230 0 0 {name=l445 lab=ncs0}
C {lab_pin.sym} 1980 3200 0 0 {name=l446 lab=CF}
C {lab_pin.sym} 2020 3170 0 0 {name=l447 lab=VDD}
C {lab_pin.sym} 2020 3200 0 0 {name=l448 lab=VDD}
T {NAND2} 2045 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3200 0 0 {name=MPBS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 3230 0 0 {name=l449 lab=ncs0}
C {lab_pin.sym} 2280 3200 0 0 {name=l450 lab=TRIM0}
C {lab_pin.sym} 2320 3170 0 0 {name=l451 lab=VDD}
C {lab_pin.sym} 2320 3200 0 0 {name=l452 lab=VDD}
T {NAND2} 2345 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3500 0 0 {name=MNAS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3470 0 0 {name=l453 lab=ncs0}
C {lab_pin.sym} 1980 3500 0 0 {name=l454 lab=CF}
C {lab_pin.sym} 2020 3530 0 0 {name=l455 lab=mcs0}
C {lab_pin.sym} 2020 3500 0 0 {name=l456 lab=VSS}
T {NAND2, series pair} 2045 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3500 0 0 {name=MNBS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 3470 0 0 {name=l457 lab=mcs0}
C {lab_pin.sym} 2280 3500 0 0 {name=l458 lab=TRIM0}
C {lab_pin.sym} 2320 3530 0 0 {name=l459 lab=VSS}
C {lab_pin.sym} 2320 3500 0 0 {name=l460 lab=VSS}
T {NAND2} 2345 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 3200 0 0 {name=MPOS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 3230 0 0 {name=l461 lab=CS0}
C {lab_pin.sym} 2630 3200 0 0 {name=l462 lab=ncs0}
C {lab_pin.sym} 2670 3170 0 0 {name=l463 lab=VDD}
C {lab_pin.sym} 2670 3200 0 0 {name=l464 lab=VDD}
T {cascode gate driver} 2695 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 3500 0 0 {name=MNOS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 3470 0 0 {name=l465 lab=CS0}
C {lab_pin.sym} 2630 3500 0 0 {name=l466 lab=ncs0}
C {lab_pin.sym} 2670 3530 0 0 {name=l467 lab=VSS}
C {lab_pin.sym} 2670 3500 0 0 {name=l468 lab=VSS}
T {cascode gate driver} 2695 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3200 0 0 {name=MPAD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3230 0 0 {name=l469 lab=ncd2}
C {lab_pin.sym} 2980 3200 0 0 {name=l470 lab=CF}
C {lab_pin.sym} 3020 3170 0 0 {name=l471 lab=VDD}
C {lab_pin.sym} 3020 3200 0 0 {name=l472 lab=VDD}
T {NAND2} 3045 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 3200 0 0 {name=MPBD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 3230 0 0 {name=l473 lab=ncd2}
C {lab_pin.sym} 3280 3200 0 0 {name=l474 lab=trimb2}
C {lab_pin.sym} 3320 3170 0 0 {name=l475 lab=VDD}
C {lab_pin.sym} 3320 3200 0 0 {name=l476 lab=VDD}
T {NAND2} 3345 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3500 0 0 {name=MNAD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3470 0 0 {name=l477 lab=ncd2}
C {lab_pin.sym} 2980 3500 0 0 {name=l478 lab=CF}
C {lab_pin.sym} 3020 3530 0 0 {name=l479 lab=mcd2}
C {lab_pin.sym} 3020 3500 0 0 {name=l480 lab=VSS}
T {NAND2, series pair} 3045 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 3500 0 0 {name=MNBD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 3470 0 0 {name=l481 lab=mcd2}
C {lab_pin.sym} 3280 3500 0 0 {name=l482 lab=trimb2}
C {lab_pin.sym} 3320 3530 0 0 {name=l483 lab=VSS}
C {lab_pin.sym} 3320 3500 0 0 {name=l484 lab=VSS}
T {NAND2} 3345 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 3200 0 0 {name=MPOD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 3230 0 0 {name=l485 lab=CD2}
C {lab_pin.sym} 3630 3200 0 0 {name=l486 lab=ncd2}
C {lab_pin.sym} 3670 3170 0 0 {name=l487 lab=VDD}
C {lab_pin.sym} 3670 3200 0 0 {name=l488 lab=VDD}
T {cascode gate driver} 3695 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 3500 0 0 {name=MNOD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 3470 0 0 {name=l489 lab=CD2}
C {lab_pin.sym} 3630 3500 0 0 {name=l490 lab=ncd2}
C {lab_pin.sym} 3670 3530 0 0 {name=l491 lab=VSS}
C {lab_pin.sym} 3670 3500 0 0 {name=l492 lab=VSS}
T {cascode gate driver} 3695 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 3200 0 0 {name=MPAD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 3230 0 0 {name=l493 lab=ncd1}
C {lab_pin.sym} 3980 3200 0 0 {name=l494 lab=CF}
C {lab_pin.sym} 4020 3170 0 0 {name=l495 lab=VDD}
C {lab_pin.sym} 4020 3200 0 0 {name=l496 lab=VDD}
T {NAND2} 4045 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 3200 0 0 {name=MPBD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 3230 0 0 {name=l497 lab=ncd1}
C {lab_pin.sym} 4280 3200 0 0 {name=l498 lab=trimb1}
C {lab_pin.sym} 4320 3170 0 0 {name=l499 lab=VDD}
C {lab_pin.sym} 4320 3200 0 0 {name=l500 lab=VDD}
T {NAND2} 4345 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 3500 0 0 {name=MNAD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 3470 0 0 {name=l501 lab=ncd1}
C {lab_pin.sym} 3980 3500 0 0 {name=l502 lab=CF}
C {lab_pin.sym} 4020 3530 0 0 {name=l503 lab=mcd1}
C {lab_pin.sym} 4020 3500 0 0 {name=l504 lab=VSS}
T {NAND2, series pair} 4045 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 3500 0 0 {name=MNBD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 3470 0 0 {name=l505 lab=mcd1}
C {lab_pin.sym} 4280 3500 0 0 {name=l506 lab=trimb1}
C {lab_pin.sym} 4320 3530 0 0 {name=l507 lab=VSS}
C {lab_pin.sym} 4320 3500 0 0 {name=l508 lab=VSS}
T {NAND2} 4345 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4650 3200 0 0 {name=MPOD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4670 3230 0 0 {name=l509 lab=CD1}
C {lab_pin.sym} 4630 3200 0 0 {name=l510 lab=ncd1}
C {lab_pin.sym} 4670 3170 0 0 {name=l511 lab=VDD}
C {lab_pin.sym} 4670 3200 0 0 {name=l512 lab=VDD}
T {cascode gate driver} 4695 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4650 3500 0 0 {name=MNOD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4670 3470 0 0 {name=l513 lab=CD1}
C {lab_pin.sym} 4630 3500 0 0 {name=l514 lab=ncd1}
C {lab_pin.sym} 4670 3530 0 0 {name=l515 lab=VSS}
C {lab_pin.sym} 4670 3500 0 0 {name=l516 lab=VSS}
T {cascode gate driver} 4695 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 3200 0 0 {name=MPAD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 3230 0 0 {name=l517 lab=ncd0}
C {lab_pin.sym} 4980 3200 0 0 {name=l518 lab=CF}
C {lab_pin.sym} 5020 3170 0 0 {name=l519 lab=VDD}
C {lab_pin.sym} 5020 3200 0 0 {name=l520 lab=VDD}
T {NAND2} 5045 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 3200 0 0 {name=MPBD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 3230 0 0 {name=l521 lab=ncd0}
C {lab_pin.sym} 5280 3200 0 0 {name=l522 lab=trimb0}
C {lab_pin.sym} 5320 3170 0 0 {name=l523 lab=VDD}
C {lab_pin.sym} 5320 3200 0 0 {name=l524 lab=VDD}
T {NAND2} 5345 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 3500 0 0 {name=MNAD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 3470 0 0 {name=l525 lab=ncd0}
C {lab_pin.sym} 4980 3500 0 0 {name=l526 lab=CF}
C {lab_pin.sym} 5020 3530 0 0 {name=l527 lab=mcd0}
C {lab_pin.sym} 5020 3500 0 0 {name=l528 lab=VSS}
T {NAND2, series pair} 5045 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 3500 0 0 {name=MNBD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 3470 0 0 {name=l529 lab=mcd0}
C {lab_pin.sym} 5280 3500 0 0 {name=l530 lab=trimb0}
C {lab_pin.sym} 5320 3530 0 0 {name=l531 lab=VSS}
C {lab_pin.sym} 5320 3500 0 0 {name=l532 lab=VSS}
T {NAND2} 5345 3475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5650 3200 0 0 {name=MPOD0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5670 3230 0 0 {name=l533 lab=CD0}
C {lab_pin.sym} 5630 3200 0 0 {name=l534 lab=ncd0}
C {lab_pin.sym} 5670 3170 0 0 {name=l535 lab=VDD}
C {lab_pin.sym} 5670 3200 0 0 {name=l536 lab=VDD}
T {cascode gate driver} 5695 3175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5650 3500 0 0 {name=MNOD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5670 3470 0 0 {name=l537 lab=CD0}
C {lab_pin.sym} 5630 3500 0 0 {name=l538 lab=ncd0}
C {lab_pin.sym} 5670 3530 0 0 {name=l539 lab=VSS}
C {lab_pin.sym} 5670 3500 0 0 {name=l540 lab=VSS}
T {cascode gate driver} 5695 3475 0 0 0.2 0.2 {}
