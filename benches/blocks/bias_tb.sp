bias block testbench
* ==============================================================================
* bias_tb.sp      bias levels, wake-up and power-down current
* ==============================================================================
.include spice/lumped.spice
.include spice/upconverter_lo.spice

.param code  = 4
.param emf   = 0.2515
.param ten   = 2n
.param l13   = 1.38n
.param ltank = 0.62n
.param l26   = 0.42n
.csparam vdd_h = {vdd}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The bias cell has its own supply source, so that its current reads alone.
Vddbias   VDDB     0        {vdd}
Vdd       VDD      0        {vdd}
Vsd       SD       0        0.3

Vrefrail  refrail  0        {vdd}
Iref      refrail  IREF     20u
Rleak     IREF     0        1meg

* ------------------------------------------------------------------------------
* Enable and trim through kit buffers on the bench's own rail
* ------------------------------------------------------------------------------
Vlogic    vlogic   0        {vdd}
Ven       en_src   0        pulse(0 {vdd} {ten} 30p 30p 1 2)
Vtrim2    t2_src   0        {vdd*floor(code/4)}
Vtrim1    t1_src   0        {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0    t0_src   0        {vdd*(code - 2*floor(code/2))}
xdrven    EN       en_src   vlogic   0        sg13g2_buf_1
xdrvt2    TRIM2    t2_src   vlogic   0        sg13g2_buf_1
xdrvt1    TRIM1    t1_src   vlogic   0        sg13g2_buf_1
xdrvt0    TRIM0    t0_src   vlogic   0        sg13g2_buf_1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias     VDDB 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VBS VBD          bias

* ------------------------------------------------------------------------------
* 13 GHz sources, 50 ohm, bondwire and pad
* ------------------------------------------------------------------------------
* The drive runs from t = 0, as in the chain.
Vip       s_ip     0        sin(0 {emf} 13g 0 0 90)
Vin       s_in     0        sin(0 {emf} 13g 0 0 -90)
Vqp       s_qp     0        sin(0 {emf} 13g 0 0 0)
Vqn       s_qn     0        sin(0 {emf} 13g 0 0 180)
Rip       s_ip     b_ip     50
Rin       s_in     b_in     50
Rqp       s_qp     b_qp     50
Rqn       s_qn     b_qn     50
Xbwip     b_ip     IN_IP    bondwire
Xbwin     b_in     IN_IN    bondwire
Xbwqp     b_qp     IN_QP    bondwire
Xbwqn     b_qn     IN_QN    bondwire
Xpadip    IN_IP    0        pad
Xpadin    IN_IN    0        pad
Xpadqp    IN_QP    0        pad
Xpadqn    IN_QN    0        pad

* ------------------------------------------------------------------------------
* Loads: buffer13, core with tanks, buffer26 with upconverter gates
* ------------------------------------------------------------------------------
xbufi     VDD 0 IN_IP IN_IN C13IP C13IN L13IP L13IN VB13            buffer13
xbufq     VDD 0 IN_QP IN_QN C13QP C13QN L13QP L13QN VB13            buffer13
Xl13ip    L13IP    C13IP    ind l={l13} q=12 f=13e9
Xl13in    L13IN    C13IN    ind l={l13} q=12 f=13e9
Xl13qp    L13QP    C13QP    ind l={l13} q=12 f=13e9
Xl13qn    L13QN    C13QN    ind l={l13} q=12 f=13e9

xcore     0 C13IP C13IN C13QP C13QN VG COIP COIN COQP COQN          doubler_core
Xtanki    COIP     COIN     0        ind_ct l={ltank} q=15 f=26e9
Xtankq    COQP     COQN     0        ind_ct l={ltank} q=15 f=26e9

xb26i     VDD 0 COIP COIN LO_IP LO_IN L26IP L26IN VBS VBD           buffer26
xb26q     VDD 0 COQP COQN LO_QP LO_QN L26QP L26QN VBS VBD           buffer26
Xl26ip    L26IP    LO_IP    ind l={l26} q=15 f=26e9
Xl26in    L26IN    LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    L26QP    LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    L26QN    LO_QN    ind l={l26} q=15 f=26e9
Xucip     LO_IP    SD       0        upconverter_lo
Xucin     LO_IN    SD       0        upconverter_lo
Xucqp     LO_QP    SD       0        upconverter_lo
Xucqn     LO_QN    SD       0        upconverter_lo

.option method=gear reltol=1e-4

.control
save v(VB13) v(VG) v(VBS) v(VBD) v(EN) v(IREF) v(xbias.vp) i(Vddbias) i(Vdd)

* ==============================================================================
* Wake-up, code 4, EN rising at ten
* ==============================================================================
* The step is 1/20 of a 13 GHz period, so that a 20-point running mean of each
* node removes the drive's ripple before the settling test.
tran 3.846153846p 20n 0 3.846153846p
linearize
let half = vdd_h/2
meas tran t_en when v(EN)=$&half rise=1
let n     = length(time)
let span  = 20
let last  = n - 1
let stop  = n - span - 1
let first = n - 521
let period = time[span] - time[0]

let iref_min_v = vecmin(v(IREF))
let iref_max_v = vecmax(v(IREF))
let x = v(IREF)
let iref_off_v = mean(x[0,200])
echo "iref_min_v = $&iref_min_v"
echo "iref_max_v = $&iref_max_v"
echo "iref_off_v = $&iref_off_v"

let vb13_v = mean(v(VB13)[first,last])
let vg_v   = mean(v(VG)[first,last])
let vbs_v  = mean(v(VBS)[first,last])
let vbd_v  = mean(v(VBD)[first,last])
let idd_bias_ma = -1000*mean(i(Vddbias)[first,last])
let idd_rest_ma = -1000*mean(i(Vdd)[first,last])
echo "vb13_v = $&vb13_v"
echo "vg_v = $&vg_v"
echo "vbs_v = $&vbs_v"
echo "vbd_v = $&vbd_v"
echo "idd_bias_ma = $&idd_bias_ma"
echo "idd_rest_ma = $&idd_rest_ma"

* running mean over one 13 GHz period, centred
let tmid = time[0,stop] + period/2
let w = integ(v(VB13))
let m = (w[span,last] - w[0,stop])/period
let off = abs(m/vb13_v - 1) gt 0.01
let wake_vb13_ns = (vecmax(off*tmid) - t_en)*1e9
let ripple_vb13_pct = 100*(vecmax(v(VB13)[first,last]) - vecmin(v(VB13)[first,last]))/vb13_v
let w = integ(v(VG))
let m = (w[span,last] - w[0,stop])/period
let off = abs(m/vg_v - 1) gt 0.01
let wake_vg_ns = (vecmax(off*tmid) - t_en)*1e9
let ripple_vg_pct = 100*(vecmax(v(VG)[first,last]) - vecmin(v(VG)[first,last]))/vg_v
let w = integ(v(VBS))
let m = (w[span,last] - w[0,stop])/period
let off = abs(m/vbs_v - 1) gt 0.01
let wake_vbs_ns = (vecmax(off*tmid) - t_en)*1e9
let ripple_vbs_pct = 100*(vecmax(v(VBS)[first,last]) - vecmin(v(VBS)[first,last]))/vbs_v
let w = integ(v(VBD))
let m = (w[span,last] - w[0,stop])/period
let off = abs(m/vbd_v - 1) gt 0.01
let wake_vbd_ns = (vecmax(off*tmid) - t_en)*1e9
let ripple_vbd_pct = 100*(vecmax(v(VBD)[first,last]) - vecmin(v(VBD)[first,last]))/vbd_v
let vp_v = mean(v(xbias.vp)[first,last])
let w = integ(v(xbias.vp))
let m = (w[span,last] - w[0,stop])/period
let off = abs(m/vp_v - 1) gt 0.01
let wake_rail_ns = (vecmax(off*tmid) - t_en)*1e9
let rail_dip_mv = 1000*(vp_v - vecmin(m))
let w = integ(v(VG))
let m = (w[span,last] - w[0,stop])/period
let vg_peak_v = vecmax(m)
echo "wake_vb13_ns = $&wake_vb13_ns"
echo "wake_vg_ns = $&wake_vg_ns"
echo "wake_vbs_ns = $&wake_vbs_ns"
echo "wake_vbd_ns = $&wake_vbd_ns"
echo "wake_rail_ns = $&wake_rail_ns"
echo "rail_dip_mv = $&rail_dip_mv"
echo "vg_peak_v = $&vg_peak_v"
echo "ripple_vb13_pct = $&ripple_vb13_pct"
echo "ripple_vg_pct = $&ripple_vg_pct"
echo "ripple_vbs_pct = $&ripple_vbs_pct"
echo "ripple_vbd_pct = $&ripple_vbd_pct"

* ==============================================================================
* Power-down at 85 C, IREF off, EN low
* ==============================================================================
option temp=85
alter Iref dc=0
alter @Ven[pulse] = [ 0 0 1 30p 30p 1 2 ]
tran 10p 20n 0 10p
meas tran idd_pd_bias_a avg i(Vddbias) from=10n to=20n
meas tran idd_pd_rest_a avg i(Vdd) from=10n to=20n
let idd_pd_bias_ua = -1e6*idd_pd_bias_a
let idd_pd_total_ua = -1e6*(idd_pd_bias_a + idd_pd_rest_a)
echo "idd_pd_bias_ua = $&idd_pd_bias_ua"
echo "idd_pd_total_ua = $&idd_pd_total_ua"
.endc
.end
