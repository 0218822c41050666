* ==============================================================================
* lumped.spice      lumped inductor, bondwire and pad models
* ==============================================================================
* The kit has no inductor model. Each inductor is an ideal L with the series
* resistance that gives the stated Q at the frequency named by f.

* ------------------------------------------------------------------------------
* Inductor with series loss
* ------------------------------------------------------------------------------
.subckt ind a b l=1n q=15 f=26e9
L1    a   mid  {l}
R1    mid b    {2*3.14159265*f*l/q}
.ends ind

* ------------------------------------------------------------------------------
* Centre-tapped inductor
* ------------------------------------------------------------------------------
* l is the differential inductance between a and b. Each half is l/(2(1+k)).
.subckt ind_ct a b ct l=1n q=15 f=26e9 k=0.5
L1    a    ma   {l/(2*(1+k))}
R1    ma   ct   {2*3.14159265*f*l/(2*q)}
L2    mb   b    {l/(2*(1+k))}
R2    ct   mb   {2*3.14159265*f*l/(2*q)}
K1    L1   L2   {k}
.ends ind_ct

* ------------------------------------------------------------------------------
* Bondwire, 0.5 nH, Q 20 at 13 GHz
* ------------------------------------------------------------------------------
.subckt bondwire a b l=0.5n q=20 f=13e9
L1    a   mid  {l}
R1    mid b    {2*3.14159265*f*l/q}
.ends bondwire

* ------------------------------------------------------------------------------
* Signal pad, 60 fF, Q 20 at 13 GHz
* ------------------------------------------------------------------------------
.subckt pad p vss c=60f q=20 f=13e9
C1    p   mid  {c}
R1    mid vss  {1/(2*3.14159265*f*c*q)}
.ends pad
