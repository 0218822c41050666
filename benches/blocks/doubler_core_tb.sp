* doubler_core block testbench
* ==============================================================================
* doubler_core_tb.sp      doubler core with tanks, 13 GHz drive
* ==============================================================================

.include spice/lumped.spice

.param vgate = 0.935
.param vdrive = 0.275
.param ltank = 0.375n

.global sub!
Vsub    sub!   0      0

* ------------------------------------------------------------------------------
* 13 GHz drive, I leads Q by 90 deg
* ------------------------------------------------------------------------------
* Ideal sines through 150 ohm stand in for the buffer13 collectors.
Vip     eip    0      SIN(1.0 {vdrive} 13e9 0 0 90)
Vin     ein    0      SIN(1.0 {vdrive} 13e9 0 0 270)
Vqp     eqp    0      SIN(1.0 {vdrive} 13e9 0 0 0)
Vqn     eqn    0      SIN(1.0 {vdrive} 13e9 0 0 180)
Rip     eip    ip     150
Rin     ein    in     150
Rqp     eqp    qp     150
Rqn     eqn    qn     150

* ------------------------------------------------------------------------------
* Switch gate bias
* ------------------------------------------------------------------------------
Vvg     evg    0      {vgate}
Rvg     evg    vg     5

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut    0 ip in qp qn vg oip oin oqp oqn    doubler_core

* ------------------------------------------------------------------------------
* Output tanks and buffer26 input stand-in
* ------------------------------------------------------------------------------
* k=0 because ind_ct couples its halves with the wrong dot polarity, so with
* k>0 the differential inductance is l(1-k)/(1+k) and not l.
xtanki  oip oin 0    ind_ct l={ltank} q=15 f=26e9 k=0
xtankq  oqp oqn 0    ind_ct l={ltank} q=15 f=26e9 k=0
xcbip   oip bip      cap_cmim w=8.1u l=8.1u
xcbin   oin bin      cap_cmim w=8.1u l=8.1u
xcbqp   oqp bqp      cap_cmim w=8.1u l=8.1u
xcbqn   oqn bqn      cap_cmim w=8.1u l=8.1u
Cbip    bip    0      60f
Cbin    bin    0      60f
Cbqp    bqp    0      60f
Cbqn    bqn    0      60f
Rbip    bip    0      1g
Rbin    bin    0      1g
Rbqp    bqp    0      1g
Rbqn    bqn    0      1g

* ------------------------------------------------------------------------------
* Threshold replica, switch size at 10 mV drain
* ------------------------------------------------------------------------------
xmvt    dvt gvt 0 0  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vgvt    gvt    0      0.8
Vdvt    dvt    0      0.01

* AC probe for the tank, zero in the transient
Iprobe  oin    oip    dc 0 ac 1

.option method=gear reltol=1e-4
.save v(oip) v(oin) v(oqp) v(oqn) v(ip) v(qp)
+ v(xdut.gate_ip) v(xdut.gate_in) v(xdut.gate_qp) v(xdut.gate_qn)
+ v(xdut.sig_ip) v(xdut.sig_in) v(xdut.sig_qp) v(xdut.sig_qn)
+ i(Vdvt) v(gvt) v(evg)

.control

* ==============================================================================
* Threshold by linear extrapolation
* ==============================================================================
dc Vgvt 0.4 1.2 0.005
let gch = -i(Vdvt)/0.01
let slope = deriv(gch)
let smax = vecmax(slope)
let kmax = 0
let k = 0
repeat 161
  if slope[k] = smax
    let kmax = k
  end
  let k = k + 1
end
let vth = v(gvt)[kmax] - gch[kmax]/smax
let vov = v(evg)[0] - vth
print vth vov
set vov_v = "$&vov"

* ==============================================================================
* Tank tuning and loaded Q
* ==============================================================================
ac lin 801 10e9 50e9
let zd = mag(v(oip)-v(oin))
let zmax = vecmax(zd)
let zhalf = zmax/sqrt(2)
meas ac flo when zd=zhalf rise=1
meas ac fhi when zd=zhalf fall=last
let f0 = sqrt(flo*fhi)
let q_loaded = f0/(fhi-flo)
let ltank = 2*@l.xtanki.l1[inductance]
let c_node = 2/((2*pi*f0)^2*ltank)
let pad_ratio = 37.5e-15/c_node
print f0 q_loaded c_node pad_ratio

* ==============================================================================
* Transient, DFT over the last 13 periods of 13 GHz
* ==============================================================================
tran 0.25p 4n 0 0.25p
linearize
let t = time[12000,15999]
let w1 = 2*pi*13e9
let w2 = 2*pi*26e9

let x = v(oip)[12000,15999]
let z_oip = 2*mean(x*cos(w2*t)) - 2*j(mean(x*sin(w2*t)))
let x = v(oin)[12000,15999]
let z_oin = 2*mean(x*cos(w2*t)) - 2*j(mean(x*sin(w2*t)))
let x = v(oqp)[12000,15999]
let z_oqp = 2*mean(x*cos(w2*t)) - 2*j(mean(x*sin(w2*t)))
let x = v(oqn)[12000,15999]
let z_oqn = 2*mean(x*cos(w2*t)) - 2*j(mean(x*sin(w2*t)))

let x = v(oip)[12000,15999] - v(oin)[12000,15999]
let z_oi = 2*mean(x*cos(w2*t)) - 2*j(mean(x*sin(w2*t)))
let f_oi = 2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t)))
let x = v(oqp)[12000,15999] - v(oqn)[12000,15999]
let z_oq = 2*mean(x*cos(w2*t)) - 2*j(mean(x*sin(w2*t)))
let f_oq = 2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t)))

* output figures
let amp_oip_mv = 1000*mag(z_oip)
let amp_oin_mv = 1000*mag(z_oin)
let amp_oqp_mv = 1000*mag(z_oqp)
let amp_oqn_mv = 1000*mag(z_oqn)
let g = mag(z_oq)/mag(z_oi)
let dphase = ph(z_oq/z_oi)*180/pi
let dtheta = dphase + 90
if dphase > 0
  let dtheta = dphase - 90
end
let cd = cos(dtheta*pi/180)
let image_db = 10*log10((1 + g^2 - 2*g*cd)/(1 + g^2 + 2*g*cd))
let ft_i_dbc = 20*log10(mag(f_oi)/mag(z_oi))
let ft_q_dbc = 20*log10(mag(f_oq)/mag(z_oq))
print amp_oip_mv amp_oin_mv amp_oqp_mv amp_oqn_mv
print g dphase dtheta image_db ft_i_dbc ft_q_dbc

* output sequence OIP, OQP, OIN, OQN, each step should lag 90 deg
let s1 = ph(z_oqp/z_oip)*180/pi + 90
let s2 = ph(z_oin/z_oqp)*180/pi + 90
let s3 = ph(z_oqn/z_oin)*180/pi + 90
let s4 = ph(z_oip/z_oqn)*180/pi + 90
let sequence_error_deg = max(max(abs(s1), abs(s2)), max(abs(s3), abs(s4)))
print s1 s2 s3 s4 sequence_error_deg

* levels at the switches
let x = v(ip)[12000,15999]
let col_ip_mv = 1000*mag(2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t))))
let x = v(qp)[12000,15999]
let col_qp_mv = 1000*mag(2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t))))
let x = v(xdut.gate_ip)[12000,15999]
let a_ip_mv = 1000*mag(2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t))))
let hd3_gate_ip_pct = 100*mag(2*mean(x*cos(3*w1*t)) - 2*j(mean(x*sin(3*w1*t))))/(a_ip_mv/1000)
let x = v(xdut.gate_qp)[12000,15999]
let a_qp_mv = 1000*mag(2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t))))
let x = v(xdut.sig_ip)[12000,15999]
let sig_ip_mv = 1000*mag(2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t))))
let hd3_sig_ip_pct = 100*mag(2*mean(x*cos(3*w1*t)) - 2*j(mean(x*sin(3*w1*t))))/(sig_ip_mv/1000)
let x = v(xdut.sig_qp)[12000,15999]
let sig_qp_mv = 1000*mag(2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t))))
let triode_margin_mv = 1000*$vov_v - 50 - a_ip_mv - sig_ip_mv/2
print col_ip_mv col_qp_mv a_ip_mv a_qp_mv sig_ip_mv sig_qp_mv
print hd3_gate_ip_pct hd3_sig_ip_pct triode_margin_mv

.endc

.end
