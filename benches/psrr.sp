* psrr.sp    input ripple rejection at 1 MHz, 20 mA, 1.2 V range
.include benches/fixture.inc
.include benches/start.inc
.param esr=0.1

* Electronic load, 1 V per A, which stops sinking below about 50 mV
vset   iset     0        20m
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)

.control
save v(vout) v(vin)

* Ripple on the supply, behind its 50 mOhm source
alter vsup acmag=1
ac dec 20 1k 10meg
meas ac vo  find vm(vout) at=1meg
meas ac vi  find vm(vin)  at=1meg
let psrr_db = -20*log10(vo/vi)
print psrr_db
.endc
.end
