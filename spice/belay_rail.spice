* ----------------------------------------------------------------------------
* belay_rail.spice    top level of the regulator hard block
* ----------------------------------------------------------------------------

.subckt belay_rail VIN VOUT GND VDDL IBIAS VREF SEL18 TARGET SAMPLE CMP_CLK CMP_OUT
+ TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* Error amplifier and gate drive
xbuf   VIN GND IBIAS VREF FB TAIL VG VR                 ecm_buffer
xabl   VIN GND ISENSE TAIL                              abl_mirror
xpass  VIN VOUT VG VR ISENSE                            pass_array

* Feedback ladder and trim comparator
xfb    VIN VDDL GND VOUT FB FBN SEL18
+      TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]          fb_ladder
xcmp   VDDL GND FBN TARGET SAMPLE CMP_CLK CMP_OUT       trim_comparator

* Routes between the blocks
xroute VIN GND FB VG VR TAIL ISENSE                     belay_routes

.ends belay_rail

* ----------------------------------------------------------------------------
* Route loads between blocks
* ----------------------------------------------------------------------------

* Estimates until the top level is drawn. They stay here, not in a leaf, so
* that drawing a leaf removes only its own wiring.
.subckt belay_routes VIN GND FB VG VR TAIL ISENSE
cvg    VG       VIN      100f
cvr    VR       GND      20f
ctail  TAIL     GND      40f
cfb    FB       GND      20f
csense ISENSE   GND      30f
.ends belay_routes
