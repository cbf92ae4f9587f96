* loadstep.sp    10 uA to 20 mA load step and release
.include benches/fixture.inc
.include benches/start.inc

* Electronic load, 1 V per A, which stops sinking below about 50 mV.
* 100 ns edges, 300 us at 20 mA.
vset   iset     0        pwl(0 10u 100u 10u 100.1u 20m 400u 20m 400.1u 10u 800u 10u)
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)

.control
save v(vout) v(nom) i(vsup)
tran 50n 800u

* Settled windows
meas tran vpre  avg v(vout) from=90u  to=100u
meas tran vhigh avg v(vout) from=390u to=400u
meas tran vrel  avg v(vout) from=790u to=800u
meas tran vn    avg v(nom)  from=90u  to=100u
meas tran vmin  min v(vout) from=100u to=200u
meas tran isup  avg i(vsup) from=390u to=400u

let err_pre  = abs(vpre  - vn)/vn*100
let err_high = abs(vhigh - vn)/vn*100
let err_rel  = abs(vrel  - vn)/vn*100
let error_pct = err_pre
if err_high > error_pct
  let error_pct = err_high
end
if err_rel > error_pct
  let error_pct = err_rel
end
let undershoot_mv = (vpre - vmin)*1000
let efficiency_pct = 20e-3/abs(isup)*100
print err_pre err_high err_rel
print error_pct undershoot_mv efficiency_pct
.endc
.end
