* stab.sp    both loop gains, each probed with the other loop closed
.include spice/belay_rail.spice
.include benches/sources.inc
.param iload=20m

* Electronic load, 1 V per A, which stops sinking below about 50 mV
vset   iset     0        {iload}
bload  vout     0        i = v(iset)*tanh(v(vout)/50m)

* The top level wired by hand, broken at FB and ISENSE. The driving side
* keeps the net name, the load side is *_brk.
xbuf   vin 0 ibias vref fb_brk tail vg vr              ecm_buffer
xabl   vin 0 isense_brk tail                           abl_mirror
xpass  vin vout vg vr isense                           pass_array
xfb    vin vddl 0 vout fb fbn sel18
+      trim4 trim3 trim2 trim1 trim0                   fb_ladder
xcmp   vddl 0 fbn target sample cmp_clk cmp_out        trim_comparator
xroute vin 0 fb_brk vg vr tail isense_brk              belay_routes

* Operating-point start
.include benches/start_wired.inc

* Tian probes
vinj_main  fb      fb_brk      dc 0 ac 0
iinj_main  0       fb          dc 0 ac 0
vinj_bias  isense  isense_brk  dc 0 ac 0
iinj_bias  0       isense      dc 0 ac 0

.control
set wr_singlescale
unset wr_vecnames
save v(fb) i(vinj_main) v(isense) i(vinj_bias) v(vg) v(fb_brk)
shell rm -f main_loop.txt bias_loop.txt stage1_gain.txt

* Main loop
alter vinj_main acmag=1
ac dec 40 1 1g
set run1 = $curplot
alter vinj_main acmag=0
alter iinj_main acmag=1
ac dec 40 1 1g
set run2 = $curplot
alter iinj_main acmag=0
wrdata main_loop.txt {$run1}.v(fb) {$run1}.i(vinj_main) {$run2}.v(fb) {$run2}.i(vinj_main)

* First stage, FB to VG with both loops closed
wrdata stage1_gain.txt {$run1}.v(vg) {$run1}.v(fb_brk)

* Bias loop
alter vinj_bias acmag=1
ac dec 40 1 1g
set run3 = $curplot
alter vinj_bias acmag=0
alter iinj_bias acmag=1
ac dec 40 1 1g
set run4 = $curplot
alter iinj_bias acmag=0
wrdata bias_loop.txt {$run3}.v(isense) {$run3}.i(vinj_bias) {$run4}.v(isense) {$run4}.i(vinj_bias)
.endc
.end
