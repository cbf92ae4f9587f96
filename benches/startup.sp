* startup.sp    input ramp with the logic supply on time or late
.include benches/fixture.inc
.param ramp=1 iload=10u

rload  vout     0        {vnom/iload}
berr   err      0        v=abs(v(vout) - v(nom))/v(nom)

* The shifters, the detector and the comparator latch flip on nA nodes while
* VDDL ramps, where the default tolerances stop with "timestep too small".
* These are the tolerances of the fb_ladder block bench.
.option vntol=1e-9 trtol=1 chgtol=1e-16

.control
save v(vout) v(err)

* Every supply starts at 0 V, so the transient starts from an all-zero state
tran 100n 600u uic

* Settling is the last entry into the 2 % band. An output still outside the
* band at the end has not settled and reads as the whole 600 us run.
let err_end_pct = v(err)[length(v(err)) - 1]*100
if err_end_pct < 2
  meas tran settle when v(err)=0.02 fall=last
  let settle_us = settle*1e6
else
  let settle_us = 600
end
print err_end_pct settle_us
.endc
.end
