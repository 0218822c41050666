buffer13 block testbench
* ==============================================================================
* buffer13_tb.sp      13 GHz buffers driving the doubler core
* ==============================================================================
.include spice/testbench.spice

.param code  = 4
.param emf   = 0.2515
.param l13   = 0.52n
.param ltank = 1.5n
.param cb26  = 80f
.csparam vdd_h = {vdd}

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
* Q lags I by 90 deg, -5 dBm per differential port as in the chain fixture.
xdrvi     s_ip s_in b_ip b_in IN_IP IN_IN                    drive13 emf={emf} phase=90
xdrvq     s_qp s_qn b_qp b_qn IN_QP IN_QN                    drive13 emf={emf} phase=0

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias     VDD 0 IREF EN TRIM2 TRIM1 TRIM0 VB13 VG VB26
+         CF CS2 CS1 CS0 CD2 CD1 CD0                                bias

* ------------------------------------------------------------------------------
* Devices under test and collector inductors
* ------------------------------------------------------------------------------
xbufi     VDD 0 IN_IP IN_IN C13IP C13IN L13IP L13IN VB13            buffer13
xbufq     VDD 0 IN_QP IN_QN C13QP C13QN L13QP L13QN VB13            buffer13
Vsenseip  L13IP    l13ip_i  0
Vsensein  L13IN    l13in_i  0
Xl13ip    l13ip_i  C13IP    ind l={l13} q=12 f=13e9
Xl13in    l13in_i  C13IN    ind l={l13} q=12 f=13e9
Xl13qp    L13QP    C13QP    ind l={l13} q=12 f=13e9
Xl13qn    L13QN    C13QN    ind l={l13} q=12 f=13e9

* Differential collector probe, idle in the transient
Iprobe    C13IN    C13IP    dc 0 ac 1

* ------------------------------------------------------------------------------
* Load: doubler core and its tanks
* ------------------------------------------------------------------------------
xcore     0 C13IP C13IN C13QP C13QN VG COIP COIN COQP COQN          doubler_core
Xtanki    COIP     COIN     0        ind_ct l={ltank} q=15 f=26e9
Xtankq    COQP     COQN     0        ind_ct l={ltank} q=15 f=26e9

* Stand-in for the cascoded buffer26 input, which is not in this bench
Xb26ip    COIP     0        cparasitic c={cb26}
Xb26in    COIN     0        cparasitic c={cb26}
Xb26qp    COQP     0        cparasitic c={cb26}
Xb26qn    COQN     0        cparasitic c={cb26}

.option method=gear reltol=1e-4

.control
save v(s_ip) v(s_in) v(s_qp) v(s_qn) v(b_ip) v(b_in) v(b_qp) v(b_qn) v(IN_IP) v(VB13)
+ v(xbufi.basep) v(xbufi.basen) v(xbufq.basep) v(xbufq.basen)
+ v(xbufi.emitterp) v(xbufi.emittern) v(xbufq.emitterp) v(xbufq.emittern)
+ v(C13IP) v(C13IN) v(C13QP) v(C13QN)
+ v(xcore.gate_ip) v(xcore.gate_in) v(xcore.gate_qp) v(xcore.gate_qn)
+ v(xcore.sig_ip) v(xcore.sig_in) v(xcore.sig_qp) v(xcore.sig_qn)
+ i(Vsenseip) i(Vsensein)

* ==============================================================================
* Transient, DFT over the last 26 periods of 13 GHz
* ==============================================================================
tran 0.5p 5n 3n 0.5p
linearize
let last = length(time) - 2
let t    = time[0,last]
let c13  = cos(2*pi*13e9*t)
let s13  = sin(2*pi*13e9*t)
let c39  = cos(2*pi*39e9*t)
let s39  = sin(2*pi*39e9*t)

* levels, I buffer
let x = v(IN_IP)[0,last]
let pad_mv = 2000*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
let x = v(xbufi.basep)[0,last]
let base_p = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
let x = v(xbufi.basen)[0,last]
let base_n = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
let base_mv = 1000*max(base_p, base_n)
let x = v(C13IP)[0,last]
let coll_p = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
let x = v(C13IN)[0,last]
let coll_n = 2*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
let coll_mv = 1000*max(coll_p, coll_n)
let x = v(C13QP)[0,last]
let coll_q_mv = 2000*sqrt(mean(x*c13)^2 + mean(x*s13)^2)
echo "pad_mv = $&pad_mv"
echo "base_mv = $&base_mv"
echo "coll_mv = $&coll_mv"
echo "coll_q_mv = $&coll_q_mv"

* 39/13 GHz ratio, worst of the four phases
let x = v(C13IP)[0,last]
let h_ip = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let x = v(C13IN)[0,last]
let h_in = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let x = v(C13QP)[0,last]
let h_qp = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let x = v(C13QN)[0,last]
let h_qn = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let coll_hd3_pct = 100*max(max(h_ip, h_in), max(h_qp, h_qn))
let x = v(xcore.gate_ip)[0,last]
let h_ip = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let x = v(xcore.gate_in)[0,last]
let h_in = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let x = v(xcore.gate_qp)[0,last]
let h_qp = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let x = v(xcore.gate_qn)[0,last]
let h_qn = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let gate_hd3_pct = 100*max(max(h_ip, h_in), max(h_qp, h_qn))
let x = v(xcore.sig_ip)[0,last]
let h_ip = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let x = v(xcore.sig_in)[0,last]
let h_in = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let x = v(xcore.sig_qp)[0,last]
let h_qp = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let x = v(xcore.sig_qn)[0,last]
let h_qn = sqrt((mean(x*c39)^2 + mean(x*s39)^2)/(mean(x*c13)^2 + mean(x*s13)^2))
let signal_hd3_pct = 100*max(max(h_ip, h_in), max(h_qp, h_qn))
echo "coll_hd3_pct = $&coll_hd3_pct"
echo "gate_hd3_pct = $&gate_hd3_pct"
echo "signal_hd3_pct = $&signal_hd3_pct"

* headroom, all four transistors
let vce_ip = v(C13IP)[0,last] - v(xbufi.emitterp)[0,last]
let vce_in = v(C13IN)[0,last] - v(xbufi.emittern)[0,last]
let vce_qp = v(C13QP)[0,last] - v(xbufq.emitterp)[0,last]
let vce_qn = v(C13QN)[0,last] - v(xbufq.emittern)[0,last]
let vce_min_v = min(min(vecmin(vce_ip), vecmin(vce_in)), min(vecmin(vce_qp), vecmin(vce_qn)))
let vce_max_v = max(max(vecmax(vce_ip), vecmax(vce_in)), max(vecmax(vce_qp), vecmax(vce_qn)))
let vc_peak_v = max(max(vecmax(v(C13IP)), vecmax(v(C13IN))), max(vecmax(v(C13QP)), vecmax(v(C13QN))))
echo "vce_min_v = $&vce_min_v"
echo "vce_max_v = $&vce_max_v"
echo "vc_peak_v = $&vc_peak_v"

* bias
let ic_p_ma = 1000*mean(i(Vsenseip)[0,last])
let ic_n_ma = 1000*mean(i(Vsensein)[0,last])
let x13_v   = vdd_h - mean(v(C13IP)[0,last])
let vb13_v  = mean(v(VB13)[0,last])
echo "ic_p_ma = $&ic_p_ma"
echo "ic_n_ma = $&ic_n_ma"
echo "x13_v = $&x13_v"
echo "vb13_v = $&vb13_v"

* S11 of each differential port, 100 ohm, at the source side of the bondwires
let x = v(b_ip)[0,last]
let v_ip = 2*mean(x*c13) - 2*j(mean(x*s13))
let x = v(b_in)[0,last]
let v_in = 2*mean(x*c13) - 2*j(mean(x*s13))
let x = v(s_ip)[0,last] - v(b_ip)[0,last]
let i_ip = (2*mean(x*c13) - 2*j(mean(x*s13)))/50
let x = v(s_in)[0,last] - v(b_in)[0,last]
let i_in = (2*mean(x*c13) - 2*j(mean(x*s13)))/50
let z_port = 2*(v_ip - v_in)/(i_ip - i_in)
let s11_i_db = 20*log10(mag((z_port - 100)/(z_port + 100)))
let x = v(b_qp)[0,last]
let v_qp = 2*mean(x*c13) - 2*j(mean(x*s13))
let x = v(b_qn)[0,last]
let v_qn = 2*mean(x*c13) - 2*j(mean(x*s13))
let x = v(s_qp)[0,last] - v(b_qp)[0,last]
let i_qp = (2*mean(x*c13) - 2*j(mean(x*s13)))/50
let x = v(s_qn)[0,last] - v(b_qn)[0,last]
let i_qn = (2*mean(x*c13) - 2*j(mean(x*s13)))/50
let z_port = 2*(v_qp - v_qn)/(i_qp - i_qn)
let s11_q_db = 20*log10(mag((z_port - 100)/(z_port + 100)))
echo "s11_i_db = $&s11_i_db"
echo "s11_q_db = $&s11_q_db"

* ==============================================================================
* Differential collector impedance of I at the operating point
* ==============================================================================
ac lin 311 9e9 40e9
let zd = v(C13IP) - v(C13IN)
let zphase = cph(zd)
let zmag = mag(zd)
meas ac coll_f0 when zphase=0 fall=1
meas ac coll_z13 find zmag at=13e9
meas ac coll_phase13 find zphase at=13e9
meas ac coll_z39 find zmag at=39e9
let f_lo = coll_f0 - 0.1e9
let f_hi = coll_f0 + 0.1e9
meas ac phase_lo find zphase at=$&f_lo
meas ac phase_hi find zphase at=$&f_hi
let coll_f0_ghz = coll_f0/1e9
let coll_q = coll_f0/2*(phase_lo - phase_hi)/0.2e9
let coll_phase13_deg = coll_phase13*180/pi
echo "coll_f0_ghz = $&coll_f0_ghz"
echo "coll_q = $&coll_q"
echo "coll_phase13_deg = $&coll_phase13_deg"
.endc
.end
