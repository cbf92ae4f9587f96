* ----------------------------------------------------------------------------
* fixture.inc    belay_rail on the bench sources
* ----------------------------------------------------------------------------

.include spice/belay_rail.spice
.include benches/sources.inc

xdut   vin vout 0 vddl ibias vref sel18 target sample cmp_clk cmp_out
+      trim4 trim3 trim2 trim1 trim0 belay_rail
