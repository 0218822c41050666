* mismatch.sp      I/Q phase error at code 4 under device mismatch

.param trim=4 ten=0 toff=1 en_start=1 en_on=1 iref_on=1
.include benches/fixture.spice

xdut    vdd 0 in_ip in_in in_qp in_qn lo_ip lo_in lo_qp lo_qn en trim2 trim1 trim0 iref lo_doubler
ven     en_s  0     pulse({vdd*en_start} {vdd*en_on} {ten} 30p 30p {toff-ten} 2)

.option method=gear reltol=1e-4

* The post script reads the last 13 periods of 13 GHz, after 1 ns of settling
* from the operating point. The slowest tank settles in about 0.1 ns, and the
* slower bias drifts move I and Q together.
.tran 0.5p 2n
.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

.control
set wr_singlescale
set wr_vecnames
run
linearize
wrdata mismatch.txt v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
rusage time
.endc
.end
