bias block testbench
* ==============================================================================
* bias_tb.sp      bias levels, wake order and power-down current
* ==============================================================================
.include spice/testbench.spice

.param code  = 4
.param ten   = 2n
.param l13   = 0.52n
.param ltank = 0.70n
.param l26   = 0.41n
.csparam vdd_h = {vdd}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The bias cell has its own supply source, so that its current reads alone.
Vddbias   VDDB     0        {vdd}
Vdd       VDD      0        {vdd}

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
xbias     VDDB 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                bias

* ------------------------------------------------------------------------------
* 13 GHz drive, -5 dBm per differential port from t = 0
* ------------------------------------------------------------------------------
xdrvi     s_ip s_in b_ip b_in IN_IP IN_IN  drive13 phase=90
xdrvq     s_qp s_qn b_qp b_qn IN_QP IN_QN  drive13 phase=0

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

xb26i     VDD 0 COIP COIN LO_IP LO_IN L26IP L26IN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26
xb26q     VDD 0 COQP COQN LO_QP LO_QN L26QP L26QN VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                buffer26
Xl26ip    L26IP    LO_IP    ind l={l26} q=15 f=26e9
Xl26in    L26IN    LO_IN    ind l={l26} q=15 f=26e9
Xl26qp    L26QP    LO_QP    ind l={l26} q=15 f=26e9
Xl26qn    L26QN    LO_QN    ind l={l26} q=15 f=26e9
Xload     LO_IP LO_IN LO_QP LO_QN  lo_load

.control
save v(VB13) v(VG) v(VB26) v(CF) v(CS2) v(EN) v(IREF) v(xbias.vp) v(LO_IP)
+ i(Vddbias) i(Vdd)

* ==============================================================================
* Wake-up, code 4, EN rising at ten
* ==============================================================================
* The step is 1/20 of a 13 GHz period, so that a 20-point running mean of each
* node removes the drive's ripple before the settling test.
tran 3.846153846p 20n 0 3.846153846p
linearize
let half = vdd_h/2
meas tran t_en when v(EN)=$&half rise=1
meas tran t_cf when v(CF)=$&half rise=1
let n      = length(time)
let span   = 20
let last   = n - 1
let stop   = n - span - 1
let first  = n - 521
let period = time[span] - time[0]
let tmid   = time[0,stop] + period/2
let cf_delay_ns = (t_cf - t_en)*1e9
echo "cf_delay_ns = $&cf_delay_ns"

* reference pin
let iref_min_v = vecmin(v(IREF))
let iref_max_v = vecmax(v(IREF))
let x = v(IREF)
let iref_off_v = mean(x[0,200])
echo "iref_min_v = $&iref_min_v"
echo "iref_max_v = $&iref_max_v"
echo "iref_off_v = $&iref_off_v"

* final levels and currents
let vb13_v = mean(v(VB13)[first,last])
let vg_v   = mean(v(VG)[first,last])
let vb26_v = mean(v(VB26)[first,last])
let vp_v   = mean(v(xbias.vp)[first,last])
let idd_bias_ma = -1000*mean(i(Vddbias)[first,last])
let idd_rest_ma = -1000*mean(i(Vdd)[first,last])
echo "vb13_v = $&vb13_v"
echo "vg_v = $&vg_v"
echo "vb26_v = $&vb26_v"
echo "idd_bias_ma = $&idd_bias_ma"
echo "idd_rest_ma = $&idd_rest_ma"

* settling of each node, running mean over one 13 GHz period
let w = integ(v(VB13))
let m = (w[span,last] - w[0,stop])/period
let off = abs(m/vb13_v - 1) gt 0.01
let wake_vb13_ns = (vecmax(off*tmid) - t_en)*1e9
let w = integ(v(VG))
let m = (w[span,last] - w[0,stop])/period
let off = abs(m/vg_v - 1) gt 0.01
let wake_vg_ns = (vecmax(off*tmid) - t_en)*1e9
let vg_peak_v = vecmax(m)
let w = integ(v(VB26))
let m = (w[span,last] - w[0,stop])/period
let off = abs(m/vb26_v - 1) gt 0.01
let wake_vb26_ns = (vecmax(off*tmid) - t_en)*1e9
let w = integ(v(xbias.vp))
let m = (w[span,last] - w[0,stop])/period
let off = abs(m/vp_v - 1) gt 0.01
let wake_rail_ns = (vecmax(off*tmid) - t_en)*1e9
let rail_dip_mv = 1000*(vp_v - vecmin(m))
echo "wake_vb13_ns = $&wake_vb13_ns"
echo "wake_vg_ns = $&wake_vg_ns"
echo "wake_vb26_ns = $&wake_vb26_ns"
echo "wake_rail_ns = $&wake_rail_ns"
echo "rail_dip_mv = $&rail_dip_mv"
echo "vg_peak_v = $&vg_peak_v"

* LO_IP envelope at 26 GHz over one 13 GHz period
let w = integ(v(LO_IP)*cos(2*pi*26e9*time))
let mc = (w[span,last] - w[0,stop])/period
let w = integ(v(LO_IP)*sin(2*pi*26e9*time))
let ms = (w[span,last] - w[0,stop])/period
let envelope = 2*sqrt(mc^2 + ms^2)
let lo_final_mv = 1000*mean(envelope[first - span,stop])
let lo_peak_mv = 1000*vecmax(envelope)
let lo_overshoot_pct = 100*(lo_peak_mv/lo_final_mv - 1)
let off = abs(20*log10(1000*envelope/lo_final_mv)) gt 1
let wake_lo_ns = (vecmax(off*tmid) - t_en)*1e9
echo "lo_final_mv = $&lo_final_mv"
echo "lo_peak_mv = $&lo_peak_mv"
echo "lo_overshoot_pct = $&lo_overshoot_pct"
echo "wake_lo_ns = $&wake_lo_ns"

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
