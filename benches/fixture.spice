* ==============================================================================
* fixture.spice      chain testbench around lo_doubler
* ==============================================================================
* trim and iref_on are set by the deck before it includes this file. The deck
* places the device under test and drives en_s, the input of the EN buffer.
.include spice/testbench.spice
.include spice/supply.spice
.include spice/lo_doubler.spice

.param trim2={floor(trim/4)} trim1={floor(trim/2)-2*floor(trim/4)} trim0={trim-2*floor(trim/2)}
.param emf=0.2515

* ------------------------------------------------------------------------------
* Supply through two bondwires
* ------------------------------------------------------------------------------
vsup    src   0     {vdd}
xsup    src   vdd   supply_net

* ------------------------------------------------------------------------------
* 13 GHz sources, 50 ohm, -5 dBm per differential port
* ------------------------------------------------------------------------------
* Q lags I by 90 deg.
xdrvi   s_ip  s_in  b_ip  b_in  in_ip in_in  drive13 emf={emf} phase=90
xdrvq   s_qp  s_qn  b_qp  b_qn  in_qp in_qn  drive13 emf={emf} phase=0

* ------------------------------------------------------------------------------
* Enable, trim and reference
* ------------------------------------------------------------------------------
* The logic rail is the bench's own, so its buffers' current stays out of IDD.
vlog    vlog  0     {vdd}
vt2     t2_s  0     {vdd*trim2}
vt1     t1_s  0     {vdd*trim1}
vt0     t0_s  0     {vdd*trim0}
xdrven  en    en_s  vlog 0  sg13g2_buf_1
xdrvt2  trim2 t2_s  vlog 0  sg13g2_buf_1
xdrvt1  trim1 t1_s  vlog 0  sg13g2_buf_1
xdrvt0  trim0 t0_s  vlog 0  sg13g2_buf_1
vrail   rail  0     {vdd}
iref    rail  iref  {20u*iref_on}
rref    iref  0     1meg

* ------------------------------------------------------------------------------
* Upconverter LO gates
* ------------------------------------------------------------------------------
xload   lo_ip lo_in lo_qp lo_qn  lo_load
