bias block testbench
* ==============================================================================
* bias_tb.sp      bias levels, wake-up and power-down current
* ==============================================================================
.include spice/lumped.spice
.include spice/upconverter_lo.spice

.param code = 4
.param ten  = 2n
.csparam ten_h = {ten}
.csparam vdd_h = {vdd}

* ------------------------------------------------------------------------------
* Supplies, reference and logic pins
* ------------------------------------------------------------------------------
* The bias cell has its own supply source, so that its current reads alone.
Vddbias   VDDB     0        {vdd}
Vdd       VDD      0        {vdd}
Vss       VSS      0        0
Vsd       SD       0        0.3

.global sub!
Vsub      sub!     0        0

Vrefrail  refrail  0        {vdd}
Iref      refrail  IREF     20u
Rleak     IREF     VSS      1meg

Ven       ensrc    0        pulse(0 {vdd} {ten} 50p 50p 1 2)
Vtrim2    t2src    0        {vdd*floor(code/4)}
Vtrim1    t1src    0        {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0    t0src    0        {vdd*(code - 2*floor(code/2))}
Ren       ensrc    EN       1k
Rtrim2    t2src    TRIM2    1k
Rtrim1    t1src    TRIM1    1k
Rtrim0    t0src    TRIM0    1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias     VDDB VSS IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VBS VBD bias

* ------------------------------------------------------------------------------
* Loads: two buffer13, two buffer26, core gate branches
* ------------------------------------------------------------------------------
* Quiet inputs: 50 ohm, bondwire and pad at 13 GHz, 100 ohm at 26 GHz.
.subckt quiet13 pin vss
Rsrc      src      vss      50
Xbond     src      pin      bondwire
Xpad      pin      vss      pad
.ends quiet13

xbufi     VDD VSS IN_IP IN_IN C13IP C13IN L13IP L13IN VB13 buffer13
xbufq     VDD VSS IN_QP IN_QN C13QP C13QN L13QP L13QN VB13 buffer13
Xqip      IN_IP    VSS      quiet13
Xqin      IN_IN    VSS      quiet13
Xqqp      IN_QP    VSS      quiet13
Xqqn      IN_QN    VSS      quiet13
Xl13ip    L13IP    C13IP    ind l=1.38n q=12 f=13e9
Xl13in    L13IN    C13IN    ind l=1.38n q=12 f=13e9
Xl13qp    L13QP    C13QP    ind l=1.38n q=12 f=13e9
Xl13qn    L13QN    C13QN    ind l=1.38n q=12 f=13e9

xb26i     VDD VSS COIP COIN LO_IP LO_IN L26IP L26IN VBS VBD buffer26
xb26q     VDD VSS COQP COQN LO_QP LO_QN L26QP L26QN VBS VBD buffer26
Rcoip     COIP     VSS      100
Rcoin     COIN     VSS      100
Rcoqp     COQP     VSS      100
Rcoqn     COQN     VSS      100
Xl26ip    L26IP    LO_IP    ind l=0.42n q=15 f=26e9
Xl26in    L26IN    LO_IN    ind l=0.42n q=15 f=26e9
Xl26qp    L26QP    LO_QP    ind l=0.42n q=15 f=26e9
Xl26qn    L26QN    LO_QN    ind l=0.42n q=15 f=26e9
Xupip     LO_IP    SD       VSS      upconverter_lo
Xupin     LO_IN    SD       VSS      upconverter_lo
Xupqp     LO_QP    SD       VSS      upconverter_lo
Xupqn     LO_QN    SD       VSS      upconverter_lo

* Core gate branches, eight of 2 kohm into 200 fF, stand-in until the core lands
.subckt gatebranch vg vss
XR1       vg       gate     sub!     rppd w=1u l=7.6u m=1 b=0
XC1       gate     vss      cap_cmim w=11.5u l=11.5u
.ends gatebranch
Xg1       VG       VSS      gatebranch
Xg2       VG       VSS      gatebranch
Xg3       VG       VSS      gatebranch
Xg4       VG       VSS      gatebranch
Xg5       VG       VSS      gatebranch
Xg6       VG       VSS      gatebranch
Xg7       VG       VSS      gatebranch
Xg8       VG       VSS      gatebranch

.option method=gear reltol=1e-4

.control
save v(VB13) v(VG) v(VBS) v(VBD) v(EN) v(IREF) i(Vddbias) i(Vdd)

* ------------------------------------------------------------------------------
* Wake-up at 27 C, code 4, EN rising at ten
* ------------------------------------------------------------------------------
tran 5p 20n 0 5p
linearize
meas tran t_en when v(EN)=0.6 rise=1
let last  = length(time) - 1
let first = last - 400
let tvec  = time[first,last]

let vb13_v  = mean(v(VB13)[first,last])
let vg_v    = mean(v(VG)[first,last])
let vbs_v   = mean(v(VBS)[first,last])
let vbd_v   = mean(v(VBD)[first,last])
let idd_ma  = -1000*mean(i(Vddbias)[first,last])
let iddbuf_ma = -1000*mean(i(Vdd)[first,last])
let iref_v  = mean(v(IREF)[first,last])

* last time a node is more than 1 % from its final value
let off = abs(v(VB13)/vb13_v - 1) gt 0.01
let wake_vb13_ns = (vecmax(off*time) - t_en)*1e9
let off = abs(v(VG)/vg_v - 1) gt 0.01
let wake_vg_ns = (vecmax(off*time) - t_en)*1e9
let off = abs(v(VBS)/vbs_v - 1) gt 0.01
let wake_vbs_ns = (vecmax(off*time) - t_en)*1e9
let off = abs(v(VBD)/vbd_v - 1) gt 0.01
let wake_vbd_ns = (vecmax(off*time) - t_en)*1e9

echo "vb13_v = $&vb13_v vg_v = $&vg_v vbs_v = $&vbs_v vbd_v = $&vbd_v iref_v = $&iref_v"
echo "idd_bias_ma = $&idd_ma idd_buffers_ma = $&iddbuf_ma"
echo "wake_vb13_ns = $&wake_vb13_ns wake_vg_ns = $&wake_vg_ns"
echo "wake_vbs_ns = $&wake_vbs_ns wake_vbd_ns = $&wake_vbd_ns"
destroy all

* ------------------------------------------------------------------------------
* Power-down at 85 C, IREF off, EN low
* ------------------------------------------------------------------------------
option temp=85
alter Iref dc=0
alter @Ven[pulse] = [ 0 0 1 50p 50p 1 2 ]
tran 10p 20n 0 10p
meas tran idd_pd_bias avg i(Vddbias) from=10n to=20n
meas tran idd_pd_buf avg i(Vdd) from=10n to=20n
let idd_pd_bias_ua = -1e6*idd_pd_bias
let idd_pd_total_ua = -1e6*(idd_pd_bias + idd_pd_buf)
echo "idd_pd_bias_ua = $&idd_pd_bias_ua idd_pd_total_ua = $&idd_pd_total_ua"
.endc
.end
