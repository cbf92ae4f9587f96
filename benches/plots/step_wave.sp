* step_wave.sp    output waveform of the 10 uA to 20 mA load step
.include benches/fixture.inc
.include benches/start.inc

* Electronic load, 1 V per A, which stops sinking below about 50 mV.
* 100 ns edges, 300 us at 20 mA, as in the load-step row's bench.
vset   iset     0        pwl(0 10u 100u 10u 100.1u 20m 400u 20m 400.1u 10u 800u 10u)
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)

.control
save v(vout)
set wr_singlescale
unset wr_vecnames
shell rm -f step_wave.txt
tran 50n 800u
wrdata step_wave.txt v(vout)

* Peak to peak over both edges, for the figure of merit
meas tran vpre  avg v(vout) from=90u  to=100u
meas tran vhigh avg v(vout) from=390u to=400u
meas tran vmin  min v(vout) from=100u to=400u
meas tran vmax  max v(vout) from=400u to=800u
let undershoot_mv = (vpre - vmin)*1000
let overshoot_mv  = (vmax - vhigh)*1000
let dvpp_mv       = (vmax - vmin)*1000
print undershoot_mv overshoot_mv dvpp_mv
.endc
.end
