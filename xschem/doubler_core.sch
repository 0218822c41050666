v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {doubler_core.sch   quadrature doubler core, four switch quads} -700 -1060 0 0 0.3 0.3 {}
C {iopin.sym} -700 -900 0 0 {name=p1 lab=VSS}
C {ipin.sym} -700 -880 0 0 {name=p2 lab=IP}
C {ipin.sym} -700 -860 0 0 {name=p3 lab=IN}
C {ipin.sym} -700 -840 0 0 {name=p4 lab=QP}
C {ipin.sym} -700 -820 0 0 {name=p5 lab=QN}
C {ipin.sym} -700 -800 0 0 {name=p6 lab=VG}
C {opin.sym} -700 -780 0 0 {name=p7 lab=OIP}
C {opin.sym} -700 -760 0 0 {name=p8 lab=OIN}
C {opin.sym} -700 -740 0 0 {name=p9 lab=OQP}
C {opin.sym} -700 -720 0 0 {name=p10 lab=OQN}
T {13 GHz drive branches} 0 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -850 0 0 {name=CGip model=cap_cmim w=13.5u l=13.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -880 0 1 {name=l101 lab=IP}
C {lab_pin.sym} 0 -820 0 1 {name=l102 lab=gate_ip}
T {275 fF onto four gates} 30 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -850 0 0 {name=RGip w=1u l=5.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -880 0 1 {name=l103 lab=gate_ip}
C {lab_pin.sym} 150 -820 0 1 {name=l104 lab=VG}
T {1.5 k, 0.5 ns with the gate node} 180 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -650 0 0 {name=CSip model=cap_cmim w=25.6u l=25.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -680 0 1 {name=l105 lab=IP}
C {lab_pin.sym} 0 -620 0 1 {name=l106 lab=sig_ip}
T {1 pF, 12 ohm at 13 GHz} 30 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -650 0 0 {name=RSip w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -680 0 1 {name=l107 lab=sig_ip}
C {lab_pin.sym} 150 -620 0 1 {name=l108 lab=VSS}
T {2 k, signal DC to VSS} 180 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -850 0 0 {name=CGin model=cap_cmim w=13.5u l=13.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -880 0 1 {name=l109 lab=IN}
C {lab_pin.sym} 400 -820 0 1 {name=l110 lab=gate_in}
T {275 fF onto four gates} 430 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 -850 0 0 {name=RGin w=1u l=5.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -880 0 1 {name=l111 lab=gate_in}
C {lab_pin.sym} 550 -820 0 1 {name=l112 lab=VG}
T {1.5 k, 0.5 ns with the gate node} 580 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -650 0 0 {name=CSin model=cap_cmim w=25.6u l=25.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -680 0 1 {name=l113 lab=IN}
C {lab_pin.sym} 400 -620 0 1 {name=l114 lab=sig_in}
T {1 pF, 12 ohm at 13 GHz} 430 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 -650 0 0 {name=RSin w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -680 0 1 {name=l115 lab=sig_in}
C {lab_pin.sym} 550 -620 0 1 {name=l116 lab=VSS}
T {2 k, signal DC to VSS} 580 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -850 0 0 {name=CGqp model=cap_cmim w=13.5u l=13.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -880 0 1 {name=l117 lab=QP}
C {lab_pin.sym} 800 -820 0 1 {name=l118 lab=gate_qp}
T {275 fF onto four gates} 830 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -850 0 0 {name=RGqp w=1u l=5.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -880 0 1 {name=l119 lab=gate_qp}
C {lab_pin.sym} 950 -820 0 1 {name=l120 lab=VG}
T {1.5 k, 0.5 ns with the gate node} 980 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -650 0 0 {name=CSqp model=cap_cmim w=25.6u l=25.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -680 0 1 {name=l121 lab=QP}
C {lab_pin.sym} 800 -620 0 1 {name=l122 lab=sig_qp}
T {1 pF, 12 ohm at 13 GHz} 830 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -650 0 0 {name=RSqp w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -680 0 1 {name=l123 lab=sig_qp}
C {lab_pin.sym} 950 -620 0 1 {name=l124 lab=VSS}
T {2 k, signal DC to VSS} 980 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -850 0 0 {name=CGqn model=cap_cmim w=13.5u l=13.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -880 0 1 {name=l125 lab=QN}
C {lab_pin.sym} 1200 -820 0 1 {name=l126 lab=gate_qn}
T {275 fF onto four gates} 1230 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 -850 0 0 {name=RGqn w=1u l=5.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -880 0 1 {name=l127 lab=gate_qn}
C {lab_pin.sym} 1350 -820 0 1 {name=l128 lab=VG}
T {1.5 k, 0.5 ns with the gate node} 1380 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -650 0 0 {name=CSqn model=cap_cmim w=25.6u l=25.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -680 0 1 {name=l129 lab=QN}
C {lab_pin.sym} 1200 -620 0 1 {name=l130 lab=sig_qn}
T {1 pF, 12 ohm at 13 GHz} 1230 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 -650 0 0 {name=RSqn w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -680 0 1 {name=l131 lab=sig_qn}
C {lab_pin.sym} 1350 -620 0 1 {name=l132 lab=VSS}
T {2 k, signal DC to VSS} 1380 -660 0 0 0.2 0.2 {}
T {switches, cos quads 6u, sin quads 5.7u, all L 0.25u, ng 3} 0 -480 0 0 0.2 0.2 {}
T {The sin quads are 5 % narrower to cancel the gain error that the switch nonlinearity gives the sin output.} 0 -450 0 0 0.2 0.2 {}
T {quad II} -250 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MD1 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} -20 -350 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 20 -320 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 20 -350 0 1 {name=l136 lab=VSS}
T {dummy, as the end switch} -40 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -350 0 0 {name=M1 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -380 0 1 {name=l137 lab=OIP}
C {lab_pin.sym} 160 -350 0 0 {name=l138 lab=gate_ip}
C {lab_pin.sym} 200 -320 0 1 {name=l139 lab=sig_ip}
C {lab_pin.sym} 200 -350 0 1 {name=l140 lab=VSS}
T {about 350 ohm at Vov 0.37} 140 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -350 0 0 {name=M2 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -380 0 1 {name=l141 lab=OIP}
C {lab_pin.sym} 340 -350 0 0 {name=l142 lab=gate_in}
C {lab_pin.sym} 380 -320 0 1 {name=l143 lab=sig_in}
C {lab_pin.sym} 380 -350 0 1 {name=l144 lab=VSS}
T {about 350 ohm at Vov 0.37} 320 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -350 0 0 {name=M3 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -380 0 1 {name=l145 lab=OIN}
C {lab_pin.sym} 520 -350 0 0 {name=l146 lab=gate_ip}
C {lab_pin.sym} 560 -320 0 1 {name=l147 lab=sig_in}
C {lab_pin.sym} 560 -350 0 1 {name=l148 lab=VSS}
T {about 350 ohm at Vov 0.37} 500 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -350 0 0 {name=M4 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -380 0 1 {name=l149 lab=OIN}
C {lab_pin.sym} 700 -350 0 0 {name=l150 lab=gate_in}
C {lab_pin.sym} 740 -320 0 1 {name=l151 lab=sig_ip}
C {lab_pin.sym} 740 -350 0 1 {name=l152 lab=VSS}
T {about 350 ohm at Vov 0.37} 680 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -350 0 0 {name=MD2 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -380 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 880 -350 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 920 -320 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 920 -350 0 1 {name=l156 lab=VSS}
T {dummy, as the end switch} 860 -305 0 0 0.2 0.2 {}
T {quad QQ (outputs crossed)} -250 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MD3 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l160 lab=VSS}
T {dummy, as the end switch} -40 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -150 0 0 {name=M5 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -180 0 1 {name=l161 lab=OIN}
C {lab_pin.sym} 160 -150 0 0 {name=l162 lab=gate_qp}
C {lab_pin.sym} 200 -120 0 1 {name=l163 lab=sig_qp}
C {lab_pin.sym} 200 -150 0 1 {name=l164 lab=VSS}
T {about 350 ohm at Vov 0.37} 140 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -150 0 0 {name=M6 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -180 0 1 {name=l165 lab=OIN}
C {lab_pin.sym} 340 -150 0 0 {name=l166 lab=gate_qn}
C {lab_pin.sym} 380 -120 0 1 {name=l167 lab=sig_qn}
C {lab_pin.sym} 380 -150 0 1 {name=l168 lab=VSS}
T {about 350 ohm at Vov 0.37} 320 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -150 0 0 {name=M7 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -180 0 1 {name=l169 lab=OIP}
C {lab_pin.sym} 520 -150 0 0 {name=l170 lab=gate_qp}
C {lab_pin.sym} 560 -120 0 1 {name=l171 lab=sig_qn}
C {lab_pin.sym} 560 -150 0 1 {name=l172 lab=VSS}
T {about 350 ohm at Vov 0.37} 500 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -150 0 0 {name=M8 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -180 0 1 {name=l173 lab=OIP}
C {lab_pin.sym} 700 -150 0 0 {name=l174 lab=gate_qn}
C {lab_pin.sym} 740 -120 0 1 {name=l175 lab=sig_qp}
C {lab_pin.sym} 740 -150 0 1 {name=l176 lab=VSS}
T {about 350 ohm at Vov 0.37} 680 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MD4 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 880 -150 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 920 -150 0 1 {name=l180 lab=VSS}
T {dummy, as the end switch} 860 -105 0 0 0.2 0.2 {}
T {quad IQ} -250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MD5 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} -20 50 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l184 lab=VSS}
T {dummy, as the end switch} -40 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 50 0 0 {name=M9 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 20 0 1 {name=l185 lab=OQP}
C {lab_pin.sym} 160 50 0 0 {name=l186 lab=gate_ip}
C {lab_pin.sym} 200 80 0 1 {name=l187 lab=sig_qp}
C {lab_pin.sym} 200 50 0 1 {name=l188 lab=VSS}
T {5 % narrow, sets g} 140 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 50 0 0 {name=M10 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 20 0 1 {name=l189 lab=OQP}
C {lab_pin.sym} 340 50 0 0 {name=l190 lab=gate_in}
C {lab_pin.sym} 380 80 0 1 {name=l191 lab=sig_qn}
C {lab_pin.sym} 380 50 0 1 {name=l192 lab=VSS}
T {5 % narrow, sets g} 320 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 50 0 0 {name=M11 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 20 0 1 {name=l193 lab=OQN}
C {lab_pin.sym} 520 50 0 0 {name=l194 lab=gate_ip}
C {lab_pin.sym} 560 80 0 1 {name=l195 lab=sig_qn}
C {lab_pin.sym} 560 50 0 1 {name=l196 lab=VSS}
T {5 % narrow, sets g} 500 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 50 0 0 {name=M12 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 20 0 1 {name=l197 lab=OQN}
C {lab_pin.sym} 700 50 0 0 {name=l198 lab=gate_in}
C {lab_pin.sym} 740 80 0 1 {name=l199 lab=sig_qp}
C {lab_pin.sym} 740 50 0 1 {name=l200 lab=VSS}
T {5 % narrow, sets g} 680 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MD6 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 880 50 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 920 50 0 1 {name=l204 lab=VSS}
T {dummy, as the end switch} 860 95 0 0 0.2 0.2 {}
T {quad QI} -250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MD7 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l208 lab=VSS}
T {dummy, as the end switch} -40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 250 0 0 {name=M13 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 220 0 1 {name=l209 lab=OQP}
C {lab_pin.sym} 160 250 0 0 {name=l210 lab=gate_qp}
C {lab_pin.sym} 200 280 0 1 {name=l211 lab=sig_ip}
C {lab_pin.sym} 200 250 0 1 {name=l212 lab=VSS}
T {5 % narrow, sets g} 140 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 250 0 0 {name=M14 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 220 0 1 {name=l213 lab=OQP}
C {lab_pin.sym} 340 250 0 0 {name=l214 lab=gate_qn}
C {lab_pin.sym} 380 280 0 1 {name=l215 lab=sig_in}
C {lab_pin.sym} 380 250 0 1 {name=l216 lab=VSS}
T {5 % narrow, sets g} 320 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 250 0 0 {name=M15 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 220 0 1 {name=l217 lab=OQN}
C {lab_pin.sym} 520 250 0 0 {name=l218 lab=gate_qp}
C {lab_pin.sym} 560 280 0 1 {name=l219 lab=sig_in}
C {lab_pin.sym} 560 250 0 1 {name=l220 lab=VSS}
T {5 % narrow, sets g} 500 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 250 0 0 {name=M16 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 220 0 1 {name=l221 lab=OQN}
C {lab_pin.sym} 700 250 0 0 {name=l222 lab=gate_qn}
C {lab_pin.sym} 740 280 0 1 {name=l223 lab=sig_ip}
C {lab_pin.sym} 740 250 0 1 {name=l224 lab=VSS}
T {5 % narrow, sets g} 680 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MD8 l=0.25u w=5.7u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 880 250 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 920 280 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l228 lab=VSS}
T {dummy, as the end switch} 860 295 0 0 0.2 0.2 {}
T {output detuning} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CTip model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l229 lab=OIP}
C {lab_pin.sym} 0 630 0 1 {name=l230 lab=VSS}
T {75 fF, tank angle nulls HBT area draw} 30 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CTin model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l231 lab=OIN}
C {lab_pin.sym} 200 630 0 1 {name=l232 lab=VSS}
T {75 fF, tank angle nulls HBT area draw} 230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CTqp model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l233 lab=OQP}
C {lab_pin.sym} 400 630 0 1 {name=l234 lab=VSS}
T {75 fF, tank angle nulls HBT area draw} 430 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CTqn model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l235 lab=OQN}
C {lab_pin.sym} 600 630 0 1 {name=l236 lab=VSS}
T {75 fF, tank angle nulls HBT area draw} 630 590 0 0 0.2 0.2 {}
