* trim_sar search against an ideal comparator
* ----------------------------------------------------------------------------
* sar_cosim.sp    trim_sar co-simulated in Verilator, six target codes
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* One search every 500 us. The threshold is set 20 us before each start pulse
* and the code is read 470 us after it. A threshold of k + 0.5 steps must end
* at code k.

.param tfirst = 50u
.param tsearch = 500u
.param searches = 6
.param tstop = {tfirst + searches*tsearch}

.csparam tfirst = {tfirst}
.csparam tsearch = {tsearch}
.csparam searches = {searches}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Clock, reset and start
* ----------------------------------------------------------------------------

Vclk    clk_a   0 PULSE(0 1 12.5u 10n 10n {12.5u - 10n} 25u)
* reset falls after the start, so that the logic sees the asynchronous edge
Vrst    rst_a   0 PWL(0 1 1u 1 {1u + 10n} 0 30u 0 {30u + 10n} 1)
Vstart  start_a 0 PULSE(0 1 {tfirst} 10n 10n 30u {tsearch})

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------
* The Verilator library of trim_sar_cosim is read from the folder ngspice runs
* in. Each bracket lists its vector MSB first (see the wrapper).

abridge [clk_a rst_a start_a] [clk rst_n start] tobits
.model tobits adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

asar [clk rst_n start cmp] [sample cmp_clk code4 code3 code2 code1 code0 done] sar
.model sar d_cosim(simulation="./trim_sar_cosim.so" delay=1e-12)

aout [sample cmp_clk code4 code3 code2 code1 code0 done]
+    [sample_a cmp_clk_a code4_a code3_a code2_a code1_a code0_a done_a] tovolts
.model tovolts dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-9 t_fall=1e-9)

* ----------------------------------------------------------------------------
* Ideal regulator and comparator
* ----------------------------------------------------------------------------
* The output moves by one step per code LSB. cmp is latched on the rising
* edge of cmp_clk, as the comparator's SR latch holds it.

Bdac    trim 0 V = -16*v(code4_a) + 8*v(code3_a) + 4*v(code2_a)
+                  + 2*v(code1_a) + v(code0_a)
Vth     th 0 PWL(0 -15.5
+                {tfirst + 1*tsearch - 20u} -15.5 {tfirst + 1*tsearch - 19u} -4.5
+                {tfirst + 2*tsearch - 20u}  -4.5 {tfirst + 2*tsearch - 19u} -0.5
+                {tfirst + 3*tsearch - 20u}  -0.5 {tfirst + 3*tsearch - 19u}  0.5
+                {tfirst + 4*tsearch - 20u}   0.5 {tfirst + 4*tsearch - 19u}  5.5
+                {tfirst + 5*tsearch - 20u}   5.5 {tfirst + 5*tsearch - 19u} 15.5)
Bhigh   high_a 0 V = v(trim) > v(th) ? 1 : 0
ahigh   [high_a] [high] tobits
alatch  high cmp_clk null null cmp null latch
.model latch d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+                  rise_delay=1e-12 fall_delay=1e-12)

* never both high
Boverlap overlap 0 V = v(sample_a)*v(cmp_clk_a)

.control
save trim done_a overlap
tran 100n $&tstop

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

* A run that produced no waveforms counts as a failure.
compose expected values (-16) (-5) (-1) 0 5 15
let failures = 1
let found = 99 + 0*vector(searches)
let points = 0
let points = length(time)
if points gt 100
  let failures = 0
end

* out of reset, before the first start
let window = (time gt tfirst - 20u) * (time lt tfirst - 10u)
let reset_code = mean(v(trim)*window)/mean(window)
let reset_done = mean(v(done_a)*window)/mean(window)
if (abs(reset_code) gt 0.1) or (reset_done gt 0.5)
  let failures = failures + 1
end

let search = 0
while search < searches
  let tread = tfirst + search*tsearch + 470u
  let window = (time gt tread - 10u) * (time lt tread)
  let found[search] = mean(v(trim)*window)/mean(window)
  let done_level = mean(v(done_a)*window)/mean(window)
  if (abs(found[search] - expected[search]) gt 0.1) or (done_level lt 0.5)
    let failures = failures + 1
  end
  let search = search + 1
end

if vecmax(v(overlap)) gt 0.01
  let failures = failures + 1
end

let code_m16 = found[0]
let code_m5 = found[1]
let code_m1 = found[2]
let code_0 = found[3]
let code_p5 = found[4]
let code_p15 = found[5]
print code_m16
print code_m5
print code_m1
print code_0
print code_p5
print code_p15
print failures

if failures ne 0
  quit 1
end
.endc

.end
