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
C {opin.sym} -600 -720 0 0 {name=p10 lab=VBS}
C {opin.sym} -600 -700 0 0 {name=p11 lab=VBD}
T {bias  reference, mirrors, replicas, trim split, power-down} -600 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNREF l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l12 lab=IREF}
C {lab_pin.sym} -20 -600 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} 20 -570 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l15 lab=VSS}
T {reference diode, 20 uA at 0.41 V} 45 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MNRAIL l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 280 -600 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 320 -570 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 320 -600 0 0 {name=l19 lab=VSS}
T {2.5x the diode, 62.5 uA rail after DIBL} 345 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=MPRAIL l=0.3u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=l20 lab=vp}
C {lab_pin.sym} 280 -900 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 320 -930 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 320 -900 0 0 {name=l23 lab=VDD}
T {rail diode, two units} 345 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -900 0 0 {name=CWVP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -930 0 0 {name=l24 lab=vp}
C {lab_pin.sym} 600 -870 0 0 {name=l25 lab=VSS}
T {rail wire} 645 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MPEN l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -870 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 880 -900 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 920 -930 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 920 -900 0 0 {name=l29 lab=VDD}
T {EN inverter, drives 190 um of gates} 945 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MNEN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MPAS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 0 {name=l42 lab=gs0}
C {lab_pin.sym} 1280 -400 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 1320 -430 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1320 -400 0 0 {name=l45 lab=VDD}
T {NAND2 of EN and the bit} 1345 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPBS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l46 lab=gs0}
C {lab_pin.sym} 1580 -400 0 0 {name=l47 lab=TRIM0}
C {lab_pin.sym} 1620 -430 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1620 -400 0 0 {name=l49 lab=VDD}
T {NAND2} 1645 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -400 0 0 {name=MNAS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=l50 lab=gs0}
C {lab_pin.sym} 1880 -400 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 1920 -370 0 0 {name=l52 lab=nands0}
C {lab_pin.sym} 1920 -400 0 0 {name=l53 lab=VSS}
T {NAND2, series pair} 1945 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -250 0 0 {name=MNBS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 0 {name=l54 lab=nands0}
C {lab_pin.sym} 1880 -250 0 0 {name=l55 lab=TRIM0}
C {lab_pin.sym} 1920 -220 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1920 -250 0 0 {name=l57 lab=VSS}
T {NAND2} 1945 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPAD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 0 {name=l58 lab=gd0}
C {lab_pin.sym} 1280 -100 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 1320 -130 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1320 -100 0 0 {name=l61 lab=VDD}
T {NAND2 of EN and the bit} 1345 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MPBD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l62 lab=gd0}
C {lab_pin.sym} 1580 -100 0 0 {name=l63 lab=trimb0}
C {lab_pin.sym} 1620 -130 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1620 -100 0 0 {name=l65 lab=VDD}
T {NAND2} 1645 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MNAD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 0 {name=l66 lab=gd0}
C {lab_pin.sym} 1880 -100 0 0 {name=l67 lab=EN}
C {lab_pin.sym} 1920 -70 0 0 {name=l68 lab=nandd0}
C {lab_pin.sym} 1920 -100 0 0 {name=l69 lab=VSS}
T {NAND2, series pair} 1945 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 50 0 0 {name=MNBD0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 20 0 0 {name=l70 lab=nandd0}
C {lab_pin.sym} 1880 50 0 0 {name=l71 lab=trimb0}
C {lab_pin.sym} 1920 80 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1920 50 0 0 {name=l73 lab=VSS}
T {NAND2} 1945 25 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MPAS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l82 lab=gs1}
C {lab_pin.sym} 2180 -400 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 2220 -430 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 2220 -400 0 0 {name=l85 lab=VDD}
T {NAND2 of EN and the bit} 2245 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=MPBS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -370 0 0 {name=l86 lab=gs1}
C {lab_pin.sym} 2480 -400 0 0 {name=l87 lab=TRIM1}
C {lab_pin.sym} 2520 -430 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 2520 -400 0 0 {name=l89 lab=VDD}
T {NAND2} 2545 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=MNAS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l90 lab=gs1}
C {lab_pin.sym} 2780 -400 0 0 {name=l91 lab=EN}
C {lab_pin.sym} 2820 -370 0 0 {name=l92 lab=nands1}
C {lab_pin.sym} 2820 -400 0 0 {name=l93 lab=VSS}
T {NAND2, series pair} 2845 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -250 0 0 {name=MNBS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 0 {name=l94 lab=nands1}
C {lab_pin.sym} 2780 -250 0 0 {name=l95 lab=TRIM1}
C {lab_pin.sym} 2820 -220 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 2820 -250 0 0 {name=l97 lab=VSS}
T {NAND2} 2845 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MPAD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 0 {name=l98 lab=gd1}
C {lab_pin.sym} 2180 -100 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 2220 -130 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 2220 -100 0 0 {name=l101 lab=VDD}
T {NAND2 of EN and the bit} 2245 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=MPBD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -70 0 0 {name=l102 lab=gd1}
C {lab_pin.sym} 2480 -100 0 0 {name=l103 lab=trimb1}
C {lab_pin.sym} 2520 -130 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 2520 -100 0 0 {name=l105 lab=VDD}
T {NAND2} 2545 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -100 0 0 {name=MNAD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l106 lab=gd1}
C {lab_pin.sym} 2780 -100 0 0 {name=l107 lab=EN}
C {lab_pin.sym} 2820 -70 0 0 {name=l108 lab=nandd1}
C {lab_pin.sym} 2820 -100 0 0 {name=l109 lab=VSS}
T {NAND2, series pair} 2845 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 50 0 0 {name=MNBD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 20 0 0 {name=l110 lab=nandd1}
C {lab_pin.sym} 2780 50 0 0 {name=l111 lab=trimb1}
C {lab_pin.sym} 2820 80 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 2820 50 0 0 {name=l113 lab=VSS}
T {NAND2} 2845 25 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -400 0 0 {name=MPAS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -370 0 0 {name=l122 lab=gs2}
C {lab_pin.sym} 3080 -400 0 0 {name=l123 lab=EN}
C {lab_pin.sym} 3120 -430 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 3120 -400 0 0 {name=l125 lab=VDD}
T {NAND2 of EN and the bit} 3145 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=MPBS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -370 0 0 {name=l126 lab=gs2}
C {lab_pin.sym} 3380 -400 0 0 {name=l127 lab=TRIM2}
C {lab_pin.sym} 3420 -430 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 3420 -400 0 0 {name=l129 lab=VDD}
T {NAND2} 3445 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -400 0 0 {name=MNAS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -430 0 0 {name=l130 lab=gs2}
C {lab_pin.sym} 3680 -400 0 0 {name=l131 lab=EN}
C {lab_pin.sym} 3720 -370 0 0 {name=l132 lab=nands2}
C {lab_pin.sym} 3720 -400 0 0 {name=l133 lab=VSS}
T {NAND2, series pair} 3745 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -250 0 0 {name=MNBS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -280 0 0 {name=l134 lab=nands2}
C {lab_pin.sym} 3680 -250 0 0 {name=l135 lab=TRIM2}
C {lab_pin.sym} 3720 -220 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 3720 -250 0 0 {name=l137 lab=VSS}
T {NAND2} 3745 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -100 0 0 {name=MPAD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -70 0 0 {name=l138 lab=gd2}
C {lab_pin.sym} 3080 -100 0 0 {name=l139 lab=EN}
C {lab_pin.sym} 3120 -130 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 3120 -100 0 0 {name=l141 lab=VDD}
T {NAND2 of EN and the bit} 3145 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -100 0 0 {name=MPBD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -70 0 0 {name=l142 lab=gd2}
C {lab_pin.sym} 3380 -100 0 0 {name=l143 lab=trimb2}
C {lab_pin.sym} 3420 -130 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 3420 -100 0 0 {name=l145 lab=VDD}
T {NAND2} 3445 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -100 0 0 {name=MNAD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -130 0 0 {name=l146 lab=gd2}
C {lab_pin.sym} 3680 -100 0 0 {name=l147 lab=EN}
C {lab_pin.sym} 3720 -70 0 0 {name=l148 lab=nandd2}
C {lab_pin.sym} 3720 -100 0 0 {name=l149 lab=VSS}
T {NAND2, series pair} 3745 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 50 0 0 {name=MNBD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 20 0 0 {name=l150 lab=nandd2}
C {lab_pin.sym} 3680 50 0 0 {name=l151 lab=trimb2}
C {lab_pin.sym} 3720 80 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 3720 50 0 0 {name=l153 lab=VSS}
T {NAND2} 3745 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPOB13 l=0.3u w=10u ng=2 m=21 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l154 lab=d_b13}
C {lab_pin.sym} -20 200 0 0 {name=l155 lab=vp}
C {lab_pin.sym} 20 170 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l157 lab=VDD}
T {21 units of 31.25 uA, 656 uA, 5 % over for low VSD} 45 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPSB13 l=0.13u w=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l158 lab=VB13}
C {lab_pin.sym} -20 500 0 0 {name=l159 lab=enb}
C {lab_pin.sym} 20 470 0 0 {name=l160 lab=d_b13}
C {lab_pin.sym} 20 500 0 0 {name=l161 lab=VDD}
T {series switch, about 30 mV drop} 45 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 0 {name=MPOG l=0.3u w=10u ng=2 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 230 0 0 {name=l162 lab=d_g}
C {lab_pin.sym} 430 200 0 0 {name=l163 lab=vp}
C {lab_pin.sym} 470 170 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 470 200 0 0 {name=l165 lab=VDD}
T {16 units of 31.25 uA, 0.5 mA replica} 495 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=MPSG l=0.13u w=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 530 0 0 {name=l166 lab=VG}
C {lab_pin.sym} 430 500 0 0 {name=l167 lab=enb}
C {lab_pin.sym} 470 470 0 0 {name=l168 lab=d_g}
C {lab_pin.sym} 470 500 0 0 {name=l169 lab=VDD}
T {series switch, about 30 mV drop} 495 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPOS l=0.3u w=10u ng=2 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l170 lab=d_s}
C {lab_pin.sym} 880 200 0 0 {name=l171 lab=vp}
C {lab_pin.sym} 920 170 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 920 200 0 0 {name=l173 lab=VDD}
T {6 units of 31.25 uA, signal share at code 0} 945 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPSS l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l174 lab=VBS}
C {lab_pin.sym} 880 500 0 0 {name=l175 lab=enb}
C {lab_pin.sym} 920 470 0 0 {name=l176 lab=d_s}
C {lab_pin.sym} 920 500 0 0 {name=l177 lab=VDD}
T {series switch, about 30 mV drop} 945 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 200 0 0 {name=MPOD l=0.3u w=10u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 230 0 0 {name=l178 lab=d_d}
C {lab_pin.sym} 1330 200 0 0 {name=l179 lab=vp}
C {lab_pin.sym} 1370 170 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 1370 200 0 0 {name=l181 lab=VDD}
T {4 units of 31.25 uA, dump share at code 7} 1395 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 500 0 0 {name=MPSD l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 530 0 0 {name=l182 lab=VBD}
C {lab_pin.sym} 1330 500 0 0 {name=l183 lab=enb}
C {lab_pin.sym} 1370 470 0 0 {name=l184 lab=d_d}
C {lab_pin.sym} 1370 500 0 0 {name=l185 lab=VDD}
T {series switch, about 30 mV drop} 1395 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPOT0 l=0.3u w=10u ng=2 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l186 lab=d_t0}
C {lab_pin.sym} 1780 200 0 0 {name=l187 lab=vp}
C {lab_pin.sym} 1820 170 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l189 lab=VDD}
T {bit 0, 2 units, binary weight} 1845 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPST0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l190 lab=VBS}
C {lab_pin.sym} 1780 500 0 0 {name=l191 lab=gs0}
C {lab_pin.sym} 1820 470 0 0 {name=l192 lab=d_t0}
C {lab_pin.sym} 1820 500 0 0 {name=l193 lab=VDD}
T {to signal when the bit is set} 1845 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 500 0 0 {name=MPDT0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 530 0 0 {name=l194 lab=VBD}
C {lab_pin.sym} 2130 500 0 0 {name=l195 lab=gd0}
C {lab_pin.sym} 2170 470 0 0 {name=l196 lab=d_t0}
C {lab_pin.sym} 2170 500 0 0 {name=l197 lab=VDD}
T {to dump when the bit is clear} 2195 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=MPOT1 l=0.3u w=10u ng=2 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 230 0 0 {name=l198 lab=d_t1}
C {lab_pin.sym} 2480 200 0 0 {name=l199 lab=vp}
C {lab_pin.sym} 2520 170 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 2520 200 0 0 {name=l201 lab=VDD}
T {bit 1, 4 units, binary weight} 2545 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 500 0 0 {name=MPST1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 530 0 0 {name=l202 lab=VBS}
C {lab_pin.sym} 2480 500 0 0 {name=l203 lab=gs1}
C {lab_pin.sym} 2520 470 0 0 {name=l204 lab=d_t1}
C {lab_pin.sym} 2520 500 0 0 {name=l205 lab=VDD}
T {to signal when the bit is set} 2545 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 500 0 0 {name=MPDT1 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 530 0 0 {name=l206 lab=VBD}
C {lab_pin.sym} 2830 500 0 0 {name=l207 lab=gd1}
C {lab_pin.sym} 2870 470 0 0 {name=l208 lab=d_t1}
C {lab_pin.sym} 2870 500 0 0 {name=l209 lab=VDD}
T {to dump when the bit is clear} 2895 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MPOT2 l=0.3u w=10u ng=2 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 0 {name=l210 lab=d_t2}
C {lab_pin.sym} 3180 200 0 0 {name=l211 lab=vp}
C {lab_pin.sym} 3220 170 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 3220 200 0 0 {name=l213 lab=VDD}
T {bit 2, 8 units, binary weight} 3245 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MPST2 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 530 0 0 {name=l214 lab=VBS}
C {lab_pin.sym} 3180 500 0 0 {name=l215 lab=gs2}
C {lab_pin.sym} 3220 470 0 0 {name=l216 lab=d_t2}
C {lab_pin.sym} 3220 500 0 0 {name=l217 lab=VDD}
T {to signal when the bit is set} 3245 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 500 0 0 {name=MPDT2 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3570 530 0 0 {name=l218 lab=VBD}
C {lab_pin.sym} 3530 500 0 0 {name=l219 lab=gd2}
C {lab_pin.sym} 3570 470 0 0 {name=l220 lab=d_t2}
C {lab_pin.sym} 3570 500 0 0 {name=l221 lab=VDD}
T {to dump when the bit is clear} 3595 475 0 0 0.2 0.2 {}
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
C {sg13g2_pr/npn13G2.sym} 900 900 0 0 {name=QRS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 870 0 0 {name=l232 lab=VBS}
C {lab_pin.sym} 880 900 0 0 {name=l233 lab=VBS}
C {lab_pin.sym} 920 930 0 0 {name=l234 lab=ers}
C {lab_pin.sym} 920 900 0 0 {name=l235 lab=VSS}
T {buffer26 replica, 1/16 of its emitters} 945 875 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1150 900 0 0 {name=QRS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1170 870 0 0 {name=l236 lab=VBS}
C {lab_pin.sym} 1130 900 0 0 {name=l237 lab=VBS}
C {lab_pin.sym} 1170 930 0 0 {name=l238 lab=ers}
C {lab_pin.sym} 1170 900 0 0 {name=l239 lab=VSS}
T {buffer26 replica, 1/16 of its emitters} 1195 875 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 1100 0 0 {name=RRS w=6.2u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1070 0 0 {name=l240 lab=ers}
C {lab_pin.sym} 920 1130 0 0 {name=l241 lab=VSS}
T {32 ohm, 64 ohm per emitter} 965 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 900 0 0 {name=QRD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 870 0 0 {name=l242 lab=VBD}
C {lab_pin.sym} 1480 900 0 0 {name=l243 lab=VBD}
C {lab_pin.sym} 1520 930 0 0 {name=l244 lab=erd}
C {lab_pin.sym} 1520 900 0 0 {name=l245 lab=VSS}
T {buffer26 replica, 1/16 of its emitters} 1545 875 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1750 900 0 0 {name=QRD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1770 870 0 0 {name=l246 lab=VBD}
C {lab_pin.sym} 1730 900 0 0 {name=l247 lab=VBD}
C {lab_pin.sym} 1770 930 0 0 {name=l248 lab=erd}
C {lab_pin.sym} 1770 900 0 0 {name=l249 lab=VSS}
T {buffer26 replica, 1/16 of its emitters} 1795 875 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 1100 0 0 {name=RRD w=6.2u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1070 0 0 {name=l250 lab=erd}
C {lab_pin.sym} 1520 1130 0 0 {name=l251 lab=VSS}
T {32 ohm, 64 ohm per emitter} 1565 1075 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 900 0 0 {name=MNPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 870 0 0 {name=l264 lab=VBS}
C {lab_pin.sym} 3380 900 0 0 {name=l265 lab=enb}
C {lab_pin.sym} 3420 930 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 3420 900 0 0 {name=l267 lab=VSS}
T {pulls the node to VSS with EN low} 3445 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 1150 0 0 {name=CWVBS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3400 1120 0 0 {name=l268 lab=VBS}
C {lab_pin.sym} 3400 1180 0 0 {name=l269 lab=VSS}
T {bias wire} 3445 1125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 900 0 0 {name=MNPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 870 0 0 {name=l270 lab=VBD}
C {lab_pin.sym} 3680 900 0 0 {name=l271 lab=enb}
C {lab_pin.sym} 3720 930 0 0 {name=l272 lab=VSS}
C {lab_pin.sym} 3720 900 0 0 {name=l273 lab=VSS}
T {pulls the node to VSS with EN low} 3745 875 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3700 1150 0 0 {name=CWVBD model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3700 1120 0 0 {name=l274 lab=VBD}
C {lab_pin.sym} 3700 1180 0 0 {name=l275 lab=VSS}
T {bias wire} 3745 1125 0 0 0.2 0.2 {}
