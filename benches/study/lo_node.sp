lo_node study small-signal bench
* ==============================================================================
* lo_node.sp      LO node impedance and I/Q phase sensitivity
* ==============================================================================
.include spice/testbench.spice

.param code   = 4
.param ltank  = 1.5n
.param l26    = 0.45n
.param rcore  = 30
.param rsl    = 1
.param rsw    = 100
.param bypass = 1
.param cadd   = 0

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
* Core stand-in on the real tanks, I and Q in quadrature
* ------------------------------------------------------------------------------
Vsip      sip      0        dc 0 ac 1
Vsin      sin      0        dc 0 ac 1 180
Vsqp      sqp      0        dc 0 ac 1 -90
Vsqn      sqn      0        dc 0 ac 1 90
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
* Devices under test
* ------------------------------------------------------------------------------
xb26i     VDDB 0 COIP COIN LO_IP LO_IN L26IP L26IN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26
xb26q     VDDB 0 COQP COQN LO_QP LO_QN L26QP L26QN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26

* ------------------------------------------------------------------------------
* Series load resistors and inductors
* ------------------------------------------------------------------------------
* The rppd adds to the cell's own 0.58 ohm. bypass = 1 shorts it, which gives
* the landed load. Vrip carries the I pin's DC current for the added value.
Vrip      L26IP    RAIP     0
Xrip      RAIP     RBIP     0        rppd w={rsw*1u} l={rsl*1u} m=1 b=0
Xrin      L26IN    RBIN     0        rppd w={rsw*1u} l={rsl*1u} m=1 b=0
Xrqp      L26QP    RBQP     0        rppd w={rsw*1u} l={rsl*1u} m=1 b=0
Xrqn      L26QN    RBQN     0        rppd w={rsw*1u} l={rsl*1u} m=1 b=0
Rbip      RAIP     RBIP     {bypass ? 1m : 1T}
Rbin      L26IN    RBIN     {bypass ? 1m : 1T}
Rbqp      L26QP    RBQP     {bypass ? 1m : 1T}
Rbqn      L26QN    RBQN     {bypass ? 1m : 1T}

Xl26ip    RBIP     LO_IP    ind l={l26} q=15 f=26e9
Xl26in    RBIN     LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    RBQP     LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    RBQN     LO_QN    ind l={l26} q=15 f=26e9

* ------------------------------------------------------------------------------
* Upconverter gates, sensitivity capacitor and probe
* ------------------------------------------------------------------------------
Xload     LO_IP LO_IN LO_QP LO_QN  lo_load
Cadd      LO_QP    0        {cadd}
Iprobe    0        LO_QP    dc 0 ac 0

.control
save v(COIP) v(LO_IP) v(LO_IN) v(LO_QP) v(LO_QN) v(RAIP) v(RBIP) i(Vrip)

* ==============================================================================
* Study points at code 4
* ==============================================================================
* Points 1 to 9 are the grid, 10 is the landed load and 11 the chosen one.
* rsl is the added rppd's length in um, 0 for none.
set l26_list = ( 0.35 0.35 0.35 0.38 0.38 0.38 0.41 0.41 0.41 0.45 0.36 0.42 )
set rsl_list = ( 0    0.4  0.8  0    0.4  0.8  0    0.4  0.8  0    0    0    )

foreach point 1 2 3 4 5 6 7 8 9 10 11 12
  set l26_nh = $l26_list[$point]
  set rsl = $rsl_list[$point]
  if $rsl = 0
    alterparam bypass = 1
    alterparam rsl = 1
  else
    alterparam bypass = 0
    alterparam rsl = $rsl
  end
  let l26_h = $l26_nh*1e-9
  alterparam l26 = $&l26_h
  alterparam cadd = 0
  reset

  * series resistor
  op
  let r_series = (v(RAIP) - v(RBIP))/i(Vrip)
  set r_series = "$&r_series"

  * gain and I/Q phase
  ac lin 1 26e9 26e9
  let gain = vdb(LO_IP) - vdb(COIP)
  let iq_base = 180/pi*(cph(v(LO_QP) - v(LO_QN)) - cph(v(LO_IP) - v(LO_IN)))
  set gain = "$&gain"
  set iq_base = "$&iq_base"

  alterparam cadd = 1f
  reset
  ac lin 1 26e9 26e9
  let iq_cadd = 180/pi*(cph(v(LO_QP) - v(LO_QN)) - cph(v(LO_IP) - v(LO_IN)))
  let per_ff = iq_cadd - $iq_base
  set per_ff = "$&per_ff"

  * LO node impedance, signal off
  alterparam cadd = 0
  reset
  alter Vsip acmag = 0
  alter Vsin acmag = 0
  alter Vsqp acmag = 0
  alter Vsqn acmag = 0
  alter Iprobe acmag = 1
  ac lin 1 26e9 26e9
  let z_mag = mag(v(LO_QP))
  let z_deg = 180/pi*cph(v(LO_QP))
  let r_par = 1/real(1/v(LO_QP))
  let r_cos2 = real(v(LO_QP))
  alter Vsip acmag = 1
  alter Vsin acmag = 1
  alter Vsqp acmag = 1
  alter Vsqn acmag = 1
  alter Iprobe acmag = 0

  echo "l26_nh_p$point = $l26_nh"
  echo "series_r_ohm_p$point = $r_series"
  echo "lo_z_ohm_p$point = $&z_mag"
  echo "lo_angle_deg_p$point = $&z_deg"
  echo "lo_r_par_ohm_p$point = $&r_par"
  echo "lo_r_cos2_ohm_p$point = $&r_cos2"
  echo "gain_db_p$point = $gain"
  echo "iq_phase_deg_p$point = $iq_base"
  echo "iq_per_ff_deg_p$point = $per_ff"
end
.endc
.end
