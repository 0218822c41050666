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
C {ipin.sym} -400 -440 0 0 {name=p9 lab=VBS}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=VBD}
T {buffer26  26 GHz LO buffer, signal and dump pairs} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CINP model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 0 -270 0 0 {name=l12 lab=base_p}
T {200 fF, 3x the HBT input; Rb*C 0.4 ns for wake} 45 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RBP w=1u l=7.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l13 lab=VBS}
C {lab_pin.sym} 300 -270 0 0 {name=l14 lab=base_p}
T {2 kohm base feed: light tank load, 5 mV base-current drop} 345 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -100 0 0 {name=CWIP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 0 -70 0 0 {name=l16 lab=VSS}
T {input wire from the core} 45 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -100 0 0 {name=CWBP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l17 lab=base_p}
C {lab_pin.sym} 300 -70 0 0 {name=l18 lab=VSS}
T {base wire} 345 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RLP w=4u l=0.95u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 600 -270 0 0 {name=l20 lab=LDP}
T {78 ohm load, X26 near 0.25 V at 3 mA} 645 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CLP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1200 -270 0 0 {name=l22 lab=LDP}
T {0.6 pF bypass, takes the load resistor out of the tank at 26 GHz} 1245 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -300 0 0 {name=CWLP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l23 lab=LDP}
C {lab_pin.sym} 900 -270 0 0 {name=l24 lab=VSS}
T {wire to the inductor} 945 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 900 -70 0 0 {name=l26 lab=VSS}
T {LO wire to the upconverter} 945 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QSP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=base_p}
C {lab_pin.sym} 20 230 0 0 {name=l29 lab=es_p}
C {lab_pin.sym} 20 200 0 0 {name=l30 lab=VSS}
T {signal, Nx=1, one of eight} 45 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=QDP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 0 {name=l31 lab=OUTP}
C {lab_pin.sym} -20 500 0 0 {name=l32 lab=VBD}
C {lab_pin.sym} 20 530 0 0 {name=l33 lab=ed_p}
C {lab_pin.sym} 20 500 0 0 {name=l34 lab=VSS}
T {dump, Nx=1, one of eight} 45 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 200 0 0 {name=QSP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 170 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 230 200 0 0 {name=l36 lab=base_p}
C {lab_pin.sym} 270 230 0 0 {name=l37 lab=es_p}
C {lab_pin.sym} 270 200 0 0 {name=l38 lab=VSS}
T {signal, Nx=1, one of eight} 295 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 500 0 0 {name=QDP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 470 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 230 500 0 0 {name=l40 lab=VBD}
C {lab_pin.sym} 270 530 0 0 {name=l41 lab=ed_p}
C {lab_pin.sym} 270 500 0 0 {name=l42 lab=VSS}
T {dump, Nx=1, one of eight} 295 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=QSP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 170 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 480 200 0 0 {name=l44 lab=base_p}
C {lab_pin.sym} 520 230 0 0 {name=l45 lab=es_p}
C {lab_pin.sym} 520 200 0 0 {name=l46 lab=VSS}
T {signal, Nx=1, one of eight} 545 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 500 0 0 {name=QDP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 470 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 480 500 0 0 {name=l48 lab=VBD}
C {lab_pin.sym} 520 530 0 0 {name=l49 lab=ed_p}
C {lab_pin.sym} 520 500 0 0 {name=l50 lab=VSS}
T {dump, Nx=1, one of eight} 545 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 750 200 0 0 {name=QSP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 770 170 0 0 {name=l51 lab=OUTP}
C {lab_pin.sym} 730 200 0 0 {name=l52 lab=base_p}
C {lab_pin.sym} 770 230 0 0 {name=l53 lab=es_p}
C {lab_pin.sym} 770 200 0 0 {name=l54 lab=VSS}
T {signal, Nx=1, one of eight} 795 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 750 500 0 0 {name=QDP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 770 470 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 730 500 0 0 {name=l56 lab=VBD}
C {lab_pin.sym} 770 530 0 0 {name=l57 lab=ed_p}
C {lab_pin.sym} 770 500 0 0 {name=l58 lab=VSS}
T {dump, Nx=1, one of eight} 795 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QSP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 0 {name=l59 lab=OUTP}
C {lab_pin.sym} 980 200 0 0 {name=l60 lab=base_p}
C {lab_pin.sym} 1020 230 0 0 {name=l61 lab=es_p}
C {lab_pin.sym} 1020 200 0 0 {name=l62 lab=VSS}
T {signal, Nx=1, one of eight} 1045 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 500 0 0 {name=QDP5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 470 0 0 {name=l63 lab=OUTP}
C {lab_pin.sym} 980 500 0 0 {name=l64 lab=VBD}
C {lab_pin.sym} 1020 530 0 0 {name=l65 lab=ed_p}
C {lab_pin.sym} 1020 500 0 0 {name=l66 lab=VSS}
T {dump, Nx=1, one of eight} 1045 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1250 200 0 0 {name=QSP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1270 170 0 0 {name=l67 lab=OUTP}
C {lab_pin.sym} 1230 200 0 0 {name=l68 lab=base_p}
C {lab_pin.sym} 1270 230 0 0 {name=l69 lab=es_p}
C {lab_pin.sym} 1270 200 0 0 {name=l70 lab=VSS}
T {signal, Nx=1, one of eight} 1295 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1250 500 0 0 {name=QDP6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1270 470 0 0 {name=l71 lab=OUTP}
C {lab_pin.sym} 1230 500 0 0 {name=l72 lab=VBD}
C {lab_pin.sym} 1270 530 0 0 {name=l73 lab=ed_p}
C {lab_pin.sym} 1270 500 0 0 {name=l74 lab=VSS}
T {dump, Nx=1, one of eight} 1295 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=QSP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 170 0 0 {name=l75 lab=OUTP}
C {lab_pin.sym} 1480 200 0 0 {name=l76 lab=base_p}
C {lab_pin.sym} 1520 230 0 0 {name=l77 lab=es_p}
C {lab_pin.sym} 1520 200 0 0 {name=l78 lab=VSS}
T {signal, Nx=1, one of eight} 1545 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 500 0 0 {name=QDP7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 470 0 0 {name=l79 lab=OUTP}
C {lab_pin.sym} 1480 500 0 0 {name=l80 lab=VBD}
C {lab_pin.sym} 1520 530 0 0 {name=l81 lab=ed_p}
C {lab_pin.sym} 1520 500 0 0 {name=l82 lab=VSS}
T {dump, Nx=1, one of eight} 1545 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1750 200 0 0 {name=QSP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1770 170 0 0 {name=l83 lab=OUTP}
C {lab_pin.sym} 1730 200 0 0 {name=l84 lab=base_p}
C {lab_pin.sym} 1770 230 0 0 {name=l85 lab=es_p}
C {lab_pin.sym} 1770 200 0 0 {name=l86 lab=VSS}
T {signal, Nx=1, one of eight} 1795 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1750 500 0 0 {name=QDP8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1770 470 0 0 {name=l87 lab=OUTP}
C {lab_pin.sym} 1730 500 0 0 {name=l88 lab=VBD}
C {lab_pin.sym} 1770 530 0 0 {name=l89 lab=ed_p}
C {lab_pin.sym} 1770 500 0 0 {name=l90 lab=VSS}
T {dump, Nx=1, one of eight} 1795 475 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RESP w=24.8u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l91 lab=es_p}
C {lab_pin.sym} 0 830 0 0 {name=l92 lab=VSS}
T {7.9 ohm signal degeneration, 64 ohm per emitter as the replica} 45 775 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=REDP w=24.8u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l93 lab=ed_p}
C {lab_pin.sym} 500 830 0 0 {name=l94 lab=VSS}
T {7.9 ohm dump degeneration, same as signal} 545 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -300 0 0 {name=CINN model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 0 {name=l95 lab=INN}
C {lab_pin.sym} 2200 -270 0 0 {name=l96 lab=base_n}
T {200 fF, 3x the HBT input; Rb*C 0.4 ns for wake} 2245 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 -300 0 0 {name=RBN w=1u l=7.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -330 0 0 {name=l97 lab=VBS}
C {lab_pin.sym} 2500 -270 0 0 {name=l98 lab=base_n}
T {2 kohm base feed: light tank load, 5 mV base-current drop} 2545 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -100 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 -130 0 0 {name=l99 lab=INN}
C {lab_pin.sym} 2200 -70 0 0 {name=l100 lab=VSS}
T {input wire from the core} 2245 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 -100 0 0 {name=CWBN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 -130 0 0 {name=l101 lab=base_n}
C {lab_pin.sym} 2500 -70 0 0 {name=l102 lab=VSS}
T {base wire} 2545 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -300 0 0 {name=RLN w=4u l=0.95u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -330 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2800 -270 0 0 {name=l104 lab=LDN}
T {78 ohm load, X26 near 0.25 V at 3 mA} 2845 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -300 0 0 {name=CLN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -330 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 3400 -270 0 0 {name=l106 lab=LDN}
T {0.6 pF bypass, takes the load resistor out of the tank at 26 GHz} 3445 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 -300 0 0 {name=CWLN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 -330 0 0 {name=l107 lab=LDN}
C {lab_pin.sym} 3100 -270 0 0 {name=l108 lab=VSS}
T {wire to the inductor} 3145 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 -100 0 0 {name=CWON model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 -130 0 0 {name=l109 lab=OUTN}
C {lab_pin.sym} 3100 -70 0 0 {name=l110 lab=VSS}
T {LO wire to the upconverter} 3145 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=QSN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 170 0 0 {name=l111 lab=OUTN}
C {lab_pin.sym} 2180 200 0 0 {name=l112 lab=base_n}
C {lab_pin.sym} 2220 230 0 0 {name=l113 lab=es_n}
C {lab_pin.sym} 2220 200 0 0 {name=l114 lab=VSS}
T {signal, Nx=1, one of eight} 2245 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 500 0 0 {name=QDN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 470 0 0 {name=l115 lab=OUTN}
C {lab_pin.sym} 2180 500 0 0 {name=l116 lab=VBD}
C {lab_pin.sym} 2220 530 0 0 {name=l117 lab=ed_n}
C {lab_pin.sym} 2220 500 0 0 {name=l118 lab=VSS}
T {dump, Nx=1, one of eight} 2245 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2450 200 0 0 {name=QSN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2470 170 0 0 {name=l119 lab=OUTN}
C {lab_pin.sym} 2430 200 0 0 {name=l120 lab=base_n}
C {lab_pin.sym} 2470 230 0 0 {name=l121 lab=es_n}
C {lab_pin.sym} 2470 200 0 0 {name=l122 lab=VSS}
T {signal, Nx=1, one of eight} 2495 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2450 500 0 0 {name=QDN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2470 470 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 2430 500 0 0 {name=l124 lab=VBD}
C {lab_pin.sym} 2470 530 0 0 {name=l125 lab=ed_n}
C {lab_pin.sym} 2470 500 0 0 {name=l126 lab=VSS}
T {dump, Nx=1, one of eight} 2495 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 200 0 0 {name=QSN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 170 0 0 {name=l127 lab=OUTN}
C {lab_pin.sym} 2680 200 0 0 {name=l128 lab=base_n}
C {lab_pin.sym} 2720 230 0 0 {name=l129 lab=es_n}
C {lab_pin.sym} 2720 200 0 0 {name=l130 lab=VSS}
T {signal, Nx=1, one of eight} 2745 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 500 0 0 {name=QDN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 470 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 2680 500 0 0 {name=l132 lab=VBD}
C {lab_pin.sym} 2720 530 0 0 {name=l133 lab=ed_n}
C {lab_pin.sym} 2720 500 0 0 {name=l134 lab=VSS}
T {dump, Nx=1, one of eight} 2745 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2950 200 0 0 {name=QSN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2970 170 0 0 {name=l135 lab=OUTN}
C {lab_pin.sym} 2930 200 0 0 {name=l136 lab=base_n}
C {lab_pin.sym} 2970 230 0 0 {name=l137 lab=es_n}
C {lab_pin.sym} 2970 200 0 0 {name=l138 lab=VSS}
T {signal, Nx=1, one of eight} 2995 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2950 500 0 0 {name=QDN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2970 470 0 0 {name=l139 lab=OUTN}
C {lab_pin.sym} 2930 500 0 0 {name=l140 lab=VBD}
C {lab_pin.sym} 2970 530 0 0 {name=l141 lab=ed_n}
C {lab_pin.sym} 2970 500 0 0 {name=l142 lab=VSS}
T {dump, Nx=1, one of eight} 2995 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 200 0 0 {name=QSN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 170 0 0 {name=l143 lab=OUTN}
C {lab_pin.sym} 3180 200 0 0 {name=l144 lab=base_n}
C {lab_pin.sym} 3220 230 0 0 {name=l145 lab=es_n}
C {lab_pin.sym} 3220 200 0 0 {name=l146 lab=VSS}
T {signal, Nx=1, one of eight} 3245 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 500 0 0 {name=QDN5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 470 0 0 {name=l147 lab=OUTN}
C {lab_pin.sym} 3180 500 0 0 {name=l148 lab=VBD}
C {lab_pin.sym} 3220 530 0 0 {name=l149 lab=ed_n}
C {lab_pin.sym} 3220 500 0 0 {name=l150 lab=VSS}
T {dump, Nx=1, one of eight} 3245 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3450 200 0 0 {name=QSN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3470 170 0 0 {name=l151 lab=OUTN}
C {lab_pin.sym} 3430 200 0 0 {name=l152 lab=base_n}
C {lab_pin.sym} 3470 230 0 0 {name=l153 lab=es_n}
C {lab_pin.sym} 3470 200 0 0 {name=l154 lab=VSS}
T {signal, Nx=1, one of eight} 3495 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3450 500 0 0 {name=QDN6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3470 470 0 0 {name=l155 lab=OUTN}
C {lab_pin.sym} 3430 500 0 0 {name=l156 lab=VBD}
C {lab_pin.sym} 3470 530 0 0 {name=l157 lab=ed_n}
C {lab_pin.sym} 3470 500 0 0 {name=l158 lab=VSS}
T {dump, Nx=1, one of eight} 3495 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3700 200 0 0 {name=QSN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3720 170 0 0 {name=l159 lab=OUTN}
C {lab_pin.sym} 3680 200 0 0 {name=l160 lab=base_n}
C {lab_pin.sym} 3720 230 0 0 {name=l161 lab=es_n}
C {lab_pin.sym} 3720 200 0 0 {name=l162 lab=VSS}
T {signal, Nx=1, one of eight} 3745 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3700 500 0 0 {name=QDN7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3720 470 0 0 {name=l163 lab=OUTN}
C {lab_pin.sym} 3680 500 0 0 {name=l164 lab=VBD}
C {lab_pin.sym} 3720 530 0 0 {name=l165 lab=ed_n}
C {lab_pin.sym} 3720 500 0 0 {name=l166 lab=VSS}
T {dump, Nx=1, one of eight} 3745 475 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3950 200 0 0 {name=QSN8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3970 170 0 0 {name=l167 lab=OUTN}
C {lab_pin.sym} 3930 200 0 0 {name=l168 lab=base_n}
C {lab_pin.sym} 3970 230 0 0 {name=l169 lab=es_n}
C {lab_pin.sym} 3970 200 0 0 {name=l170 lab=VSS}
T {signal, Nx=1, one of eight} 3995 175 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3950 500 0 0 {name=QDN8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3970 470 0 0 {name=l171 lab=OUTN}
C {lab_pin.sym} 3930 500 0 0 {name=l172 lab=VBD}
C {lab_pin.sym} 3970 530 0 0 {name=l173 lab=ed_n}
C {lab_pin.sym} 3970 500 0 0 {name=l174 lab=VSS}
T {dump, Nx=1, one of eight} 3995 475 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 800 0 0 {name=RESN w=24.8u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 770 0 0 {name=l175 lab=es_n}
C {lab_pin.sym} 2200 830 0 0 {name=l176 lab=VSS}
T {7.9 ohm signal degeneration, 64 ohm per emitter as the replica} 2245 775 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 800 0 0 {name=REDN w=24.8u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 770 0 0 {name=l177 lab=ed_n}
C {lab_pin.sym} 2700 830 0 0 {name=l178 lab=VSS}
T {7.9 ohm dump degeneration, same as signal} 2745 775 0 0 0.2 0.2 {}
