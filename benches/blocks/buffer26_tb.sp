buffer26 block testbench
* ==============================================================================
* buffer26_tb.sp      26 GHz buffer large-signal trim sweep
* ==============================================================================
.include spice/testbench.spice

.param code  = 4
.param ltank = 1.5n
.param l26   = 0.41n
.param rcore = 30
.param emf26 = 19.6m
.csparam vdd_h = {vdd}

* ------------------------------------------------------------------------------
* Supplies, reference and logic pins
* ------------------------------------------------------------------------------
Vdd       VDD      0        {vdd}
Vddbuf    VDDB     0        {vdd}

Vrefrail  refrail  0        {vdd}
Iref      refrail  IREF     20u
Rleak     IREF     0        1meg

Ven       EN       0        {vdd}
Vtrim2    TRIM2    0        {vdd*floor(code/4)}
Vtrim1    TRIM1    0        {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0    TRIM0    0        {vdd*(code - 2*floor(code/2))}

xbias     VDD 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                bias

* ------------------------------------------------------------------------------
* Core stand-in on the real tanks
* ------------------------------------------------------------------------------
* Each core output is a 26 GHz source behind 30 ohm, about the impedance per side
* of the core and its detuned tank. The EMF gives about 15 mV
* peak at the tank node, the level that the core is sized for.
Vsip      sip      0        sin(0 {emf26} 26g 0 0 90)
Vsin      sin      0        sin(0 {emf26} 26g 0 0 -90)
Vsqp      sqp      0        sin(0 {emf26} 26g 0 0 0)
Vsqn      sqn      0        sin(0 {emf26} 26g 0 0 180)
Rsip      sip      COIP     {rcore}
Rsin      sin      COIN     {rcore}
Rsqp      sqp      COQP     {rcore}
Rsqn      sqn      COQN     {rcore}
Xtanki    COIP     COIN     0        ind_ct l={ltank} q=15 f=26e9
Xtankq    COQP     COQN     0        ind_ct l={ltank} q=15 f=26e9
Xctip     COIP     0        cap_cmim w=7u l=7u m=1
Xctin     COIN     0        cap_cmim w=7u l=7u m=1
Xctqp     COQP     0        cap_cmim w=7u l=7u m=1
Xctqn     COQN     0        cap_cmim w=7u l=7u m=1

* ------------------------------------------------------------------------------
* Devices under test, inductors and upconverter gates
* ------------------------------------------------------------------------------
xb26i     VDDB 0 COIP COIN LO_IP LO_IN L26IP L26IN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26
xb26q     VDDB 0 COQP COQN LO_QP LO_QN L26QP L26QN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26

Xl26ip    L26IP    LO_IP    ind l={l26} q=15 f=26e9
Xl26in    L26IN    LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    L26QP    LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    L26QN    LO_QN    ind l={l26} q=15 f=26e9

Xload     LO_IP LO_IN LO_QP LO_QN  lo_load

.control
save v(COIP) v(LO_IP) v(LO_IN) v(LO_QP) v(LO_QN) i(Vddbuf)
+ v(xb26i.coll_p) v(xb26i.coll_n) v(xb26q.coll_p) v(xb26q.coll_n)

* ==============================================================================
* Trim sweep, last 1 ns of each run (26 periods)
* ==============================================================================
set first = 0
set previous = 0
set step_max = -100
set step_min = 100
set vce_low = 10
set vce_high = -10
set vds_low = 10
set lo_low = 10
set lo_high = -10

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  tran 0.5p 3n 2n 0.5p
  linearize
  let last = length(time) - 2
  let t    = time[0,last]
  let c26  = cos(2*pi*26e9*t)
  let s26  = sin(2*pi*26e9*t)

  * LO amplitude, mean of the four pins, and the tank node
  let x = v(LO_IP)[0,last]
  let a_ip = 2*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let dc_ip = mean(x)
  let x = v(LO_IN)[0,last]
  let a_in = 2*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let x = v(LO_QP)[0,last]
  let a_qp = 2*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let x = v(LO_QN)[0,last]
  let a_qn = 2*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let lo_mv = 250*(a_ip + a_in + a_qp + a_qn)
  let lo_spread_mv = 1000*(max(max(a_ip, a_in), max(a_qp, a_qn)) - min(min(a_ip, a_in), min(a_qp, a_qn)))
  let x = v(COIP)[0,last]
  let tank_mv = 2000*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let lo_dc_v = dc_ip

  * HBT collector (emitters on VSS) and signal cascode VDS
  let c1 = v(xb26i.coll_p)[0,last]
  let c2 = v(xb26i.coll_n)[0,last]
  let c3 = v(xb26q.coll_p)[0,last]
  let c4 = v(xb26q.coll_n)[0,last]
  let vce_min = min(min(vecmin(c1), vecmin(c2)), min(vecmin(c3), vecmin(c4)))
  let vce_max = max(max(vecmax(c1), vecmax(c2)), max(vecmax(c3), vecmax(c4)))
  let d1 = vecmin(v(LO_IP)[0,last] - c1)
  let d2 = vecmin(v(LO_IN)[0,last] - c2)
  let d3 = vecmin(v(LO_QP)[0,last] - c3)
  let d4 = vecmin(v(LO_QN)[0,last] - c4)
  let vds_min = min(min(d1, d2), min(d3, d4))
  let lo_peak = max(max(vecmax(v(LO_IP)[0,last]), vecmax(v(LO_IN)[0,last])), max(vecmax(v(LO_QP)[0,last]), vecmax(v(LO_QN)[0,last])))
  let side_ma = -1000*mean(i(Vddbuf)[0,last])/4

  echo "lo_mv_code$code = $&lo_mv"
  echo "lo_spread_mv_code$code = $&lo_spread_mv"
  echo "tank_mv_code$code = $&tank_mv"
  echo "lo_dc_v_code$code = $&lo_dc_v"
  echo "lo_peak_v_code$code = $&lo_peak"
  echo "vce_min_v_code$code = $&vce_min"
  echo "vce_max_v_code$code = $&vce_max"
  echo "vds_min_v_code$code = $&vds_min"
  echo "side_current_ma_code$code = $&side_ma"

  * running summary
  if $code = 0
    set first = "$&lo_mv"
  else
    let step = 20*log10(lo_mv/$previous)
    let step_max = max(step, $step_max)
    let step_min = min(step, $step_min)
    set step_max = "$&step_max"
    set step_min = "$&step_min"
  end
  set previous = "$&lo_mv"
  let vce_low = min(vce_min, $vce_low)
  let vce_high = max(vce_max, $vce_high)
  let vds_low = min(vds_min, $vds_low)
  let lo_high = max(lo_peak, $lo_high)
  set vce_low = "$&vce_low"
  set vce_high = "$&vce_high"
  set vds_low = "$&vds_low"
  set lo_high = "$&lo_high"
end

let lo_range_db = 20*log10($previous/$first)
let lo_step_max_db = $step_max
let lo_step_min_db = $step_min
let vce_min_v = $vce_low
let vce_max_v = $vce_high
let vds_min_v = $vds_low
let lo_peak_v = $lo_high
echo "lo_range_db = $&lo_range_db"
echo "lo_step_max_db = $&lo_step_max_db"
echo "lo_step_min_db = $&lo_step_min_db"
echo "vce_min_v = $&vce_min_v"
echo "vce_max_v = $&vce_max_v"
echo "vds_min_v = $&vds_min_v"
echo "lo_peak_v = $&lo_peak_v"
.endc
.end
