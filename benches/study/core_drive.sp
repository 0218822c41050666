doubler_core output against buffer13 drive
* ==============================================================================
* core_drive.sp      core output against the 13 GHz drive level
* ==============================================================================
.include spice/testbench.spice

.param code  = 4
.param emf   = 0.2515
.param l13   = 0.52n
.param ltank = 1.5n
.param l26   = 0.47n
.csparam emf_h = {emf}

* ------------------------------------------------------------------------------
* Supply, reference and logic pins
* ------------------------------------------------------------------------------
Vdd       VDD      0        {vdd}
Vdd13     VDD13    0        {vdd}

Vrefrail  refrail  0        {vdd}
Iref      refrail  IREF     20u
Rleak     IREF     0        1meg

Ven       EN       0        {vdd}
Vtrim2    TRIM2    0        {vdd*floor(code/4)}
Vtrim1    TRIM1    0        {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0    TRIM0    0        {vdd*(code - 2*floor(code/2))}

* ------------------------------------------------------------------------------
* 13 GHz ports
* ------------------------------------------------------------------------------
* Q lags I by 90 deg. The points scale the EMF of all four.
xdrvi     s_ip s_in b_ip b_in IN_IP IN_IN                    drive13 emf={emf} phase=90
xdrvq     s_qp s_qn b_qp b_qn IN_QP IN_QN                    drive13 emf={emf} phase=0

* ------------------------------------------------------------------------------
* Bias and 13 GHz buffers
* ------------------------------------------------------------------------------
xbias     VDD 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                bias
xbufi     VDD13 0 IN_IP IN_IN C13IP C13IN L13IP L13IN VB13          buffer13
xbufq     VDD13 0 IN_QP IN_QN C13QP C13QN L13QP L13QN VB13          buffer13
Xl13ip    L13IP    C13IP    ind l={l13} q=12 f=13e9
Xl13in    L13IN    C13IN    ind l={l13} q=12 f=13e9
Xl13qp    L13QP    C13QP    ind l={l13} q=12 f=13e9
Xl13qn    L13QN    C13QN    ind l={l13} q=12 f=13e9

* ------------------------------------------------------------------------------
* Device under test and output tanks
* ------------------------------------------------------------------------------
xcore     0 C13IP C13IN C13QP C13QN VG COIP COIN COQP COQN          doubler_core
Xtanki    COIP     COIN     0        ind_ct l={ltank} q=15 f=26e9
Xtankq    COQP     COQN     0        ind_ct l={ltank} q=15 f=26e9

* ------------------------------------------------------------------------------
* buffer26 and the upconverter LO gates
* ------------------------------------------------------------------------------
xb26i     VDD 0 COIP COIN LO_IP LO_IN L26IP L26IN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26
xb26q     VDD 0 COQP COQN LO_QP LO_QN L26QP L26QN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26
Xl26ip    L26IP    LO_IP    ind l={l26} q=15 f=26e9
Xl26in    L26IN    LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    L26QP    LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    L26QN    LO_QN    ind l={l26} q=15 f=26e9
xload     LO_IP LO_IN LO_QP LO_QN                                   lo_load

* Differential probe of the I tank, idle in the transient
Iprobe    COIN     COIP     dc 0 ac 1

* ------------------------------------------------------------------------------
* Threshold replica, one switch at 10 mV drain
* ------------------------------------------------------------------------------
Xmvt      dvt      gvt      0        0        sg13_lv_nmos w=6u l=0.25u ng=3 m=1
Vgvt      gvt      0        0.8
Vdvt      dvt      0        0.01

.option method=gear reltol=1e-4

.control
save v(COIP) v(COIN) v(COQP) v(COQN) v(VG) i(Vdd13)
+ v(C13IP) v(C13IN) v(C13QP) v(C13QN)
+ v(xbufi.emitterp) v(xbufi.emittern) v(xbufq.emitterp) v(xbufq.emittern)
+ v(xcore.gate_ip) v(xcore.gate_in) v(xcore.gate_qp) v(xcore.gate_qn)
+ v(xcore.sig_ip) v(xcore.sig_in) v(xcore.sig_qp) v(xcore.sig_qn)
+ i(Vdvt) v(gvt)

* ==============================================================================
* Threshold by linear extrapolation
* ==============================================================================
dc Vgvt 0.3 1.2 0.005
let gch   = -i(Vdvt)/0.01
let slope = deriv(gch)
let smax  = vecmax(slope)
let kmax  = 0
let k     = 0
repeat 181
  if slope[k] = smax
    let kmax = k
  end
  let k = k + 1
end
let vth_v = v(gvt)[kmax] - gch[kmax]/smax
echo "vth_v = $&vth_v"

* ==============================================================================
* Points, EMF in percent of nominal
* ==============================================================================
* The nominal EMF is copied first, because reset evaluates the deck again.
let emf_nominal = emf_h
foreach drive 100 125 150
  let emf_point = dc1.emf_nominal*$drive/100
  alterparam emf = $&emf_point
  reset
  set tag = "drive{$drive}"

  tran 0.5p 5n 3n 0.5p
  linearize
  let last = length(time) - 2
  let t    = time[0,last]
  let c13  = cos(2*pi*13e9*t)
  let s13  = sin(2*pi*13e9*t)
  let c26  = cos(2*pi*26e9*t)
  let s26  = sin(2*pi*26e9*t)
  let c39  = cos(2*pi*39e9*t)
  let s39  = sin(2*pi*39e9*t)

  let vov = 1000*(mean(v(VG)[0,last]) - dc1.vth_v)

  * core outputs, mean of the four sides
  let x = v(COIP)[0,last]
  let z_oip = 2*mean(x*c26) - 2*j(mean(x*s26))
  let x = v(COIN)[0,last]
  let z_oin = 2*mean(x*c26) - 2*j(mean(x*s26))
  let x = v(COQP)[0,last]
  let z_oqp = 2*mean(x*c26) - 2*j(mean(x*s26))
  let x = v(COQN)[0,last]
  let z_oqn = 2*mean(x*c26) - 2*j(mean(x*s26))
  let z_oi = z_oip - z_oin
  let z_oq = z_oqp - z_oqn
  let out = 250*(mag(z_oip) + mag(z_oin) + mag(z_oqp) + mag(z_oqn))

  * balance, as the chain takes it
  let g = mag(z_oq)/mag(z_oi)
  let diff = ph(z_oi/z_oq)*180/pi
  let dtheta = diff - 90
  if diff < 0
    let dtheta = diff + 90
  end
  let cd = cos(dtheta*pi/180)
  let image = 10*log10((1 + g^2 - 2*g*cd)/(1 + g^2 + 2*g*cd))

  * gate and signal peaks and their 39 GHz, worst of four phases
  let x = v(xcore.gate_ip)[0,last]
  let a_ip = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
  let h_ip = 2*sqrt(mean(x*c39)^2 + mean(x*s39)^2)/a_ip
  let x = v(xcore.gate_in)[0,last]
  let a_in = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
  let h_in = 2*sqrt(mean(x*c39)^2 + mean(x*s39)^2)/a_in
  let x = v(xcore.gate_qp)[0,last]
  let a_qp = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
  let h_qp = 2*sqrt(mean(x*c39)^2 + mean(x*s39)^2)/a_qp
  let x = v(xcore.gate_qn)[0,last]
  let a_qn = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
  let h_qn = 2*sqrt(mean(x*c39)^2 + mean(x*s39)^2)/a_qn
  let gate = 1000*max(max(a_ip, a_in), max(a_qp, a_qn))
  let gate_hd3 = 100*max(max(h_ip, h_in), max(h_qp, h_qn))

  let x = v(xcore.sig_ip)[0,last]
  let s_ip = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
  let h_ip = 2*sqrt(mean(x*c39)^2 + mean(x*s39)^2)/s_ip
  let x = v(xcore.sig_in)[0,last]
  let s_in = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
  let h_in = 2*sqrt(mean(x*c39)^2 + mean(x*s39)^2)/s_in
  let x = v(xcore.sig_qp)[0,last]
  let s_qp = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
  let h_qp = 2*sqrt(mean(x*c39)^2 + mean(x*s39)^2)/s_qp
  let x = v(xcore.sig_qn)[0,last]
  let s_qn = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
  let h_qn = 2*sqrt(mean(x*c39)^2 + mean(x*s39)^2)/s_qn
  let signal = 1000*max(max(s_ip, s_in), max(s_qp, s_qn))
  let signal_hd3 = 100*max(max(h_ip, h_in), max(h_qp, h_qn))

  let margin = vov - 50 - gate - signal/2

  * buffer13 current, collector swing and VCE
  let i13 = -1000*mean(i(Vdd13)[0,last])
  let x = v(C13IP)[0,last]
  let collector = 1000*2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
  let vce = min(min(vecmin(v(C13IP) - v(xbufi.emitterp)), vecmin(v(C13IN) - v(xbufi.emittern))),
+   min(vecmin(v(C13QP) - v(xbufq.emitterp)), vecmin(v(C13QN) - v(xbufq.emittern))))

  echo "vov_mv_$tag = $&vov"
  echo "gate_mv_$tag = $&gate"
  echo "signal_mv_$tag = $&signal"
  echo "triode_margin_mv_$tag = $&margin"
  echo "out_mv_$tag = $&out"
  echo "g_$tag = $&g"
  echo "dtheta_deg_$tag = $&dtheta"
  echo "image_db_$tag = $&image"
  echo "gate_hd3_pct_$tag = $&gate_hd3"
  echo "signal_hd3_pct_$tag = $&signal_hd3"
  echo "collector_mv_$tag = $&collector"
  echo "buffer13_ma_$tag = $&i13"
  echo "vce_min_v_$tag = $&vce"

  * tank impedance per side at the operating point
  ac lin 3 25e9 27e9
  let zside = (v(COIP) - v(COIN))/2
  let tank = mag(zside[1])
  let angle = cph(zside[1])*180/pi
  echo "tank_ohm_$tag = $&tank"
  echo "tank_deg_$tag = $&angle"
end
.endc
.end
