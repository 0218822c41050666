* ==============================================================================
* lo_doubler.spice      quadrature 13 to 26 GHz LO doubler, top level
* ==============================================================================
.subckt lo_doubler VDD VSS IN_IP IN_IN IN_QP IN_QN LO_IP LO_IN LO_QP LO_QN
+ EN TRIM2 TRIM1 TRIM0 IREF
+ l13=0.52n l26=0.41n ltank=1.5n

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias   VDD VSS IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VB26
+       CF CS2 CS1 CS0 CD2 CD1 CD0                                 bias

* ------------------------------------------------------------------------------
* 13 GHz buffers, loads tuned at 13 GHz
* ------------------------------------------------------------------------------
xbufi   VDD VSS IN_IP IN_IN C13IP C13IN L13IP L13IN VB13            buffer13
xbufq   VDD VSS IN_QP IN_QN C13QP C13QN L13QP L13QN VB13            buffer13
xl13ip  L13IP C13IP  ind l={l13} q=12 f=13e9
xl13in  L13IN C13IN  ind l={l13} q=12 f=13e9
xl13qp  L13QP C13QP  ind l={l13} q=12 f=13e9
xl13qn  L13QN C13QN  ind l={l13} q=12 f=13e9

* ------------------------------------------------------------------------------
* Doubler core and output tanks
* ------------------------------------------------------------------------------
xcore   VSS C13IP C13IN C13QP C13QN VG COIP COIN COQP COQN          doubler_core
xtanki  COIP COIN VSS  ind_ct l={ltank} q=15 f=26e9
xtankq  COQP COQN VSS  ind_ct l={ltank} q=15 f=26e9

* ------------------------------------------------------------------------------
* 26 GHz buffers, loads tuned at 26 GHz
* ------------------------------------------------------------------------------
xb26i   VDD VSS COIP COIN LO_IP LO_IN L26IP L26IN VB26
+       CF CS2 CS1 CS0 CD2 CD1 CD0                                 buffer26
xb26q   VDD VSS COQP COQN LO_QP LO_QN L26QP L26QN VB26
+       CF CS2 CS1 CS0 CD2 CD1 CD0                                 buffer26
xl26ip  L26IP LO_IP  ind l={l26} q=15 f=26e9
xl26in  L26IN LO_IN  ind l={l26} q=15 f=26e9
xl26qp  L26QP LO_QP  ind l={l26} q=15 f=26e9
xl26qn  L26QN LO_QN  ind l={l26} q=15 f=26e9

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
xdecap  VDD VSS                                                    decap
.ends lo_doubler
