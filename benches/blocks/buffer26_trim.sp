buffer26 trim small-signal bench
* ==============================================================================
* buffer26_trim.sp      buffer26 gain per trim code at 26 GHz
* ==============================================================================
.include spice/testbench.spice

.param code  = 4
.param ltank = 1.5n
.param l26   = 0.41n
.param rcore = 30

* ------------------------------------------------------------------------------
* Supplies, reference and logic pins
* ------------------------------------------------------------------------------
* The buffers have their own supply source, so that their current reads alone.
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
* Each core output is a source behind 30 ohm, about the impedance per side of
* the core and its detuned tank at 26 GHz. Only the I path is driven.
* The Q path is left quiet and its LO node is probed in a second AC run,
* because the probe reaches the I path through the shared cascode gates.
Vsip      sip      0        dc 0 ac 1
Vsin      sin      0        dc 0 ac 1 180
Rsip      sip      COIP     {rcore}
Rsin      sin      COIN     {rcore}
Rsqp      COQP     0        {rcore}
Rsqn      COQN     0        {rcore}
Xtanki    COIP     COIN     0        ind_ct l={ltank} q=15 f=26e9
Xtankq    COQP     COQN     0        ind_ct l={ltank} q=15 f=26e9
Xctip     COIP     0        cap_cmim w=7u l=7u m=1
Xctin     COIN     0        cap_cmim w=7u l=7u m=1
Xctqp     COQP     0        cap_cmim w=7u l=7u m=1
Xctqn     COQN     0        cap_cmim w=7u l=7u m=1

* ------------------------------------------------------------------------------
* Devices under test, inductors and upconverter gates
* ------------------------------------------------------------------------------
Vinp      COIP     BIP      0
xb26i     VDDB 0 BIP COIN LO_IP LO_IN L26IP L26IN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26
xb26q     VDDB 0 COQP COQN LO_QP LO_QN L26QP L26QN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26

Xl26ip    L26IP    LO_IP    ind l={l26} q=15 f=26e9
Xl26in    L26IN    LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    L26QP    LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    L26QN    LO_QN    ind l={l26} q=15 f=26e9

Xload     LO_IP LO_IN LO_QP LO_QN  lo_load

Iprobe    0        LO_QP    dc 0 ac 0

.control
save v(COIP) v(BIP) v(LO_IP) v(LO_QP) v(VB26) i(Vinp) i(Vddbuf)
+ v(xb26i.coll_p) v(xb26i.coll_n) v(xb26q.coll_p) v(xb26q.coll_n)

* ==============================================================================
* Trim codes 0 to 7
* ==============================================================================
set previous = 0
set first = 0
set step_max = -100
set step_min = 100
set g_low = 1e6
set q_low = 1e6
set q_high = -1e6

foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset

  * operating point
  op
  let side_ma = -1000*i(Vddbuf)/4
  let vce_v = min(min(v(xb26i.coll_p), v(xb26i.coll_n)), min(v(xb26q.coll_p), v(xb26q.coll_n)))
  let vb26_v = v(VB26)
  set side_ma = "$&side_ma"
  set vce_v = "$&vce_v"
  set vb26_v = "$&vb26_v"

  * gain and input conductance
  ac lin 1 26e9 26e9
  let gain = vdb(LO_IP) - vdb(COIP)
  let g_in = 1000*real(i(Vinp)/v(BIP))
  let c_in = 1e15*imag(i(Vinp)/v(BIP))/(2*pi*frequency)
  let gain_db = gain
  let g_ms = g_in
  let c_ff = c_in
  set gain_db = "$&gain_db"
  set g_ms = "$&g_ms"
  set c_ff = "$&c_ff"

  * LO node impedance, signal off
  alter Vsip acmag = 0
  alter Vsin acmag = 0
  alter Iprobe acmag = 1
  ac lin 401 16e9 36e9
  meas ac z_peak max vm(LO_QP)
  let z_edge = z_peak/sqrt(2)
  meas ac f_low when vm(LO_QP)=z_edge rise=1
  meas ac f_high when vm(LO_QP)=z_edge fall=1
  meas ac z26 find vm(LO_QP) at=26e9
  let f_centre = sqrt(f_low*f_high)
  let q_lo = f_centre/(f_high - f_low)
  let f_lo_ghz = f_centre/1e9

  alter Vsip acmag = 1
  alter Vsin acmag = 1
  alter Iprobe acmag = 0

  echo "gain_db_code$code = $gain_db"
  echo "input_conductance_ms_code$code = $g_ms"
  echo "input_capacitance_ff_code$code = $c_ff"
  echo "lo_q_code$code = $&q_lo"
  echo "lo_centre_ghz_code$code = $&f_lo_ghz"
  echo "lo_z26_ohm_code$code = $&z26"
  echo "side_current_ma_code$code = $side_ma"
  echo "vce_min_v_code$code = $vce_v"
  echo "vb26_v_code$code = $vb26_v"

  * running summary
  if $code = 0
    set first = "$gain_db"
  else
    let step = $gain_db - $previous
    let step_max = max(step, $step_max)
    let step_min = min(step, $step_min)
    set step_max = "$&step_max"
    set step_min = "$&step_min"
  end
  set previous = "$gain_db"
  if $code = 0
    let g_low = min($g_ms, $g_low)
    set g_low = "$&g_low"
  end
  if $code = 7
    let g_low = min($g_ms, $g_low)
    set g_low = "$&g_low"
  end
  let q_low = min(q_lo, $q_low)
  let q_high = max(q_lo, $q_high)
  set q_low = "$&q_low"
  set q_high = "$&q_high"
end

let trim_range_db = $previous - $first
let trim_step_db = $step_max
let trim_step_min_db = $step_min
let input_conductance_ms = $g_low
let lo_q_min = $q_low
let lo_q_max = $q_high
echo "trim_range_db = $&trim_range_db"
echo "trim_step_db = $&trim_step_db"
echo "trim_step_min_db = $&trim_step_min_db"
echo "input_conductance_ms = $&input_conductance_ms"
echo "lo_q_min = $&lo_q_min"
echo "lo_q_max = $&lo_q_max"
.endc
.end
