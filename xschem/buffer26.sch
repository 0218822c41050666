v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=LDP}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=LDN}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=VB26}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=CF}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=CS2}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=CS1}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=CS0}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=CD2}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=CD1}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=CD0}
T {buffer26  26 GHz LO buffer, HBT under a segmented MOS cascode} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CINP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=base_p}
T {600 fF coupling, 0.5 ns with RB for wake} 45 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RBP w=1u l=2.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l3 lab=VB26}
C {lab_pin.sym} 400 -270 0 0 {name=l4 lab=base_p}
T {0.8 kohm base feed, matched in the replica} 445 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RLP w=300u l=0.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 800 -270 0 0 {name=l6 lab=LDP}
T {0.6 ohm series load, LO node Q near 7} 845 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -100 0 0 {name=CWIP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 0 -70 0 0 {name=l8 lab=VSS}
T {input wire from the core} 45 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -100 0 0 {name=CWBP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l9 lab=base_p}
C {lab_pin.sym} 400 -70 0 0 {name=l10 lab=VSS}
T {base wire} 445 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=CWCP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l11 lab=coll_p}
C {lab_pin.sym} 800 -70 0 0 {name=l12 lab=VSS}
T {collector bus under the cascode} 845 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=CWLP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l13 lab=LDP}
C {lab_pin.sym} 1200 -70 0 0 {name=l14 lab=VSS}
T {wire to the inductor} 1245 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -100 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 1600 -70 0 0 {name=l16 lab=VSS}
T {LO wire to the upconverter} 1645 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=coll_p}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=base_p}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {Nx=1, one of 12 at 0.35 mA} 45 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=coll_p}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=base_p}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=VSS}
T {Nx=1} 245 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=coll_p}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=base_p}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
T {Nx=1} 445 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=coll_p}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=base_p}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {Nx=1} 645 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=coll_p}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=base_p}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=VSS}
T {Nx=1} 845 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 0 {name=l37 lab=coll_p}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=base_p}
C {lab_pin.sym} 1020 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=VSS}
T {Nx=1} 1045 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=QP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=coll_p}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=base_p}
C {lab_pin.sym} 20 530 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l44 lab=VSS}
T {Nx=1} 45 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=QP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 470 0 0 {name=l45 lab=coll_p}
C {lab_pin.sym} 180 500 0 0 {name=l46 lab=base_p}
C {lab_pin.sym} 220 530 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l48 lab=VSS}
T {Nx=1} 245 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 500 0 0 {name=QP9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 470 0 0 {name=l49 lab=coll_p}
C {lab_pin.sym} 380 500 0 0 {name=l50 lab=base_p}
C {lab_pin.sym} 420 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l52 lab=VSS}
T {Nx=1} 445 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=QP10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 470 0 0 {name=l53 lab=coll_p}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=base_p}
C {lab_pin.sym} 620 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l56 lab=VSS}
T {Nx=1} 645 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 500 0 0 {name=QP11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 470 0 0 {name=l57 lab=coll_p}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=base_p}
C {lab_pin.sym} 820 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=VSS}
T {Nx=1} 845 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 500 0 0 {name=QP12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 470 0 0 {name=l61 lab=coll_p}
C {lab_pin.sym} 980 500 0 0 {name=l62 lab=base_p}
C {lab_pin.sym} 1020 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l64 lab=VSS}
T {Nx=1} 1045 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MFP l=0.13u w=33u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=CF}
C {lab_pin.sym} 20 1030 0 0 {name=l67 lab=coll_p}
C {lab_pin.sym} 20 1000 0 0 {name=l68 lab=VSS}
T {fixed signal segment, 6 units of 5.5 um, 13 on keep VCE at cold} 45 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1000 0 0 {name=MS0P l=0.13u w=5.115u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 970 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 330 1000 0 0 {name=l70 lab=CS0}
C {lab_pin.sym} 370 1030 0 0 {name=l71 lab=coll_p}
C {lab_pin.sym} 370 1000 0 0 {name=l72 lab=VSS}
T {signal, 0.93 unit on TRIM0, evens the first two steps} 395 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MS1P l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 680 1000 0 0 {name=l74 lab=CS1}
C {lab_pin.sym} 720 1030 0 0 {name=l75 lab=coll_p}
C {lab_pin.sym} 720 1000 0 0 {name=l76 lab=VSS}
T {signal, 2 units on TRIM1} 745 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1000 0 0 {name=MS2P l=0.13u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 970 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 1030 1000 0 0 {name=l78 lab=CS2}
C {lab_pin.sym} 1070 1030 0 0 {name=l79 lab=coll_p}
C {lab_pin.sym} 1070 1000 0 0 {name=l80 lab=VSS}
T {signal, 4 units on TRIM2} 1095 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MD0P l=0.13u w=5.115u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l82 lab=CD0}
C {lab_pin.sym} 1420 1030 0 0 {name=l83 lab=coll_p}
C {lab_pin.sym} 1420 1000 0 0 {name=l84 lab=VSS}
T {dump, 0.93 unit as its signal twin} 1445 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1000 0 0 {name=MD1P l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 970 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1730 1000 0 0 {name=l86 lab=CD1}
C {lab_pin.sym} 1770 1030 0 0 {name=l87 lab=coll_p}
C {lab_pin.sym} 1770 1000 0 0 {name=l88 lab=VSS}
T {dump, 2 units} 1795 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MD2P l=0.13u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2080 1000 0 0 {name=l90 lab=CD2}
C {lab_pin.sym} 2120 1030 0 0 {name=l91 lab=coll_p}
C {lab_pin.sym} 2120 1000 0 0 {name=l92 lab=VSS}
T {dump, 4 units} 2145 975 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -300 0 0 {name=CINN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -330 0 0 {name=l93 lab=INN}
C {lab_pin.sym} 2600 -270 0 0 {name=l94 lab=base_n}
T {600 fF coupling, 0.5 ns with RB for wake} 2645 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -300 0 0 {name=RBN w=1u l=2.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -330 0 0 {name=l95 lab=VB26}
C {lab_pin.sym} 3000 -270 0 0 {name=l96 lab=base_n}
T {0.8 kohm base feed, matched in the replica} 3045 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 -300 0 0 {name=RLN w=300u l=0.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -330 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 3400 -270 0 0 {name=l98 lab=LDN}
T {0.6 ohm series load, LO node Q near 7} 3445 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -100 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -130 0 0 {name=l99 lab=INN}
C {lab_pin.sym} 2600 -70 0 0 {name=l100 lab=VSS}
T {input wire from the core} 2645 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -100 0 0 {name=CWBN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=l101 lab=base_n}
C {lab_pin.sym} 3000 -70 0 0 {name=l102 lab=VSS}
T {base wire} 3045 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 -100 0 0 {name=CWCN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 0 {name=l103 lab=coll_n}
C {lab_pin.sym} 3400 -70 0 0 {name=l104 lab=VSS}
T {collector bus under the cascode} 3445 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 -100 0 0 {name=CWLN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3800 -130 0 0 {name=l105 lab=LDN}
C {lab_pin.sym} 3800 -70 0 0 {name=l106 lab=VSS}
T {wire to the inductor} 3845 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 -100 0 0 {name=CWON model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 -130 0 0 {name=l107 lab=OUTN}
C {lab_pin.sym} 4200 -70 0 0 {name=l108 lab=VSS}
T {LO wire to the upconverter} 4245 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 200 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 170 0 0 {name=l109 lab=coll_n}
C {lab_pin.sym} 2580 200 0 0 {name=l110 lab=base_n}
C {lab_pin.sym} 2620 230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 200 0 0 {name=l112 lab=VSS}
T {Nx=1, one of 12 at 0.35 mA} 2645 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 200 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 170 0 0 {name=l113 lab=coll_n}
C {lab_pin.sym} 2780 200 0 0 {name=l114 lab=base_n}
C {lab_pin.sym} 2820 230 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l116 lab=VSS}
T {Nx=1} 2845 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 200 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 170 0 0 {name=l117 lab=coll_n}
C {lab_pin.sym} 2980 200 0 0 {name=l118 lab=base_n}
C {lab_pin.sym} 3020 230 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l120 lab=VSS}
T {Nx=1} 3045 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 200 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 170 0 0 {name=l121 lab=coll_n}
C {lab_pin.sym} 3180 200 0 0 {name=l122 lab=base_n}
C {lab_pin.sym} 3220 230 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=l124 lab=VSS}
T {Nx=1} 3245 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3400 200 0 0 {name=QN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 170 0 0 {name=l125 lab=coll_n}
C {lab_pin.sym} 3380 200 0 0 {name=l126 lab=base_n}
C {lab_pin.sym} 3420 230 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3420 200 0 0 {name=l128 lab=VSS}
T {Nx=1} 3445 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 200 0 0 {name=QN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 170 0 0 {name=l129 lab=coll_n}
C {lab_pin.sym} 3580 200 0 0 {name=l130 lab=base_n}
C {lab_pin.sym} 3620 230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 3620 200 0 0 {name=l132 lab=VSS}
T {Nx=1} 3645 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 500 0 0 {name=QN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 470 0 0 {name=l133 lab=coll_n}
C {lab_pin.sym} 2580 500 0 0 {name=l134 lab=base_n}
C {lab_pin.sym} 2620 530 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2620 500 0 0 {name=l136 lab=VSS}
T {Nx=1} 2645 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 500 0 0 {name=QN8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 470 0 0 {name=l137 lab=coll_n}
C {lab_pin.sym} 2780 500 0 0 {name=l138 lab=base_n}
C {lab_pin.sym} 2820 530 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2820 500 0 0 {name=l140 lab=VSS}
T {Nx=1} 2845 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 500 0 0 {name=QN9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 470 0 0 {name=l141 lab=coll_n}
C {lab_pin.sym} 2980 500 0 0 {name=l142 lab=base_n}
C {lab_pin.sym} 3020 530 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 3020 500 0 0 {name=l144 lab=VSS}
T {Nx=1} 3045 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 500 0 0 {name=QN10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 470 0 0 {name=l145 lab=coll_n}
C {lab_pin.sym} 3180 500 0 0 {name=l146 lab=base_n}
C {lab_pin.sym} 3220 530 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 3220 500 0 0 {name=l148 lab=VSS}
T {Nx=1} 3245 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3400 500 0 0 {name=QN11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 470 0 0 {name=l149 lab=coll_n}
C {lab_pin.sym} 3380 500 0 0 {name=l150 lab=base_n}
C {lab_pin.sym} 3420 530 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3420 500 0 0 {name=l152 lab=VSS}
T {Nx=1} 3445 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 500 0 0 {name=QN12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 470 0 0 {name=l153 lab=coll_n}
C {lab_pin.sym} 3580 500 0 0 {name=l154 lab=base_n}
C {lab_pin.sym} 3620 530 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 3620 500 0 0 {name=l156 lab=VSS}
T {Nx=1} 3645 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1000 0 0 {name=MFN l=0.13u w=33u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 0 {name=l157 lab=OUTN}
C {lab_pin.sym} 2580 1000 0 0 {name=l158 lab=CF}
C {lab_pin.sym} 2620 1030 0 0 {name=l159 lab=coll_n}
C {lab_pin.sym} 2620 1000 0 0 {name=l160 lab=VSS}
T {fixed signal segment, 6 units of 5.5 um, 13 on keep VCE at cold} 2645 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 1000 0 0 {name=MS0N l=0.13u w=5.115u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 970 0 0 {name=l161 lab=OUTN}
C {lab_pin.sym} 2930 1000 0 0 {name=l162 lab=CS0}
C {lab_pin.sym} 2970 1030 0 0 {name=l163 lab=coll_n}
C {lab_pin.sym} 2970 1000 0 0 {name=l164 lab=VSS}
T {signal, 0.93 unit on TRIM0, evens the first two steps} 2995 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1000 0 0 {name=MS1N l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 0 {name=l165 lab=OUTN}
C {lab_pin.sym} 3280 1000 0 0 {name=l166 lab=CS1}
C {lab_pin.sym} 3320 1030 0 0 {name=l167 lab=coll_n}
C {lab_pin.sym} 3320 1000 0 0 {name=l168 lab=VSS}
T {signal, 2 units on TRIM1} 3345 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 1000 0 0 {name=MS2N l=0.13u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 970 0 0 {name=l169 lab=OUTN}
C {lab_pin.sym} 3630 1000 0 0 {name=l170 lab=CS2}
C {lab_pin.sym} 3670 1030 0 0 {name=l171 lab=coll_n}
C {lab_pin.sym} 3670 1000 0 0 {name=l172 lab=VSS}
T {signal, 4 units on TRIM2} 3695 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=MD0N l=0.13u w=5.115u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 970 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 3980 1000 0 0 {name=l174 lab=CD0}
C {lab_pin.sym} 4020 1030 0 0 {name=l175 lab=coll_n}
C {lab_pin.sym} 4020 1000 0 0 {name=l176 lab=VSS}
T {dump, 0.93 unit as its signal twin} 4045 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4350 1000 0 0 {name=MD1N l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4370 970 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 4330 1000 0 0 {name=l178 lab=CD1}
C {lab_pin.sym} 4370 1030 0 0 {name=l179 lab=coll_n}
C {lab_pin.sym} 4370 1000 0 0 {name=l180 lab=VSS}
T {dump, 2 units} 4395 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 1000 0 0 {name=MD2N l=0.13u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 970 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 4680 1000 0 0 {name=l182 lab=CD2}
C {lab_pin.sym} 4720 1030 0 0 {name=l183 lab=coll_n}
C {lab_pin.sym} 4720 1000 0 0 {name=l184 lab=VSS}
T {dump, 4 units} 4745 975 0 0 0.2 0.2 {}
