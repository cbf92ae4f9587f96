* quiescent.sp    input current at 10 uA load, from a transient
.include benches/fixture.inc
.include benches/start.inc

* Electronic load, 1 V per A, which stops sinking below about 50 mV
vset   iset     0        10u
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)

.control
save v(vout) i(vsup) i(vdl)
tran 100n 300u
meas tran isup avg i(vsup) from=250u to=300u
meas tran idl  avg i(vdl)  from=250u to=300u
meas tran vo   avg v(vout) from=250u to=300u

* The bench bias is drawn from VIN through the IBIAS diode, so it is in isup
let iq_ua = (abs(isup) - 10e-6)*1e6
let iddl_na = abs(idl)*1e9
let iladder_ua = vo/1.6e6*1e6
print iq_ua iddl_na
echo "ladder current estimate (uA), not a figure: $&iladder_ua"
.endc
.end
