* core.sp    drawn core driving the pass devices as a unity-gain follower
.include spice/belay_rail.spice
.param iload=1m esr=0.1

* Supplies, reference and bias
vsup   vin      0        {vdd}
vrf    vref     0        0.6
ibias  ibias    0        250n

* Core, with FB on the output
xbuf   vin 0 ibias vref vout tail vg vr                 ecm_buffer
xabl   vin 0 isense tail                                abl_mirror
xroute vin 0 vout vg vr tail isense                     belay_routes

* Pass devices at the sizes of pass_array, without its dummies
.subckt pass_load VIN VOUT VG VR ISENSE
xmp    VOUT     VG       VIN      VIN      sg13_hv_pmos w=3600u l=0.5u ng=2000 m=1
xm50   VG       VG       VIN      VIN      sg13_hv_pmos w=1.8u l=0.5u ng=1 m=1
xm50r  VR       VR       VIN      VIN      sg13_hv_pmos w=1.8u l=0.5u ng=1 m=1
xm55   ISENSE   VR       VIN      VIN      sg13_hv_pmos w=1.8u l=0.5u ng=1 m=1
cgate  VG       VIN      400f
cout_w VOUT     VIN      1p
.ends pass_load
xpass  vin vout vg vr isense                            pass_load

* Load and output capacitor
iload  vout     0        {iload}
cout   vout     vesr     470n
resr   vesr     0        {esr}

* The output starts 100 mV low, so that the beta pair leaves any
* metastable point of the operating point before the offset is read.
.ic v(vout)=0.5

.control
save v(vout)
tran 20n 300u
meas tran vend avg v(vout) from=250u to=300u
meas tran vdrift pp v(vout) from=280u to=300u
let offset_mv = abs(vend - 0.6)*1e3
let drift_mv = vdrift*1e3
print offset_mv drift_mv
.endc
.end
