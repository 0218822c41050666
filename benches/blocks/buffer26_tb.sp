buffer26 block testbench
* ==============================================================================
* buffer26_tb.sp      26 GHz buffer trim sweep with the bias cell
* ==============================================================================
.include spice/lumped.spice
.include spice/upconverter_lo.spice

.param l26  = 0.42n
.param vin  = 60m
.param fout = 26e9
.param code = 4
.csparam fout_h = {fout}
.csparam vdd_h  = {vdd}

* ------------------------------------------------------------------------------
* Supply, reference and logic pins
* ------------------------------------------------------------------------------
Vdd       VDD      0        {vdd}
Vss       VSS      0        0
Vsd       SD       0        0.3

.global sub!
Vsub      sub!     0        0

* 20 uA from the bench's own rail, 1 Mohm leak
Vrefrail  refrail  0        {vdd}
Iref      refrail  IREF     20u
Rleak     IREF     VSS      1meg

Ven       ensrc    0        {vdd}
Vtrim2    t2src    0        {vdd*floor(code/4)}
Vtrim1    t1src    0        {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0    t0src    0        {vdd*(code - 2*floor(code/2))}
Ren       ensrc    EN       1k
Rtrim2    t2src    TRIM2    1k
Rtrim1    t1src    TRIM1    1k
Rtrim0    t0src    TRIM0    1k

xbias     VDD VSS IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VBS VBD bias
Cvb13     VB13     VSS      1p
Cvg       VG       VSS      1p

* ------------------------------------------------------------------------------
* Core tank stand-in, 100 ohm per side
* ------------------------------------------------------------------------------
* Q lags I by 90 deg at 26 GHz.
Vsip      sip      0        sin(0 {vin} {fout} 0 0 0)
Vsin      sin      0        sin(0 {vin} {fout} 0 0 180)
Vsqp      sqp      0        sin(0 {vin} {fout} 0 0 -90)
Vsqn      sqn      0        sin(0 {vin} {fout} 0 0 90)
Rsip      sip      COIP     100
Rsin      sin      COIN     100
Rsqp      sqp      COQP     100
Rsqn      sqn      COQN     100

* ------------------------------------------------------------------------------
* Devices under test, inductors and upconverter gates
* ------------------------------------------------------------------------------
xb26i     VDD VSS COIP COIN LO_IP LO_IN L26IP L26IN VBS VBD buffer26
xb26q     VDD VSS COQP COQN LO_QP LO_QN L26QP L26QN VBS VBD buffer26

Vsenseip  L26IP    lip      0
Vsensein  L26IN    lin      0
Vsenseqp  L26QP    lqp      0
Vsenseqn  L26QN    lqn      0
Xl26ip    lip      LO_IP    ind l={l26} q=15 f=26e9
Xl26in    lin      LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    lqp      LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    lqn      LO_QN    ind l={l26} q=15 f=26e9

Xupip     LO_IP    SD       VSS      upconverter_lo
Xupin     LO_IN    SD       VSS      upconverter_lo
Xupqp     LO_QP    SD       VSS      upconverter_lo
Xupqn     LO_QN    SD       VSS      upconverter_lo

* Collector probe for the tuning check, idle in the transient
Iprobe    VSS      LO_IP    dc 0 ac 1

.option method=gear reltol=1e-4

.control
save v(LO_IP) v(LO_IN) v(LO_QP) v(xb26i.es_p) v(xb26i.es_n) v(xb26i.ed_p) v(VBS) v(VBD)
+ i(Vsenseip) i(Vsensein)

* ------------------------------------------------------------------------------
* Trim sweep, last 1 ns of each run (26 periods)
* ------------------------------------------------------------------------------
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  tran 0.5p 3n 2n 0.5p
  linearize
  let last  = length(time) - 2
  let phase = 2*pi*fout_h*time[0,last]
  let cos1  = cos(phase)
  let sin1  = sin(phase)

  let x = v(LO_IP)[0,last]
  let lo_ip_mv = 1000*2*sqrt(mean(x*cos1)^2 + mean(x*sin1)^2)
  let lo_ip_pk_mv = 1000*(vecmax(x) - vecmin(x))/2
  let lo_dc_v = mean(x)
  let x = v(LO_IN)[0,last]
  let lo_in_mv = 1000*2*sqrt(mean(x*cos1)^2 + mean(x*sin1)^2)
  let x = v(LO_QP)[0,last]
  let lo_qp_mv = 1000*2*sqrt(mean(x*cos1)^2 + mean(x*sin1)^2)

  let ip_ma  = 1000*mean(i(Vsenseip)[0,last])
  let in_ma  = 1000*mean(i(Vsensein)[0,last])
  let x26_v  = vdd_h - lo_dc_v
  let vcep   = v(LO_IP)[0,last] - v(xb26i.es_p)[0,last]
  let vcen   = v(LO_IN)[0,last] - v(xb26i.es_n)[0,last]
  let vce_max_v = max(vecmax(vcep), vecmax(vcen))
  let vce_min_v = min(vecmin(vcep), vecmin(vcen))
  let es_mv  = 1000*mean(v(xb26i.es_p)[0,last])
  let ed_mv  = 1000*mean(v(xb26i.ed_p)[0,last])
  let vbs_v  = mean(v(VBS)[0,last])
  let vbd_v  = mean(v(VBD)[0,last])

  echo "code $c: lo_ip_mv = $&lo_ip_mv lo_in_mv = $&lo_in_mv lo_qp_mv = $&lo_qp_mv lo_ip_pk_mv = $&lo_ip_pk_mv"
  echo "code $c: lo_dc_v = $&lo_dc_v x26_v = $&x26_v ip_ma = $&ip_ma in_ma = $&in_ma"
  echo "code $c: vce_max_v = $&vce_max_v vce_min_v = $&vce_min_v es_mv = $&es_mv ed_mv = $&ed_mv"
  echo "code $c: vbs_v = $&vbs_v vbd_v = $&vbd_v"
  destroy all
end

* ------------------------------------------------------------------------------
* LO node impedance at code 4
* ------------------------------------------------------------------------------
alterparam code = 4
reset
ac lin 401 18e9 40e9
let zphase = cph(v(LO_IP))
meas ac f_res when zphase=0
meas ac z26 find vm(LO_IP) at=26e9
meas ac zmax max vm(LO_IP)
meas ac f_zmax max_at vm(LO_IP)
.endc
.end
