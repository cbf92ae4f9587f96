* sense.sp    replica current and tail boost over the load range
.include spice/belay_rail.spice
.include benches/sources.inc
.param iload=10u

* Electronic load, 1 V per A, which stops sinking below about 50 mV
vset   iset     0        {iload}
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)

* The top level wired by hand, with ammeters in ISENSE and TAIL
xbuf   vin 0 ibias vref fb tail vg vr                  ecm_buffer
xabl   vin 0 isense_abl tail_abl                       abl_mirror
xpass  vin vout vg vr isense                           pass_array
xfb    vin vddl 0 vout fb fbn sel18
+      trim4 trim3 trim2 trim1 trim0                   fb_ladder
xcmp   vddl 0 fbn target sample cmp_clk cmp_out        trim_comparator
xroute vin 0 fb vg vr tail isense                      belay_routes
vi55   isense   isense_abl  0
vitv   tail_abl tail        0

* Operating-point start
.include benches/start_wired.inc

.control
foreach load 10u 100u 1m 5m 20m
  alterparam iload = $load
  reset
  op
  let i55 = abs(i(vi55))
  let iv  = abs(i(vitv))
  let ratio = i55*2000/$load
  let boost = iv/i55
  echo "sense_ratio_$load = $&ratio"
  echo "tail_boost_$load = $&boost"
  echo "vout_$load = $&v(vout)"
end
.endc
.end
