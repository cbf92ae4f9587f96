* psrr_sweep.sp    input ripple rejection from 10 Hz to 100 MHz
.include benches/fixture.inc
.include benches/start.inc
.param iload=20m

* Electronic load, 1 V per A, which stops sinking below about 50 mV
vset   iset     0        {iload}
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)

.control
save v(vout) v(vin)
set wr_singlescale
unset wr_vecnames
shell rm -f psrr_sweep.txt

* Ripple on the supply, behind its 50 mOhm source
alter vsup acmag=1
ac dec 20 10 100meg
wrdata psrr_sweep.txt v(vout) v(vin)

let ratio = db(v(vin)) - db(v(vout))
meas ac psrr_1k_db   find ratio at=1k
meas ac psrr_10k_db  find ratio at=10k
meas ac psrr_100k_db find ratio at=100k
meas ac psrr_1m_db   find ratio at=1meg
meas ac psrr_10m_db  find ratio at=10meg
print psrr_1k_db psrr_10k_db psrr_100k_db psrr_1m_db psrr_10m_db
.endc
.end
