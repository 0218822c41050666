* ==============================================================================
* testbench.spice      shared drive and load of the chain and block benches
* ==============================================================================
.include spice/lumped.spice
.include spice/upconverter_lo.spice

* ------------------------------------------------------------------------------
* One 13 GHz differential port, 50 ohm, bondwire and pad
* ------------------------------------------------------------------------------
* phase is that of the P side; the N side is 180 deg away. The EMF is twice
* the matched swing, -5 dBm per differential port by default. s_* and b_* are
* ports so that the source and bondwire nodes keep their names for S11.
.subckt drive13 s_p s_n b_p b_n in_p in_n emf=0.2515 phase=90
vp      s_p   0     sin(0 {emf} 13g 0 0 {phase})
vn      s_n   0     sin(0 {emf} 13g 0 0 {phase-180})
rp      s_p   b_p   50
rn      s_n   b_n   50
xbwp    b_p   in_p  bondwire
xbwn    b_n   in_n  bondwire
xpadp   in_p  0     pad
xpadn   in_n  0     pad
.ends drive13

* ------------------------------------------------------------------------------
* Upconverter LO gates on the four LO outputs
* ------------------------------------------------------------------------------
.subckt lo_load lo_ip lo_in lo_qp lo_qn
vsd     sd    0     0.3
xucip   lo_ip sd 0  upconverter_lo
xucin   lo_in sd 0  upconverter_lo
xucqp   lo_qp sd 0  upconverter_lo
xucqn   lo_qn sd 0  upconverter_lo
.ends lo_load
