* dropout.sp    1.8 V range at the low end of the input range
.include benches/fixture.inc
.include benches/start.inc
.param vsel=1

* Electronic load, 1 V per A, which stops sinking below about 50 mV
vset   iset     0        20m
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)

.control
save v(vout)
tran 100n 200u
meas tran vout_v avg v(vout) from=180u to=200u
print vout_v
.endc
.end
