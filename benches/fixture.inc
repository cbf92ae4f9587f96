* ----------------------------------------------------------------------------
* fixture.inc    belay_rail on the bench sources
* ----------------------------------------------------------------------------

.include spice/belay_rail.spice
.include benches/sources.inc

xdut   vin vout 0 vddl ibias vref sel18 target sample cmp_clk cmp_out
+      trim4 trim3 trim2 trim1 trim0 belay_rail

* Operating-point start
* The hold capacitors float while SAMPLE is low. The rhigh string turns every
* node NaN when Newton starts it from zero, so the output and FB start at
* their nominal values.
.nodeset v(xdut.xcmp.holdp)=0.6 v(xdut.xcmp.holdn)=0.6
.nodeset v(vout)={vnom} v(xdut.fb)=0.6
