* fb_ladder block bench
* ----------------------------------------------------------------------------
* fb_ladder.sp    forcing, detector, settling and ratio of fb_ladder
* ----------------------------------------------------------------------------

.param walk = 900u
.param slot = 20u
.csparam walk = {walk}
.csparam slot = {slot}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvin     vin_src   0         dc {vdd}
rvin     vin_src   vin       1

vvddl    vddl_src  0         dc {vddl} pwl(0 0  100u 0  600u {vddl})
rvddl    vddl_src  vddl      100
cvddl    vddl      0         100p

vvout    vout_a    0         dc 1.2
vvout18  vout_src  vout_a    pulse(0 0.6 {walk + 32*slot} 1u 1u {32*slot - 1u} {64*slot})
rvout    vout_src  vout      0.5
cvout    vout      0         470n

* ----------------------------------------------------------------------------
* Logic pins: test sequence, then a walk through all 64 codes
* ----------------------------------------------------------------------------

vdsel    dsel_a    0         pwl(0 1  650u 1  650.01u 0)
vdtrim4  dtrim4_a  0         pwl(0 1  800u 1  800.01u 0)
vdtrim3  dtrim3_a  0         pwl(0 1  650u 1  650.01u 0  800u 0  800.01u 1)
vdtrim2  dtrim2_a  0         pwl(0 1  650u 1  650.01u 0  800u 0  800.01u 1)
vdtrim1  dtrim1_a  0         pwl(0 1  650u 1  650.01u 0  800u 0  800.01u 1)
vdtrim0  dtrim0_a  0         pwl(0 1  650u 1  650.01u 0  800u 0  800.01u 1)

vwsel    dsel      dsel_a    pulse(0  1 {walk + 32*slot} 10n 10n {32*slot - 10n} {64*slot})
vwtrim4  dtrim4    dtrim4_a  pulse(0  1 {walk} 10n 10n {16*slot - 10n} {32*slot})
vwtrim3  dtrim3    dtrim3_a  pulse(0 -1 {walk} 10n 10n {8*slot - 10n}  {16*slot})
vwtrim2  dtrim2    dtrim2_a  pulse(0 -1 {walk} 10n 10n {4*slot - 10n}  {8*slot})
vwtrim1  dtrim1    dtrim1_a  pulse(0 -1 {walk} 10n 10n {2*slot - 10n}  {4*slot})
vwtrim0  dtrim0    dtrim0_a  pulse(0 -1 {walk} 10n 10n {slot - 10n}    {2*slot})

bsel     psel      0         v = v(vddl) * v(dsel)
btrim4   ptrim4    0         v = v(vddl) * v(dtrim4)
btrim3   ptrim3    0         v = v(vddl) * v(dtrim3)
btrim2   ptrim2    0         v = v(vddl) * v(dtrim2)
btrim1   ptrim1    0         v = v(vddl) * v(dtrim1)
btrim0   ptrim0    0         v = v(vddl) * v(dtrim0)

rsel     psel      sel18     1k
rtrim4   ptrim4    trim4     1k
rtrim3   ptrim3    trim3     1k
rtrim2   ptrim2    trim2     1k
rtrim1   ptrim1    trim1     1k
rtrim0   ptrim0    trim0     1k

* ----------------------------------------------------------------------------
* Block and loads
* ----------------------------------------------------------------------------

xdut vin vddl 0 vout fb fbn sel18 trim4 trim3 trim2 trim1 trim0 fb_ladder

cfb      fb        0         0.1p
cfbn     fbn       0         20f

* ----------------------------------------------------------------------------
* Solver settings and starting state
* ----------------------------------------------------------------------------

* With the default tolerances ngspice stops with "timestep too small" at
* latch flips on nA nodes. These tighter settings carry it through.
.option vntol=1e-9 trtol=1 chgtol=1e-16

* The DC solution needs a start near the string's own voltages
.nodeset v(xdut.tap[206])=0.371 v(xdut.tap[237])=0.427 v(xdut.tap[317])=0.571
.nodeset v(xdut.tap[379])=0.683 v(fbn)=0.599 v(fb)=0.6

* Latches start wrong: bits 5, 3, 1 set, bits 4, 2, 0 with both nodes low
.param preset = {min(vdd - 0.1, 2.8)}
.ic v(xdut.sa[5])={preset} v(xdut.sb[5])=0 v(xdut.code[5])={preset} v(xdut.code_b[5])=0
.ic v(xdut.sa[4])=0 v(xdut.sb[4])=0 v(xdut.code[4])={preset} v(xdut.code_b[4])={preset}
.ic v(xdut.sa[3])={preset} v(xdut.sb[3])=0 v(xdut.code[3])={preset} v(xdut.code_b[3])=0
.ic v(xdut.sa[2])=0 v(xdut.sb[2])=0 v(xdut.code[2])={preset} v(xdut.code_b[2])={preset}
.ic v(xdut.sa[1])={preset} v(xdut.sb[1])=0 v(xdut.code[1])={preset} v(xdut.code_b[1])=0
.ic v(xdut.sa[0])=0 v(xdut.sb[0])=0 v(xdut.code[0])={preset} v(xdut.code_b[0])={preset}

.save v(fb) v(fbn) v(vout) v(vddl) v(xdut.rail) v(xdut.good) i(vvin)

.control

tran 0.1u 2180u 0 1u

* ----------------------------------------------------------------------------
* VDDL absent, pins high, latches preset wrong: FB must sit on tap 332
* ----------------------------------------------------------------------------

meas tran fb_absent find v(fb) at=90u
meas tran fbn_absent find v(fbn) at=90u
let forced_ok = 0
if abs(fb_absent - fbn_absent*332/332.5) < 0.3m
  let forced_ok = 1
end

* ----------------------------------------------------------------------------
* Detector threshold on the 2.4 V/ms VDDL ramp
* ----------------------------------------------------------------------------

meas tran vddl_good_v find v(vddl) when v(xdut.good)=1.0 rise=1

* ----------------------------------------------------------------------------
* Quiet window: rail and VIN current
* ----------------------------------------------------------------------------

meas tran vrail avg v(xdut.rail) from=750u to=795u
meas tran ivin avg i(vvin) from=750u to=795u
let iq_ua = -ivin * 1e6

* ----------------------------------------------------------------------------
* Full-scale step at 800 us, code -16 to +15: settle to 1/4 LSB
* ----------------------------------------------------------------------------

meas tran fb_final find v(fb) at=899u
let window = (time gt 800u) * (time lt 899u)
let outside = abs(v(fb) - fb_final) gt 0.25 * 1.2 / 666
let settle_us = (vecmax(time * window * outside) - 800u) * 1e6

* The ratio walk below changes the current plot
echo "forced_ok = $&forced_ok"
echo "iq_ua = $&iq_ua"
echo "settle_us = $&settle_us"

* ----------------------------------------------------------------------------
* Ratio of every code, sampled at the end of each slot
* ----------------------------------------------------------------------------

linearize v(fb) v(vout)
let ratio_err_pct = 0
let ratio18_err_pct = 0
let k = 0
while k < 64
  let index = floor((walk + (k + 1) * slot - 0.5u) / 0.1u + 0.5)
  let code = k - 16
  if k > 31
    let code = k - 48
  end
  let ratio = v(fb)[index] / v(vout)[index]
  if k < 32
    let error = abs(ratio / ((332 - code) / 666) - 1) * 100
    if error > ratio_err_pct
      let ratio_err_pct = error
    end
  else
    let error = abs(ratio / ((221 - code) / 666) - 1) * 100
    if error > ratio18_err_pct
      let ratio18_err_pct = error
    end
  end
  let k = k + 1
end

echo "ratio_err_pct = $&ratio_err_pct"
echo "ratio18_err_pct = $&ratio18_err_pct"

.endc
.end
