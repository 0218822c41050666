buffer26 driver and output stage on the real front end
* ==============================================================================
* output_stage.sp      two-stage buffer26 line-up, levels and headroom
* ==============================================================================
.include spice/testbench.spice
.include benches/study/output_stage_cells.spice

* ------------------------------------------------------------------------------
* Study settings, most of them set by --at
* ------------------------------------------------------------------------------
* inductors
.param l13       = 0.52n
.param ltank     = 1.5n
.param l26       = 0.41n
.param lm        = 1n

* driver and interstage
.param nd        = 10
.param wd        = 60u
.param rm        = 5
.param cpm       = 50f
.param cpad      = 1f
.param idrv7     = 0
.param idrv      = {idrv7}
.param drvrange  = 1
.param share     = 1
.param share7    = 1
.param share0    = 1

* output stage and its hold
.param no        = 2
.param wo        = 20u
.param cmi       = 300f
.param rbo       = 2k
.param ibo       = 0
.param nr        = 2
.param io7       = 1.2m
.param io        = 1.2m
.param ve        = 0.005
.param re        = {ve/io}
.param ce        = 2p
.param rsw       = 1m
.param sinkon    = 0
.param area      = 1
.param rl        = 0.58

* trim: code 0 is io7/trimrange, or all codes by the ratios ra, rb and rc
.param trimrange = 3.36
.param allcodes  = 0
.param ra        = 1.19
.param rb        = 1.41
.param rc        = 2
.param trimo     = 1
.param trimd     = 0
.param large     = 1

.csparam ra_h       = {ra}
.csparam rb_h       = {rb}
.csparam rc_h       = {rc}
.csparam trimo_h    = {trimo}
.csparam trimd_h    = {trimd}
.csparam all_h      = {allcodes}
.csparam io7v_h     = {io7}
.csparam idrv7_h    = {idrv7}
.csparam drvrange_h = {drvrange}
.csparam share7_h   = {share7}
.csparam share0_h   = {share0}
.csparam large_h    = {large}
.csparam io7_h      = {io7}
.csparam range_h    = {trimrange}
.csparam vdd_h = {vdd}

* ------------------------------------------------------------------------------
* Supplies, reference and logic pins
* ------------------------------------------------------------------------------
Vddf      VDDF     0        {vdd}
Vddb      VDDB     0        {vdd}
Vrefrail  refrail  0        {vdd}
Iref      refrail  IREF     20u
Rleak     IREF     0        1meg
Ven       EN       0        {vdd}
Vtrim2    TRIM2    0        0
Vtrim1    TRIM1    0        0
Vtrim0    TRIM0    0        0
xbias     VDDF 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                bias

* Driver replica where the study sets the driver current, ideal, study only
Ird       VDDF     VBD      {max(idrv,1n)/nd}
XQRD      VBD      VBD      0        0        npn13G2 Nx=1 m=1
* VBX is VB26 from the bias cell, or VBD where idrv7 is set
Ebsel     VBX      0        vol='idrv7 > 0 ? v(VBD) : v(VB26)'

* Output stage replica, ideal current, study only
Iro       VDDF     VBO      {io*nr/no}
XQR       VBO      VBO      ER       0        npn13G2 Nx=1 m={nr}
XRR       ER       0        0        rppd w=4u l={re*no/nr*4u/290} m=1 b=0

* ------------------------------------------------------------------------------
* Front end: buffer13, extracted core and tanks
* ------------------------------------------------------------------------------
xdrvi     s_ip s_in b_ip b_in IN_IP IN_IN  drive13 phase=90
xdrvq     s_qp s_qn b_qp b_qn IN_QP IN_QN  drive13 phase=0
xbufi     VDDF 0 IN_IP IN_IN C13IP C13IN L13IP L13IN VB13           buffer13
xbufq     VDDF 0 IN_QP IN_QN C13QP C13QN L13QP L13QN VB13           buffer13
Xl13ip    L13IP    C13IP    ind l={l13} q=12 f=13e9
Xl13in    L13IN    C13IN    ind l={l13} q=12 f=13e9
Xl13qp    L13QP    C13QP    ind l={l13} q=12 f=13e9
Xl13qn    L13QN    C13QN    ind l={l13} q=12 f=13e9
xcore     0 C13IP C13IN C13QP C13QN VG COIP COIN COQP COQN          doubler_core
Xtanki    COIP     COIN     0        ind_ct l={ltank} q=15 f=26e9
Xtankq    COQP     COQN     0        ind_ct l={ltank} q=15 f=26e9

* ------------------------------------------------------------------------------
* Candidate buffer26, four sides
* ------------------------------------------------------------------------------
Vpi       COIP     XIP      0
xbip  VDDB 0 XIP  LO_IP LDIP MIP MLIP VBX VBO CF  b26two area={area} nd={nd} wd={wd} rm={rm} cpm={cpm} cmi={cmi} rbo={rbo} ibo={ibo} no={no} wo={wo} re={re} ce={ce} share={share} rl={rl} rsw={rsw} isink={io*sinkon} cpad={cpad}
xbin  VDDB 0 COIN LO_IN LDIN MIN MLIN VBX VBO CF  b26two nd={nd} wd={wd} rm={rm} cpm={cpm} cmi={cmi} rbo={rbo} ibo={ibo} no={no} wo={wo} re={re} ce={ce} share={share} rl={rl} rsw={rsw} isink={io*sinkon} cpad={cpad}
xbqp  VDDB 0 COQP LO_QP LDQP MQP MLQP VBX VBO CF  b26two nd={nd} wd={wd} rm={rm} cpm={cpm} cmi={cmi} rbo={rbo} ibo={ibo} no={no} wo={wo} re={re} ce={ce} share={share} rl={rl} rsw={rsw} isink={io*sinkon} cpad={cpad}
xbqn  VDDB 0 COQN LO_QN LDQN MQN MLQN VBX VBO CF  b26two nd={nd} wd={wd} rm={rm} cpm={cpm} cmi={cmi} rbo={rbo} ibo={ibo} no={no} wo={wo} re={re} ce={ce} share={share} rl={rl} rsw={rsw} isink={io*sinkon} cpad={cpad}
Xmip      MLIP     MIP      ind l={lm} q=15 f=26e9
Xmin      MLIN     MIN      ind l={lm} q=15 f=26e9
Xmqp      MLQP     MQP      ind l={lm} q=15 f=26e9
Xmqn      MLQN     MQN      ind l={lm} q=15 f=26e9
Xl26ip    LDIP     LO_IP    ind l={l26} q=15 f=26e9
Xl26in    LDIN     LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    LDQP     LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    LDQN     LO_QN    ind l={l26} q=15 f=26e9
Xload     LO_IP LO_IN LO_QP LO_QN  lo_load

* AC probes, off in the transient
Iacm      0        MIP      dc 0 ac 0
Iaclo     0        LO_IP    dc 0 ac 0
Iacin     0        COIP     dc 0 ac 0

.option method=gear reltol=1e-4

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let drv_ma = 1000*(@q.xbip.xqd.qnpn13g2[ic])
echo "vb26_v = $&v(VB26)"
echo "vbx_v = $&v(VBX)"
echo "vbo_v = $&v(VBO)"
let supply_ma = -1000*(i(Vddf) + i(Vddb))
let b26_ma = -1000*i(Vddb)/4
echo "supply_ma = $&supply_ma"
echo "b26_side_ma = $&b26_ma"
let out_ma = 1000*i(v.xbip.vpc)
echo "out_ma = $&out_ma"
let drv_vce = v(xbip.cd)
let out_vce = v(xbip.co)
echo "drv_vce_v = $&drv_vce"
let out_vce = v(xbip.co) - v(xbip.eo)
echo "out_vce_v = $&out_vce"
echo "out_ve_v = $&v(xbip.eo)"
echo "lo_dc_v = $&v(LO_IP)"

* ------------------------------------------------------------------------------
* Impedances at 26 GHz
* ------------------------------------------------------------------------------
alter Iacm acmag=1
ac lin 1 26e9 26e9
let zmi = v(MIP)
let ybase = i(v.xbip.vpb)/v(xbip.bq)
let zmi_mag = mag(zmi)
let zmi_deg = 180/pi*cph(zmi)
let gbase = 1000*real(ybase)
let ybase_deg = 180/pi*cph(ybase)
echo "zmi_ohm = $&zmi_mag"
echo "zmi_deg = $&zmi_deg"
echo "gbase_out_ms = $&gbase"
echo "ybase_out_deg = $&ybase_deg"
destroy all
alter Iacm acmag=0
alter Iaclo acmag=1
ac lin 1 26e9 26e9
let zlo = v(LO_IP)
let zlo_mag = mag(zlo)
let zlo_deg = 180/pi*cph(zlo)
let rcos2 = real(zlo)
echo "zlo_ohm = $&zlo_mag"
echo "zlo_deg = $&zlo_deg"
echo "zlo_real_ohm = $&rcos2"
destroy all
alter Iaclo acmag=0
alter Iacin acmag=1
ac lin 1 26e9 26e9
let yin = i(Vpi)/v(XIP)
let gin = 1000*real(yin)
let cin = 1e15*imag(yin)/(2*pi*26e9)
echo "gin_drv_ms = $&gin"
echo "cin_drv_ff = $&cin"
let zcore = v(COIP)
let zcore_deg = 180/pi*cph(zcore)
let zcore_mag = mag(zcore)
let yin_deg = 180/pi*cph(yin)
echo "zcore_ohm = $&zcore_mag"
echo "zcore_deg = $&zcore_deg"
echo "yin_drv_deg = $&yin_deg"
destroy all
alter Iacin acmag=0
alter @i.xbip.iacb[acmag]=1
ac lin 1 26e9 26e9
let zb = v(xbip.bq)
let zb_deg = 180/pi*cph(zb)
let zb_mag = mag(zb)
echo "zbase_ohm = $&zb_mag"
echo "zbase_deg = $&zb_deg"
destroy all
alter @i.xbip.iacb[acmag]=0

* ------------------------------------------------------------------------------
* Large signal at code 7 and code 0, last 1 ns of 3 ns
* ------------------------------------------------------------------------------
if large_h > 0
if all_h > 0
  set codes = ( 7 6 5 4 3 2 1 0 )
else
  set codes = ( 7 0 )
end
foreach code $codes
  if all_h > 0
    let b2 = floor($code/4)
    let b1 = floor($code/2) - 2*b2
    let b0 = $code - 2*floor($code/2)
    let f = (ra_h^b0)*(rb_h^b1)*(rc_h^b2)/(ra_h*rb_h*rc_h)
    let fo = trimo_h*f + 1 - trimo_h
    let fd = trimd_h*f + 1 - trimd_h
    let iov = io7v_h*fo
    let idv = idrv7_h*fd
    alterparam io = $&iov
    alterparam idrv = $&idv
  else
    if $code = 7
      alterparam io = $&io7_h
      alterparam share = $&share7_h
      alterparam idrv = $&idrv7_h
    else
      let low = io7_h/range_h
      alterparam io = $&low
      alterparam share = $&share0_h
      let dlow = idrv7_h/drvrange_h
      alterparam idrv = $&dlow
    end
  end
  reset
  save v(LO_IP) v(LO_IN) v(LO_QP) v(LO_QN) v(MIP) v(xbip.bq) v(xbip.eo) v(COIP) v(COIN) i(v.xbip.vpc) v(xbip.cd) v(xbip.co) i(Vddf) i(Vddb)
  tran 0.5p 3n 2n 0.5p
  linearize
  let w = 2*pi*26e9
  let c = cos(w*time)
  let s = sin(w*time)
  let a_ip = 2000*sqrt(mean(v(LO_IP)*c)^2 + mean(v(LO_IP)*s)^2)
  let a_in = 2000*sqrt(mean(v(LO_IN)*c)^2 + mean(v(LO_IN)*s)^2)
  let a_qp = 2000*sqrt(mean(v(LO_QP)*c)^2 + mean(v(LO_QP)*s)^2)
  let a_qn = 2000*sqrt(mean(v(LO_QN)*c)^2 + mean(v(LO_QN)*s)^2)
  let a_lo = (a_ip + a_in + a_qp + a_qn)/4
  let di = v(LO_IP) - v(LO_IN)
  let dq = v(LO_QP) - v(LO_QN)
  let ic = mean(di*c)
  let is = mean(di*s)
  let qc = mean(dq*c)
  let qs = mean(dq*s)
  let cross = ic*qs - is*qc
  let dot = ic*qc + is*qs
  let dph = 180/pi*atan(dot/cross)
  let gain = sqrt(qc^2 + qs^2)/sqrt(ic^2 + is^2)
  echo "iq_deg_c$code = $&dph"
  echo "gain_c$code = $&gain"
  let a_mi = 2000*sqrt(mean(v(MIP)*c)^2 + mean(v(MIP)*s)^2)
  let a_bq = 2000*sqrt(mean(v(xbip.bq)*c)^2 + mean(v(xbip.bq)*s)^2)
  let vcore = v(COIP) - v(COIN)
  let a_core = 1000*sqrt(mean(vcore*c)^2 + mean(vcore*s)^2)
  let i26 = 2000*sqrt(mean(i(v.xbip.vpc)*c)^2 + mean(i(v.xbip.vpc)*s)^2)
  let idc = 1000*mean(i(v.xbip.vpc))
  let pw = -1000*vdd_h*(mean(i(Vddf)) + mean(i(Vddb)))
  let vcedmin = minimum(v(xbip.cd))
  let vceomin = minimum(v(xbip.co) - v(xbip.eo))
  let vceomax = maximum(v(xbip.co) - v(xbip.eo))
  let lomax = maximum(v(LO_IP))
  echo "lo_mv_c$code = $&a_lo"
  echo "lo_ip_mv_c$code = $&a_ip"
  echo "lo_qp_mv_c$code = $&a_qp"
  echo "core_mv_c$code = $&a_core"
  echo "inter_mv_c$code = $&a_mi"
  echo "base_mv_c$code = $&a_bq"
  echo "out_i26_ma_c$code = $&i26"
  echo "out_idc_ma_c$code = $&idc"
  echo "power_mw_c$code = $&pw"
  echo "drv_vce_min_c$code = $&vcedmin"
  echo "out_vce_min_c$code = $&vceomin"
  echo "out_vce_max_c$code = $&vceomax"
  echo "lo_peak_v_c$code = $&lomax"
  destroy all
end
end
.endc
.end
