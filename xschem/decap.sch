v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap.sch      supply decoupling bank} -200 -320 0 0 0.4 0.4 {}
T {direct bank, 16 x 1.35 pF} 60 -140 0 0 0.2 0.2 {}
T {damped bank, 16 x 1.35 pF} 260 -200 0 0 0.2 0.2 {}
T {2.5 ohm, near sqrt(0.25 nH / 43 pF), damps the bondwire resonance} 300 -60 0 0 0.2 0.2 {}
C {iopin.sym} -180 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -180 -210 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=p3 lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -160 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 200 -190 0 0 {name=p5 lab=VDD}
C {lab_pin.sym} 200 -130 0 0 {name=p6 lab=damp}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=R1 w=20e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 200 -90 0 0 {name=p7 lab=damp}
C {lab_pin.sym} 200 -30 0 0 {name=p8 lab=VSS}
