extracted doubler core between its drive and load
* ==============================================================================
* core.sp      extracted doubler core between its drive and load
* ==============================================================================
* Only doubler_core is a cell of the analog configuration, so signoff puts in
* its extracted netlist. The other cells stay schematics, and the deck
* includes the netlists that make netlists writes for them.
.include spice/testbench.spice
.include build/xschem/bias.spice
.include build/xschem/buffer13.spice
.include build/xschem/buffer26.spice

* inductors as at the top level
.param l13   = 0.52n
.param ltank = 1.5n
.param l26   = 0.45n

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
* Bias and 13 GHz buffers
* ------------------------------------------------------------------------------
xbias     VDD 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                  bias
xbufi     VDD 0 IN_IP IN_IN C13IP C13IN L13IP L13IN VB13              buffer13
xbufq     VDD 0 IN_QP IN_QN C13QP C13QN L13QP L13QN VB13              buffer13
xl13ip    L13IP    C13IP    ind l={l13} q=12 f=13e9
xl13in    L13IN    C13IN    ind l={l13} q=12 f=13e9
xl13qp    L13QP    C13QP    ind l={l13} q=12 f=13e9
xl13qn    L13QN    C13QN    ind l={l13} q=12 f=13e9

* ------------------------------------------------------------------------------
* Extracted core and tanks
* ------------------------------------------------------------------------------
xcore     0 C13IP C13IN C13QP C13QN VG COIP COIN COQP COQN            doubler_core
xtanki    COIP     COIN     0        ind_ct l={ltank} q=15 f=26e9
xtankq    COQP     COQN     0        ind_ct l={ltank} q=15 f=26e9

* ------------------------------------------------------------------------------
* 26 GHz buffers and the upconverter LO gates
* ------------------------------------------------------------------------------
xb26i     VDD 0 COIP COIN LO_IP LO_IN L26IP L26IN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                  buffer26
xb26q     VDD 0 COQP COQN LO_QP LO_QN L26QP L26QN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                  buffer26
xl26ip    L26IP    LO_IP    ind l={l26} q=15 f=26e9
xl26in    L26IN    LO_IN    ind l={l26} q=15 f=26e9
xl26qp    L26QP    LO_QP    ind l={l26} q=15 f=26e9
xl26qn    L26QN    LO_QN    ind l={l26} q=15 f=26e9
xload     LO_IP LO_IN LO_QP LO_QN                                     lo_load

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(COIP) v(COIN) v(COQP) v(COQN)
tran 0.5p 5n 3n 0.5p
wrdata core_outputs.txt v(COIP) v(COIN) v(COQP) v(COQN)
.endc
.end
