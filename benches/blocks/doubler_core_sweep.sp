doubler_core overdrive and drive sweep
* ==============================================================================
* doubler_core_sweep.sp      I/Q balance against overdrive and drive
* ==============================================================================
.include spice/testbench.spice

.param code  = 4
.param emf   = 0.2515
.param l13   = 0.52n
.param ltank = 1.5n
.param cb26  = 80f
.param vgset = 0.8
.csparam emf_h = {emf}

* ------------------------------------------------------------------------------
* Supply, reference and logic pins
* ------------------------------------------------------------------------------
Vdd       VDD      0        {vdd}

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
* Q lags I by 90 deg. The sweep scales the EMF of all four.
xdrvi     s_ip s_in b_ip b_in IN_IP IN_IN                    drive13 emf={emf} phase=90
xdrvq     s_qp s_qn b_qp b_qn IN_QP IN_QN                    drive13 emf={emf} phase=0

* ------------------------------------------------------------------------------
* Bias, with VG taken from the bench
* ------------------------------------------------------------------------------
* The bias cell's own VG output is left on its replica alone.
xbias     VDD 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG_BIAS VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                bias
Vvg       vg_src   0        {vgset}
Rvg       vg_src   VG       5

* ------------------------------------------------------------------------------
* 13 GHz buffers
* ------------------------------------------------------------------------------
xbufi     VDD 0 IN_IP IN_IN C13IP C13IN L13IP L13IN VB13            buffer13
xbufq     VDD 0 IN_QP IN_QN C13QP C13QN L13QP L13QN VB13            buffer13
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

* Stand-in for the cascoded buffer26 input, which is not in this bench
Xb26ip    COIP     0        cparasitic c={cb26}
Xb26in    COIN     0        cparasitic c={cb26}
Xb26qp    COQP     0        cparasitic c={cb26}
Xb26qn    COQN     0        cparasitic c={cb26}

* ------------------------------------------------------------------------------
* Threshold replica, one switch at 10 mV drain
* ------------------------------------------------------------------------------
Xmvt      dvt      gvt      0        0        sg13_lv_nmos w=6u l=0.25u ng=3 m=1
Vgvt      gvt      0        0.8
Vdvt      dvt      0        0.01

.option method=gear reltol=1e-4

.control
save v(COIP) v(COIN) v(COQP) v(COQN) v(VG_BIAS)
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
* Sweep, five overdrives by three drive levels
* ==============================================================================
* Each point is named by its overdrive in mV and its EMF in percent of nominal.
* The nominal EMF is copied first, because reset evaluates the deck again.
let emf_nominal = emf_h
foreach vov 250 300 350 400 450
  foreach drive 80 100 120
    let vg_point = dc1.vth_v + $vov/1000
    let emf_point = dc1.emf_nominal*$drive/100
    alterparam vgset = $&vg_point
    alterparam emf = $&emf_point
    reset
    set tag = "vov{$vov}_drive{$drive}"

    tran 0.5p 5n 3n 0.5p
    linearize
    let last = length(time) - 2
    let t    = time[0,last]
    let c13  = cos(2*pi*13e9*t)
    let s13  = sin(2*pi*13e9*t)
    let c26  = cos(2*pi*26e9*t)
    let s26  = sin(2*pi*26e9*t)

    * balance of the core outputs
    let x = v(COIP)[0,last] - v(COIN)[0,last]
    let z_oi = 2*mean(x*c26) - 2*j(mean(x*s26))
    let x = v(COQP)[0,last] - v(COQN)[0,last]
    let z_oq = 2*mean(x*c26) - 2*j(mean(x*s26))
    let out_mv = 500*mag(z_oi)
    let g = mag(z_oq)/mag(z_oi)
    let diff = ph(z_oi/z_oq)*180/pi
    let dtheta = diff - 90
    if diff < 0
      let dtheta = diff + 90
    end
    let cd = cos(dtheta*pi/180)
    let image = 10*log10((1 + g^2 - 2*g*cd)/(1 + g^2 + 2*g*cd))

    * gate and signal peaks, worst phase
    let x = v(xcore.gate_ip)[0,last]
    let a_ip = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
    let x = v(xcore.gate_in)[0,last]
    let a_in = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
    let x = v(xcore.gate_qp)[0,last]
    let a_qp = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
    let x = v(xcore.gate_qn)[0,last]
    let a_qn = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
    let x = v(xcore.sig_ip)[0,last]
    let s_ip = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
    let x = v(xcore.sig_in)[0,last]
    let s_in = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
    let x = v(xcore.sig_qp)[0,last]
    let s_qp = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
    let x = v(xcore.sig_qn)[0,last]
    let s_qn = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
    let gate_mv = 1000*max(max(a_ip, a_in), max(a_qp, a_qn))
    let signal_mv = 1000*max(max(s_ip, s_in), max(s_qp, s_qn))
    let margin = $vov - 50 - gate_mv - signal_mv/2

    echo "gate_mv_$tag = $&gate_mv"
    echo "signal_mv_$tag = $&signal_mv"
    echo "out_mv_$tag = $&out_mv"
    echo "g_$tag = $&g"
    echo "dtheta_deg_$tag = $&dtheta"
    echo "image_db_$tag = $&image"
    echo "triode_margin_mv_$tag = $&margin"
  end
end

let vg_bias_v = mean(v(VG_BIAS))
let vov_bias_v = vg_bias_v - dc1.vth_v
echo "vg_bias_v = $&vg_bias_v"
echo "vov_bias_v = $&vov_bias_v"
.endc
.end
