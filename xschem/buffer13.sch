v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -480 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -450 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=LDP}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=LDN}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=VB13}
T {buffer13.sch   13 GHz input buffer with its match} -400 -680 0 0 0.2 0.2 {}
T {Positive side} 0 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CS1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l10 lab=INP}
C {lab_pin.sym} 0 -270 0 1 {name=l11 lab=matchp}
T {coupling, 0.6 pF; small so VB13 recharges it fast at wake-up} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RSH1 w=4u l=0.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l12 lab=matchp}
C {lab_pin.sym} 0 -70 0 1 {name=l13 lab=VB13}
T {match shunt, 80 ohm sets the real part} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CT1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=l14 lab=matchp}
C {lab_pin.sym} 300 -70 0 1 {name=l15 lab=basep}
T {divider top, 75 fF sets the port reactance} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=CB1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l16 lab=basep}
C {lab_pin.sym} 300 130 0 1 {name=l17 lab=VSS}
T {divider bottom, 55 fF, base swing for the core drive} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RB1 w=1u l=1.66u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l18 lab=basep}
C {lab_pin.sym} 300 330 0 1 {name=l19 lab=VB13}
T {base feed, 500 ohm, 0.3 ns with the divider} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 720 -30 0 1 {name=l20 lab=OUTP}
C {lab_pin.sym} 680 0 0 0 {name=l21 lab=basep}
C {lab_pin.sym} 720 30 0 1 {name=l22 lab=emitterp}
C {lab_pin.sym} 720 0 0 1 {name=l23 lab=VSS}
T {Nx=5, 3.3 mA at typical} 760 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RE1 w=20u l=0.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 1 {name=l24 lab=emitterp}
C {lab_pin.sym} 720 230 0 1 {name=l25 lab=VSS}
T {11 ohm, sets the current from VB13} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -500 0 0 {name=RL1 w=10u l=1.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -530 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 720 -470 0 1 {name=l27 lab=LDP}
T {57 ohm, 0.2 V drop} 780 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -300 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 -330 0 1 {name=l30 lab=INP}
C {lab_pin.sym} -300 -270 0 1 {name=l31 lab=VSS}
T {pad lead, 5 fF} -240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -100 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -300 -130 0 1 {name=l32 lab=basep}
C {lab_pin.sym} -300 -70 0 1 {name=l33 lab=VSS}
T {base wire, 2 fF} -240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l34 lab=OUTP}
C {lab_pin.sym} 1000 -170 0 1 {name=l35 lab=VSS}
T {collector to core, 5 fF} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 100 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l36 lab=LDP}
C {lab_pin.sym} 1000 130 0 1 {name=l37 lab=VSS}
T {load to inductor, 5 fF} 1060 80 0 0 0.2 0.2 {}
T {Negative side} 1800 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=CS2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l38 lab=INN}
C {lab_pin.sym} 1800 -270 0 1 {name=l39 lab=matchn}
T {coupling, 0.6 pF; small so VB13 recharges it fast at wake-up} 1860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=RSH2 w=4u l=0.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l40 lab=matchn}
C {lab_pin.sym} 1800 -70 0 1 {name=l41 lab=VB13}
T {match shunt, 80 ohm sets the real part} 1860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=CT2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=l42 lab=matchn}
C {lab_pin.sym} 2100 -70 0 1 {name=l43 lab=basen}
T {divider top, 75 fF sets the port reactance} 2160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 100 0 0 {name=CB2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 1 {name=l44 lab=basen}
C {lab_pin.sym} 2100 130 0 1 {name=l45 lab=VSS}
T {divider bottom, 55 fF, base swing for the core drive} 2160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=RB2 w=1u l=1.66u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 1 {name=l46 lab=basen}
C {lab_pin.sym} 2100 330 0 1 {name=l47 lab=VB13}
T {base feed, 500 ohm, 0.3 ns with the divider} 2160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 2520 -30 0 1 {name=l48 lab=OUTN}
C {lab_pin.sym} 2480 0 0 0 {name=l49 lab=basen}
C {lab_pin.sym} 2520 30 0 1 {name=l50 lab=emittern}
C {lab_pin.sym} 2520 0 0 1 {name=l51 lab=VSS}
T {Nx=5, 3.3 mA at typical} 2560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 200 0 0 {name=RE2 w=20u l=0.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 170 0 1 {name=l52 lab=emittern}
C {lab_pin.sym} 2520 230 0 1 {name=l53 lab=VSS}
T {11 ohm, sets the current from VB13} 2580 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 -500 0 0 {name=RL2 w=10u l=1.92u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -530 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 2520 -470 0 1 {name=l55 lab=LDN}
T {57 ohm, 0.2 V drop} 2580 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=CW21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l58 lab=INN}
C {lab_pin.sym} 1500 -270 0 1 {name=l59 lab=VSS}
T {pad lead, 5 fF} 1560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -100 0 0 {name=CW22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 1 {name=l60 lab=basen}
C {lab_pin.sym} 1500 -70 0 1 {name=l61 lab=VSS}
T {base wire, 2 fF} 1560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -200 0 0 {name=CW23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 1 {name=l62 lab=OUTN}
C {lab_pin.sym} 2800 -170 0 1 {name=l63 lab=VSS}
T {collector to core, 5 fF} 2860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 100 0 0 {name=CW24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 70 0 1 {name=l64 lab=LDN}
C {lab_pin.sym} 2800 130 0 1 {name=l65 lab=VSS}
T {load to inductor, 5 fF} 2860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CD model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l66 lab=VB13}
C {lab_pin.sym} 1000 530 0 1 {name=l67 lab=VSS}
T {vb13 decap, 0.3 pF keeps the wake short} 1060 480 0 0 0.2 0.2 {}
T {Load bypass and collector tuning} 1000 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CLD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l70 lab=LDP}
C {lab_pin.sym} 1000 830 0 1 {name=l71 lab=LDN}
T {LDP and LDN meet at 13 GHz, so RL1 and RL2 sit at the differential virtual ground and do not damp the tank.} 1060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=CC1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l72 lab=OUTP}
C {lab_pin.sym} 1300 830 0 1 {name=l73 lab=VSS}
T {0.2 pF, low 39 GHz impedance} 1360 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=CC2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l74 lab=OUTN}
C {lab_pin.sym} 1600 830 0 1 {name=l75 lab=VSS}
T {0.2 pF, low 39 GHz impedance} 1660 780 0 0 0.2 0.2 {}
T {Neutralization} 1000 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1050 0 0 {name=CN1 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1020 0 1 {name=l76 lab=OUTP}
C {lab_pin.sym} 1000 1080 0 1 {name=l77 lab=basen}
T {10 fF, cancels part of Cbc} 1060 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1050 0 0 {name=CN2 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1020 0 1 {name=l78 lab=OUTN}
C {lab_pin.sym} 1300 1080 0 1 {name=l79 lab=basep}
T {10 fF, cancels part of Cbc} 1360 1030 0 0 0.2 0.2 {}
T {Emitter bypass} 1000 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1300 0 0 {name=RY1 w=20u l=0.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1270 0 1 {name=l80 lab=emitterp}
C {lab_pin.sym} 1000 1330 0 1 {name=l81 lab=bypassp}
T {11 ohm, halves the degeneration at 13 GHz} 1060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1300 0 0 {name=RY2 w=20u l=0.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1270 0 1 {name=l82 lab=emittern}
C {lab_pin.sym} 1300 1330 0 1 {name=l83 lab=bypassn}
T {11 ohm, halves the degeneration at 13 GHz} 1360 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1300 0 0 {name=CY model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 1 {name=l84 lab=bypassp}
C {lab_pin.sym} 1600 1330 0 1 {name=l85 lab=bypassn}
T {4.1 pF across the emitters, 8 pF per side for the differential drive; the 26 GHz common mode stays degenerated} 1660 1280 0 0 0.2 0.2 {}
