* powerdown.sp      supply current with enable low and the reference off

.param trim=4 ten=1 toff=2 en_start=0 en_on=0 iref_on=0
.include benches/fixture.spice

xdut    vdd 0 in_ip in_in in_qp in_qn lo_ip lo_in lo_qp lo_qn en trim2 trim1 trim0 iref lo_doubler
ven     en_s  0     pulse({vdd*en_start} {vdd*en_on} {ten} 30p 30p {toff-ten} 2)

.option method=gear reltol=1e-4

.tran 2p 20n
.meas tran idd_a avg i(vsup) from=10n to=20n
.meas tran idd_ua param='-idd_a*1e6'
.end
