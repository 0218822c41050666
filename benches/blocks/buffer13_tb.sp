buffer13 block testbench
* ==============================================================================
* buffer13_tb.sp      13 GHz buffer match, levels and linearity
* ==============================================================================
.include spice/lumped.spice

.param lind = 1.38n
.param vemf = 0.252
.param fin  = 13e9
.csparam lind_h = {lind}
.csparam fin_h  = {fin}

* ------------------------------------------------------------------------------
* Supply and vb13
* ------------------------------------------------------------------------------
Vdd       VDD     0        {vdd}
Vss       VSS     0        0

* Replica of the bias block: Nx=1 at a quarter of the current, 64 ohm.
Ireplica  VDD     vrep     0.625m
XQrep     vrep    vrep     erep     VSS     npn13G2 Nx=1
XRrep     erep    VSS      sub!     rppd w=5u l=0.96u m=1 b=0
Ebuffer   vb13src 0        vrep     0       1
Rvb13     vb13src VB13     5

.global sub!
Vsub      sub!    0        0

* ------------------------------------------------------------------------------
* 50 ohm sources, bondwires and pads
* ------------------------------------------------------------------------------
Vemfp     emfp    0        sin(0 {vemf} {fin} 0 0 0)
Vemfn     emfn    0        sin(0 {vemf} {fin} 0 0 180)
Rsrcp     emfp    srcp     50
Rsrcn     emfn    srcn     50
Xbondp    srcp    INP      bondwire
Xbondn    srcn    INN      bondwire
Xpadp     INP     VSS      pad
Xpadn     INN     VSS      pad

* ------------------------------------------------------------------------------
* Device under test and collector inductors
* ------------------------------------------------------------------------------
xdut      VDD VSS INP INN OUTP OUTN LDP LDN VB13 buffer13

Vsensep   LDP     ldp_i    0
Vsensen   LDN     ldn_i    0
Xl13p     ldp_i   OUTP     ind l={lind} q=12 f=13e9
Xl13n     ldn_i   OUTN     ind l={lind} q=12 f=13e9

* ------------------------------------------------------------------------------
* Stand-in for the doubler core input
* ------------------------------------------------------------------------------
* The 2 kohm is AC-coupled because the core takes no DC from the collector.
Ccorep    OUTP    VSS      100f
Ccoren    OUTN    VSS      100f
Rcorep    OUTP    rcp      2k
Rcoren    OUTN    rcn      2k
Cblockp   rcp     VSS      10p
Cblockn   rcn     VSS      10p
Xwirep    OUTP    VSS      cparasitic C=10f
Xwiren    OUTN    VSS      cparasitic C=10f

* Collector probe for the loaded Q, idle in the transient
Iprobe    VSS     OUTP     dc 0 ac 1

.option method=gear reltol=1e-4

.control
save v(emfp) v(emfn) v(srcp) v(srcn) v(INP) v(OUTP) v(OUTN) v(xdut.basep) v(xdut.basen)
+ v(xdut.emitterp) v(xdut.emittern) v(VB13) i(Vsensep) i(Vsensen)

* ------------------------------------------------------------------------------
* Transient, last 2 ns (26 periods)
* ------------------------------------------------------------------------------
tran 0.25p 6n 4n 0.25p
linearize
let last   = length(time) - 2
let phase  = 2*pi*fin_h*time[0,last]
let cos1   = cos(phase)
let sin1   = sin(phase)
let cos3   = cos(3*phase)
let sin3   = sin(3*phase)

* 13 GHz amplitudes
let x = v(xdut.basep)[0,last]
let base_p_mv = 1000*2*sqrt(mean(x*cos1)^2 + mean(x*sin1)^2)
let x = v(xdut.basen)[0,last]
let base_n_mv = 1000*2*sqrt(mean(x*cos1)^2 + mean(x*sin1)^2)
let x = v(INP)[0,last]
let pad_p_mv = 1000*2*sqrt(mean(x*cos1)^2 + mean(x*sin1)^2)
let x = v(emfp)[0,last]
let emf_p_mv = 1000*2*sqrt(mean(x*cos1)^2 + mean(x*sin1)^2)

* collector fundamental and third harmonic
let x = v(OUTP)[0,last]
let coll_p_mv = 1000*2*sqrt(mean(x*cos1)^2 + mean(x*sin1)^2)
let hd3_p_pct = 100*2*sqrt(mean(x*cos3)^2 + mean(x*sin3)^2)/(coll_p_mv/1000)
let x = v(OUTN)[0,last]
let coll_n_mv = 1000*2*sqrt(mean(x*cos1)^2 + mean(x*sin1)^2)
let hd3_n_pct = 100*2*sqrt(mean(x*cos3)^2 + mean(x*sin3)^2)/(coll_n_mv/1000)

* headroom
let vcep = v(OUTP)[0,last] - v(xdut.emitterp)[0,last]
let vcen = v(OUTN)[0,last] - v(xdut.emittern)[0,last]
let vce_min_v  = min(vecmin(vcep), vecmin(vcen))
let vce_max_v  = max(vecmax(vcep), vecmax(vcen))
let vc_peak_v  = max(vecmax(v(OUTP)[0,last]), vecmax(v(OUTN)[0,last]))

* collector DC current and base bias
let ic_p_ma = 1000*mean(i(Vsensep)[0,last])
let ic_n_ma = 1000*mean(i(Vsensen)[0,last])
let vb13_v  = mean(v(VB13)[0,last])

* S11 of the differential port, 100 ohm reference, at the source side of the bondwires
let vport = v(srcp)[0,last] - v(srcn)[0,last]
let iport = ((v(emfp)[0,last] - v(srcp)[0,last]) - (v(emfn)[0,last] - v(srcn)[0,last]))/100
let vre = mean(vport*cos1)
let vim = mean(vport*sin1)
let ire = 100*mean(iport*cos1)
let iim = 100*mean(iport*sin1)
let s11_db = 10*log10(((vre-ire)^2 + (vim-iim)^2)/((vre+ire)^2 + (vim+iim)^2))

echo "emf_p_mv = $&emf_p_mv"
echo "pad_p_mv = $&pad_p_mv"
echo "base_p_mv = $&base_p_mv"
echo "base_n_mv = $&base_n_mv"
echo "coll_p_mv = $&coll_p_mv"
echo "coll_n_mv = $&coll_n_mv"
echo "hd3_p_pct = $&hd3_p_pct"
echo "hd3_n_pct = $&hd3_n_pct"
echo "vce_min_v = $&vce_min_v"
echo "vce_max_v = $&vce_max_v"
echo "vc_peak_v = $&vc_peak_v"
echo "ic_p_ma = $&ic_p_ma"
echo "ic_n_ma = $&ic_n_ma"
echo "vb13_v = $&vb13_v"
echo "s11_db = $&s11_db"

* ------------------------------------------------------------------------------
* Collector impedance, P side
* ------------------------------------------------------------------------------
ac lin 201 11e9 15e9
let zphase = cph(v(OUTP))
meas ac f_res when zphase=0
meas ac z13 find vm(OUTP) at=13e9
let f_lo = f_res - 0.1e9
let f_hi = f_res + 0.1e9
meas ac phase_lo find zphase at=$&f_lo
meas ac phase_hi find zphase at=$&f_hi
let f_res_ghz = f_res/1e9
let loaded_q = f_res/2*(phase_lo - phase_hi)/0.2e9
let z13_ohm = z13
let l13_nh = lind_h*1e9

echo "f_res_ghz = $&f_res_ghz"
echo "loaded_q = $&loaded_q"
echo "z13_ohm = $&z13_ohm"
echo "l13_nh = $&l13_nh"
.endc
.end
