* linereg.sp    output against input over the whole input range
.include benches/fixture.inc
.include benches/start.inc

* Electronic load, 1 V per A, which stops sinking below about 50 mV
vset   iset     0        1m
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)

.control
save v(vout)
dc vsup 1.95 3.65 0.05
meas dc vlow  find v(vout) at=2.0
meas dc vhigh find v(vout) at=3.6
let line_mv_per_v = abs(vhigh - vlow)/1.6*1000
print line_mv_per_v
.endc
.end
