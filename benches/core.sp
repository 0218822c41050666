* ==============================================================================
* core.sp      extracted doubler core inside the top level
* ==============================================================================
* Only doubler_core is a cell of the analog configuration, so signoff puts in
* its extracted netlist. The other cells stay schematics, and the deck
* includes the netlists that make netlists writes for them. The top level
* brings the wiring and the inductors.
.include spice/testbench.spice
.include spice/lo_doubler.spice
.include build/xschem/bias.spice
.include build/xschem/buffer13.spice
.include build/xschem/buffer26.spice
.include build/xschem/decap.spice

* ------------------------------------------------------------------------------
* Supply, reference and logic pins
* ------------------------------------------------------------------------------
Vdd       VDD      0        {vdd}
Vrefrail  refrail  0        {vdd}
Iref      refrail  IREF     20u
Rleak     IREF     0        1meg

* trim code 4
Ven       EN       0        {vdd}
Vtrim2    TRIM2    0        {vdd}
Vtrim1    TRIM1    0        0
Vtrim0    TRIM0    0        0

* ------------------------------------------------------------------------------
* 13 GHz drive, Q lagging I by 90 deg
* ------------------------------------------------------------------------------
xdrivei   s_ip s_in b_ip b_in IN_IP IN_IN                             drive13 phase=90
xdriveq   s_qp s_qn b_qp b_qn IN_QP IN_QN                             drive13 phase=0

* ------------------------------------------------------------------------------
* Top level and the upconverter LO gates
* ------------------------------------------------------------------------------
xdut      VDD 0 IN_IP IN_IN IN_QP IN_QN LO_IP LO_IN LO_QP LO_QN
+         EN TRIM2 TRIM1 TRIM0 IREF                                   lo_doubler
xload     LO_IP LO_IN LO_QP LO_QN                                     lo_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(xdut.coip) v(xdut.coin) v(xdut.coqp) v(xdut.coqn)
tran 0.5p 5n 3n 0.5p
wrdata core_outputs.txt v(xdut.coip) v(xdut.coin) v(xdut.coqp) v(xdut.coqn)
rusage time
.endc
.end
