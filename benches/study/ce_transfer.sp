npn13G2 common-emitter large-signal transfer at 26 GHz
* ==============================================================================
* ce_transfer.sp      CE stage 26 GHz current against base drive
* ==============================================================================
.param nq    = 8
.param idc   = 3m
.param vce   = 0.40
.param drive = 0.01

* ------------------------------------------------------------------------------
* Replica at the stage's density, base fed through 1 kohm
* ------------------------------------------------------------------------------
* The replica sets the base as a bias cell does, so the mean current is free
* to rise under drive.
Vdd       VDD      0        {vdd}
Iref      VDD      CR       {idc/nq}
XQR       CR       CR       0        0        npn13G2 Nx=1
Rfeed     CR       BASE     1k

* ------------------------------------------------------------------------------
* Stage under test
* ------------------------------------------------------------------------------
Vdrive    SRC      0        dc 0 sin(0 {drive} 26g)
Ccouple   SRC      BASE     20p
XQ        COLL     BASE     0        0        npn13G2 Nx=1 m={nq}
Vce       VCE      0        {vce}
Vcoll     VCE      COLL     0

.option method=gear reltol=1e-4

.control
save i(Vcoll) v(BASE)
foreach mv 10 20 30 40 60 80 100 120
  let volts = $mv/1000
  alterparam drive = $&volts
  reset
  tran 0.2p 1.6146n 1.2n 0.2p
  linearize
  let w = 2*pi*26e9
  let ic = i(Vcoll)
  let cc = ic*cos(w*time)
  let ss = ic*sin(w*time)
  let i1 = 2*sqrt(mean(cc)^2 + mean(ss)^2)
  let i0 = mean(ic)
  let ratio = i1/i0
  let i1_ma = 1000*i1
  let i0_ma = 1000*i0
  echo "i26_ma_mv$mv = $&i1_ma"
  echo "idc_ma_mv$mv = $&i0_ma"
  echo "ratio_mv$mv = $&ratio"
  destroy all
end
.endc
.end
