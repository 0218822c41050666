buffer26 block testbench
* ==============================================================================
* buffer26_tb.sp      26 GHz buffer trim sweep with the bias cell
* ==============================================================================
.include spice/lumped.spice
.include spice/upconverter_lo.spice

.param code  = 4
.param ltank = 0.62n
.param l26   = 0.42n
.param rcore = 133
.param emf26 = 32.4m
.csparam vdd_h   = {vdd}
.csparam rcore_h = {rcore}
.csparam ltank_h = {ltank}

* ------------------------------------------------------------------------------
* Supply, reference and logic pins
* ------------------------------------------------------------------------------
Vdd       VDD      0        {vdd}
Vsd       SD       0        0.3

Vrefrail  refrail  0        {vdd}
Iref      refrail  IREF     20u
Rleak     IREF     0        1meg

Ven       EN       0        {vdd}
Vtrim2    TRIM2    0        {vdd*floor(code/4)}
Vtrim1    TRIM1    0        {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0    TRIM0    0        {vdd*(code - 2*floor(code/2))}

xbias     VDD 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VBS VBD           bias

* ------------------------------------------------------------------------------
* Core output stand-in
* ------------------------------------------------------------------------------
* Each output node of the core is a 26 GHz source behind the core's output
* resistance (four switches of about 530 ohm at typical), on the real tank.
* The 25 fF is the switch drain and wire capacitance that the core adds.
Vsip      sip      0        dc 0 ac 1     sin(0 {emf26} 26g 0 0 90)
Vsin      sin      0        dc 0 ac 1 180 sin(0 {emf26} 26g 0 0 -90)
Vsqp      sqp      0        dc 0 ac 0     sin(0 {emf26} 26g 0 0 0)
Vsqn      sqn      0        dc 0 ac 0     sin(0 {emf26} 26g 0 0 180)
Rsip      sip      COIP     {rcore}
Rsin      sin      COIN     {rcore}
Rsqp      sqp      COQP     {rcore}
Rsqn      sqn      COQN     {rcore}
Xtanki    COIP     COIN     0        ind_ct l={ltank} q=15 f=26e9
Xtankq    COQP     COQN     0        ind_ct l={ltank} q=15 f=26e9
Xcoip     COIP     0        cparasitic C=25f
Xcoin     COIN     0        cparasitic C=25f
Xcoqp     COQP     0        cparasitic C=25f
Xcoqn     COQN     0        cparasitic C=25f

* ------------------------------------------------------------------------------
* Devices under test, inductors and upconverter gates
* ------------------------------------------------------------------------------
xb26i     VDD 0 COIP COIN LO_IP LO_IN L26IP L26IN VBS VBD           buffer26
xb26q     VDD 0 COQP COQN LO_QP LO_QN L26QP L26QN VBS VBD           buffer26

Vsenseip  L26IP    lip      0
Vsensein  L26IN    lin      0
Xl26ip    lip      LO_IP    ind l={l26} q=15 f=26e9
Xl26in    lin      LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    L26QP    LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    L26QN    LO_QN    ind l={l26} q=15 f=26e9

Xucip     LO_IP    SD       0        upconverter_lo
Xucin     LO_IN    SD       0        upconverter_lo
Xucqp     LO_QP    SD       0        upconverter_lo
Xucqn     LO_QN    SD       0        upconverter_lo

* LO node probe, idle until the last AC run
Iprobe    0        LO_IP    dc 0 ac 0

.option method=gear reltol=1e-4

.control
save v(COIP) v(LO_IP) v(LO_IN) v(LO_QP) v(LO_QN) v(VBS) v(VBD)
+ v(xb26i.es_p) v(xb26i.es_n) v(xb26i.ed_p) v(xb26i.ed_n)
+ v(xb26q.es_p) v(xb26q.es_n) v(xb26q.ed_p) v(xb26q.ed_n)
+ i(Vsenseip) i(Vsensein) v(sip)

* ==============================================================================
* Trim sweep, last 1 ns of each run (26 periods)
* ==============================================================================
set first = 0
set previous = 0
set step_max = -100
set step_min = 100
set x26_low = 10
set x26_high = -10
set vce_high = -10
set vce_low = 10

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  tran 0.5p 3n 2n 0.5p
  linearize
  let last = length(time) - 2
  let t    = time[0,last]
  let c26  = cos(2*pi*26e9*t)
  let s26  = sin(2*pi*26e9*t)

  * LO amplitude, mean of the four pins, and the drive at COIP
  let x = v(LO_IP)[0,last]
  let a_ip = 2*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let dc_ip = mean(x)
  let x = v(LO_IN)[0,last]
  let a_in = 2*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let dc_in = mean(x)
  let x = v(LO_QP)[0,last]
  let a_qp = 2*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let dc_qp = mean(x)
  let x = v(LO_QN)[0,last]
  let a_qn = 2*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let dc_qn = mean(x)
  let lo_mv = 250*(a_ip + a_in + a_qp + a_qn)
  let x = v(COIP)[0,last]
  let in_mv = 2000*sqrt(mean(x*c26)^2 + mean(x*s26)^2)
  let x26_v = vdd_h - (dc_ip + dc_in + dc_qp + dc_qn)/4

  * headroom of the signal and dump transistors
  let v1 = min(vecmin(v(LO_IP)[0,last] - v(xb26i.es_p)[0,last]), vecmin(v(LO_IP)[0,last] - v(xb26i.ed_p)[0,last]))
  let v2 = min(vecmin(v(LO_IN)[0,last] - v(xb26i.es_n)[0,last]), vecmin(v(LO_IN)[0,last] - v(xb26i.ed_n)[0,last]))
  let v3 = min(vecmin(v(LO_QP)[0,last] - v(xb26q.es_p)[0,last]), vecmin(v(LO_QP)[0,last] - v(xb26q.ed_p)[0,last]))
  let v4 = min(vecmin(v(LO_QN)[0,last] - v(xb26q.es_n)[0,last]), vecmin(v(LO_QN)[0,last] - v(xb26q.ed_n)[0,last]))
  let vce_min = min(min(v1, v2), min(v3, v4))
  let v1 = max(vecmax(v(LO_IP)[0,last] - v(xb26i.es_p)[0,last]), vecmax(v(LO_IP)[0,last] - v(xb26i.ed_p)[0,last]))
  let v2 = max(vecmax(v(LO_IN)[0,last] - v(xb26i.es_n)[0,last]), vecmax(v(LO_IN)[0,last] - v(xb26i.ed_n)[0,last]))
  let v3 = max(vecmax(v(LO_QP)[0,last] - v(xb26q.es_p)[0,last]), vecmax(v(LO_QP)[0,last] - v(xb26q.ed_p)[0,last]))
  let v4 = max(vecmax(v(LO_QN)[0,last] - v(xb26q.es_n)[0,last]), vecmax(v(LO_QN)[0,last] - v(xb26q.ed_n)[0,last]))
  let vce_max = max(max(v1, v2), max(v3, v4))

  * currents and bias
  let total_ma = 1000*mean(i(Vsenseip)[0,last])
  let es_mv = 1000*mean(v(xb26i.es_p)[0,last])
  let ed_mv = 1000*mean(v(xb26i.ed_p)[0,last])
  let vbs_v = mean(v(VBS)[0,last])
  let vbd_v = mean(v(VBD)[0,last])

  echo "lo_mv_code$code = $&lo_mv"
  echo "in_mv_code$code = $&in_mv"
  echo "x26_v_code$code = $&x26_v"
  echo "vce_max_v_code$code = $&vce_max"
  echo "vce_min_v_code$code = $&vce_min"
  echo "total_ma_code$code = $&total_ma"
  echo "es_mv_code$code = $&es_mv"
  echo "ed_mv_code$code = $&ed_mv"
  echo "vbs_v_code$code = $&vbs_v"
  echo "vbd_v_code$code = $&vbd_v"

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
  let x26_low = min(x26_v, $x26_low)
  let x26_high = max(x26_v, $x26_high)
  let vce_low = min(vce_min, $vce_low)
  let vce_high = max(vce_max, $vce_high)
  set x26_low = "$&x26_low"
  set x26_high = "$&x26_high"
  set vce_low = "$&vce_low"
  set vce_high = "$&vce_high"
end

let lo_range_db = 20*log10($previous/$first)
let lo_step_max_db = $step_max
let lo_step_min_db = $step_min
let lo_monotonic = lo_step_min_db gt 0
let x26_min_v = $x26_low
let x26_max_v = $x26_high
let vce_min_v = $vce_low
let vce_max_v = $vce_high
echo "lo_range_db = $&lo_range_db"
echo "lo_step_max_db = $&lo_step_max_db"
echo "lo_step_min_db = $&lo_step_min_db"
echo "lo_monotonic = $&lo_monotonic"
echo "x26_min_v = $&x26_min_v"
echo "x26_max_v = $&x26_max_v"
echo "vce_min_v = $&vce_min_v"
echo "vce_max_v = $&vce_max_v"

* ==============================================================================
* Small signal at code 4
* ==============================================================================
* Conductance of the core output node without the core, per side. Below zero
* the tank and buffer26 alone are regenerative.
alterparam code = 4
reset
ac lin 121 20e9 32e9
let y_node = (v(sip) - v(COIP))/(rcore_h*v(COIP))
let g_node = 1000*real(y_node)
meas ac node_g26_ms find g_node at=26e9
meas ac node_gmin_ms min g_node

* buffer26 input alone, less the tank half and the 25 fF
let z_half = j(pi*frequency*ltank_h) + pi*26e9*ltank_h/15
let y_input = y_node - 1/z_half - j(2*pi*frequency*25e-15)
let g_input = 1000*real(y_input)
let c_input = 1e15*imag(y_input)/(2*pi*frequency)
meas ac input_g26_ms find g_input at=26e9
meas ac input_c26_ff find c_input at=26e9

* LO node tuning, single-ended probe
alter @Vsip[acmag] = 0
alter @Vsin[acmag] = 0
alter @Iprobe[acmag] = 1
ac lin 221 18e9 40e9
let zphase = cph(v(LO_IP))
meas ac lo_f0 when zphase=0 fall=1
meas ac lo_z26 find vm(LO_IP) at=26e9
let lo_f0_ghz = lo_f0/1e9
echo "lo_f0_ghz = $&lo_f0_ghz"
.endc
.end
