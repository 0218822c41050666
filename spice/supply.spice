* ==============================================================================
* supply.spice      bench supply network
* ==============================================================================
* Two bondwires in parallel, 0.25 nH together, Q 20 at 13 GHz. Ground is ideal.
.subckt supply_net src vdd
L1    src  mid  0.5n
R1    mid  vdd  {2*3.14159265*13e9*0.5n/20}
L2    src  mid2 0.5n
R2    mid2 vdd  {2*3.14159265*13e9*0.5n/20}
.ends supply_net
