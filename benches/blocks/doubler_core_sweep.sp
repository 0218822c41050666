* doubler_core overdrive and drive sweep
* ==============================================================================
* doubler_core_sweep.sp   I/Q balance against overdrive and drive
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

.option method=gear reltol=1e-4
.save v(oip) v(oin) v(oqp) v(oqn) v(ip) v(qp)
+ v(xdut.gate_ip) v(xdut.sig_ip)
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
print vth
set vth_v = "$&vth"

* ==============================================================================
* Sweep, 5 overdrives by 3 drive levels
* ==============================================================================
* The gate and signal branches share one port per phase, so the drive
* level scales the gate peak and the signal peak together.
echo "vov_v  drive  a_mv  sig_mv  amp_oi_mv  g  dtheta_deg  image_db"
foreach vovx 0 0.1 0.2 0.3 0.4
  foreach scale 0.8 1.0 1.2
    let vgx = $vth_v + $vovx
    let ampx = 0.275*$scale
    alter @vvg[dc] = $&vgx
    alter @vip[sin] = [ 1.0 $&ampx 13e9 0 0 90 ]
    alter @vin[sin] = [ 1.0 $&ampx 13e9 0 0 270 ]
    alter @vqp[sin] = [ 1.0 $&ampx 13e9 0 0 0 ]
    alter @vqn[sin] = [ 1.0 $&ampx 13e9 0 0 180 ]
    tran 0.25p 4n 0 0.25p
    linearize
    let t = time[12000,15999]
    let w1 = 2*pi*13e9
    let w2 = 2*pi*26e9
    let x = v(oip)[12000,15999] - v(oin)[12000,15999]
    let z_oi = 2*mean(x*cos(w2*t)) - 2*j(mean(x*sin(w2*t)))
    let x = v(oqp)[12000,15999] - v(oqn)[12000,15999]
    let z_oq = 2*mean(x*cos(w2*t)) - 2*j(mean(x*sin(w2*t)))
    let x = v(xdut.gate_ip)[12000,15999]
    let a_mv = 1000*mag(2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t))))
    let x = v(xdut.sig_ip)[12000,15999]
    let sig_mv = 1000*mag(2*mean(x*cos(w1*t)) - 2*j(mean(x*sin(w1*t))))
    let amp_oi_mv = 500*mag(z_oi)
    let g = mag(z_oq)/mag(z_oi)
    let dphase = ph(z_oq/z_oi)*180/pi
    let dtheta = dphase + 90
    if dphase > 0
      let dtheta = dphase - 90
    end
    let cd = cos(dtheta*pi/180)
    let image_db = 10*log10((1 + g^2 - 2*g*cd)/(1 + g^2 + 2*g*cd))
    echo "$vovx  $scale  $&a_mv  $&sig_mv  $&amp_oi_mv  $&g  $&dtheta  $&image_db"
    destroy all
  end
end

.endc

.end
