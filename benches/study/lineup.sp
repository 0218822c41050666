buffer26 line-up candidates, small signal at 26 GHz
* ==============================================================================
* lineup.sp      buffer26 line-ups on one core stand-in
* ==============================================================================
.include spice/testbench.spice
.include benches/study/lineup_cells.spice

.param code  = 7
.param ltank = 1.5n
.param l26   = 0.42n
.param lm    = 2n
.param emf   = 21m
.param rcore = 90
.param ccore = 27f
.param vbx   = 0.043

* ------------------------------------------------------------------------------
* Supplies, reference and logic pins
* ------------------------------------------------------------------------------
* Each line-up has its own supply, so that its current reads alone.
Vdd       VDD      0        {vdd}
Vdd1      VDD1     0        {vdd}
Vdd4      VDD4     0        {vdd}
Vdd2      VDD2     0        {vdd}
Vrefrail  refrail  0        {vdd}
Iref      refrail  IREF     20u
Rleak     IREF     0        1meg
Ven       EN       0        {vdd}
Vtrim2    TRIM2    0        {vdd*floor(code/4)}
Vtrim1    TRIM1    0        {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0    TRIM0    0        {vdd*(code - 2*floor(code/2))}
xbias     VDD 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VB26 CF CS2 CS1 CS0 CD2 CD1 CD0 bias

* The four-instance stage runs three times denser than the replica, so its
* base sits higher by an ideal offset that is part of this study alone.
Vbx       VB26D    VB26     {vbx}

* ------------------------------------------------------------------------------
* Core stand-in, one per line-up
* ------------------------------------------------------------------------------
* The core is an EMF of 21 mV behind 90 ohm and 27 fF per side on the real
* detuned tank, the open-circuit output and impedance of the landed core.
.subckt standin p n emf=21m rcore=90 ccore=27f ltank=1.5n
Vp        sp       0        dc 0 ac {emf}
Vn        sn       0        dc 0 ac {emf} 180
Rp        sp       p        {rcore}
Rn        sn       n        {rcore}
Cp        p        0        {ccore}
Cn        n        0        {ccore}
Xtank     p        n        0        ind_ct l={ltank} q=15 f=26e9
Xcp       p        0        cap_cmim w=7u l=7u m=1
Xcn       n        0        cap_cmim w=7u l=7u m=1
.ends standin
xs1       C1P C1N  standin ltank={ltank}
xs4       C4P C4N  standin ltank={ltank}
xs2       C2P C2N  standin ltank={ltank}

* ------------------------------------------------------------------------------
* Line-ups
* ------------------------------------------------------------------------------
* one12: the landed buffer26 cell
xb1       VDD1 0 C1P C1N O1P O1N L1P L1N VB26 CF CS2 CS1 CS0 CD2 CD1 CD0  buffer26
Xl1p      L1P      O1P      ind l={l26} q=15 f=26e9
Xl1n      L1N      O1N      ind l={l26} q=15 f=26e9
Xload1    O1P O1N Q1P Q1N  lo_load

* one4: one stage of four denser instances, input padded towards the angle rule
xb4p      VDD4 0 C4P O4P L4P VB26D CF CS2 CS1 CS0 CD2 CD1 CD0  lineup_one no=4 cin=300f cpad=60f
xb4n      VDD4 0 C4N O4N L4N VB26D CF CS2 CS1 CS0 CD2 CD1 CD0  lineup_one no=4 cin=300f cpad=60f
Xl4p      L4P      O4P      ind l={l26} q=15 f=26e9
Xl4n      L4N      O4N      ind l={l26} q=15 f=26e9
Xload4    O4P O4N Q4P Q4N  lo_load

* two: driver of four and output stage of eight, interstage at the angle rule
xb2p      VDD2 0 C2P O2P L2P M2P N2P VB26 CF CS2 CS1 CS0 CD2 CD1 CD0  lineup_two
xb2n      VDD2 0 C2N O2N L2N M2N N2N VB26 CF CS2 CS1 CS0 CD2 CD1 CD0  lineup_two
Xl2p      L2P      O2P      ind l={l26} q=15 f=26e9
Xl2n      L2N      O2N      ind l={l26} q=15 f=26e9
Xm2p      N2P      M2P      ind l={lm} q=15 f=26e9
Xm2n      N2N      M2N      ind l={lm} q=15 f=26e9
Xload2    O2P O2N Q2P Q2N  lo_load

* unused load pins
Rq1p Q1P 0 1k
Rq1n Q1N 0 1k
Rq4p Q4P 0 1k
Rq4n Q4N 0 1k
Rq2p Q2P 0 1k
Rq2n Q2N 0 1k

.control
save all
op
let one12_ma = -1000*i(Vdd1)/2
let one4_ma = -1000*i(Vdd4)/2
let two_ma = -1000*i(Vdd2)/2
let one12_vce_v = v(xb1.coll_p)
let one4_vce_v = v(xb4p.co)
let two_vce_v = min(v(xb2p.cd), v(xb2p.co))
echo "one12_ma = $&one12_ma"
echo "one4_ma = $&one4_ma"
echo "two_ma = $&two_ma"
echo "one12_vce_v = $&one12_vce_v"
echo "one4_vce_v = $&one4_vce_v"
echo "two_vce_v = $&two_vce_v"

* Figure names end in the inductor in 10 pH and the code, 377 for 0.37 nH at code 7
foreach inductor 37 40 42 45
  foreach setting 7 0
    let henry = $inductor*1e-11
    alterparam l26 = $&henry
    alterparam code = $setting
    reset
    ac lin 1 26e9 26e9
    let one12 = 1000*mag(v(O1P) - v(O1N))/2
    let one4 = 1000*mag(v(O4P) - v(O4N))/2
    let two = 1000*mag(v(O2P) - v(O2N))/2
    let core12 = 1000*mag(v(C1P) - v(C1N))/2
    let core4 = 1000*mag(v(C4P) - v(C4N))/2
    let core2 = 1000*mag(v(C2P) - v(C2N))/2
    let key = $inductor*10 + $setting
    echo "one12_lo_mv_$&key = $&one12"
    echo "one4_lo_mv_$&key = $&one4"
    echo "two_lo_mv_$&key = $&two"
    echo "one12_core_mv_$&key = $&core12"
    echo "one4_core_mv_$&key = $&core4"
    echo "two_core_mv_$&key = $&core2"
    destroy all
  end
end
.endc
.end
