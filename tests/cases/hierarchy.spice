* two-level netlist with HBTs for the terminal walk
.subckt stage vdd vss in out
xq1 out in e1 vss npn13G2 Nx=4
xr1 e1 vss vss rppd w=20u l=0.96u m=1 b=0
.ends
.subckt top vdd vss a b
xs1 vdd vss a mid stage
xs2 vdd vss mid b stage
xq9 vdd a vss vss npn13G2 Nx=1
.ends
