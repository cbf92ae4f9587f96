* range.sp    range change, SEL18 switched up or down at a fixed load
.include benches/fixture.inc
.include benches/start.inc
.param iload=1m
.param vnew={1.8 - 0.6*vsel}

* Electronic load, 1 V per A, which stops sinking below about 50 mV.
* The operating point on the 1.8 V range at 20 mA does not converge from
* the nodesets, so every run starts at 10 uA and ramps to its load in 1 us.
vset   iset     0        pwl(0 10u 10u 10u 11u {iload})
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)
vload  load     0        {iload}
berr   err      0        v=abs(v(vout) - vnew)/vnew

* The shifter of SEL18 flips on nA nodes, where the default tolerances stop
* with "timestep too small". These are the tolerances of the start-up bench.
.option vntol=1e-9 trtol=1 chgtol=1e-16

.control
save v(vout) v(sel18) v(err) v(vddl) v(load)

* The pin starts at the range of vsel and turns over at 150 us with a
* 100 ns edge. The levels and the run length come from the operating point, since
* alter takes only numbers.
op
let level0  = v(sel18)
let level1  = v(vddl) - level0
let t_edge  = 150e-6
let t_edge1 = t_edge + 100e-9
let load    = v(load)
alter @vsl[pwl] = [ 0 $&level0 $&t_edge $&level0 $&t_edge1 $&level1 ]

* A downward change waits for the load and the ladder to discharge the
* capacitor, so its run is 1.3 times that time plus 300 us.
if level1 < level0
  let t_stop = t_edge + 1.3*0.6*470e-9/(load + 1e-6) + 300e-6
else
  let t_stop = t_edge + 500e-6
end
let t_step = t_stop/20000
let level_mid = 0.5*(level0 + level1)
set level_mid = $&level_mid
tran $&t_step $&t_stop

* Times from the pin's mid level to the last entry into the 2 % band
let err_end_pct = v(err)[length(v(err)) - 1]*100
if err_end_pct >= 2
  echo "range: output still outside the 2 % band at the end"
  meas tran unsettled when v(err)=-1
  let range_us = unsettled
end
meas tran t_pin when v(sel18)=$level_mid cross=1
meas tran t_band when v(err)=0.02 fall=last
let range_us = (t_band - t_pin)*1e6
print err_end_pct
print range_us
.endc
.end
