v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {abl_mirror.sch    adaptive-bias current mirror into the tail} -400 -900 0 0 0.5 0.5 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=GND}
C {iopin.sym} -400 -740 0 0 {name=p3 lab=ISENSE}
C {iopin.sym} -400 -710 0 0 {name=p4 lab=TAIL}
T {NMOS 1:1 copy of the replica current} -100 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=SN}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=SN}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=GND}
T {diode, saturated from 5 nA to 25 uA} -100 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=PN}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=SN}
C {lab_pin.sym} 320 -400 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 320 -370 0 1 {name=l8 lab=GND}
T {matched to MN1} 200 -340 0 0 0.2 0.2 {}
T {Fingered PMOS 2.5:1 mirror sourcing Iv into the tail} 600 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MPD l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 720 -400 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 680 -400 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 720 -370 0 1 {name=l12 lab=PD}
T {2 fingers of 2 um, centre of the array} 600 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MPV l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 1020 -400 0 1 {name=l14 lab=VIN}
C {lab_pin.sym} 980 -400 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 1020 -370 0 1 {name=l16 lab=TAIL}
T {2 of the 5 output fingers, behind the filter} 900 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MPW l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 1320 -400 0 1 {name=l30 lab=VIN}
C {lab_pin.sym} 1280 -400 0 0 {name=l31 lab=PD}
C {lab_pin.sym} 1320 -370 0 1 {name=l32 lab=TAIL}
T {3 direct fingers, so the tail still jumps at a load step} 1200 -340 0 0 0.2 0.2 {}
T {Cascodes against VIN across the sense devices} -100 -250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MCS l=0.5u w=1.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=ISENSE}
C {lab_pin.sym} 20 -100 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} -20 -100 0 0 {name=l19 lab=GND}
C {lab_pin.sym} 20 -70 0 1 {name=l20 lab=SN}
T {gate on GND and body on VIN hold ISENSE near 1 V
while VR sits at VIN, so M55 stays under 2.7 V.
One unit finger, the size of M55.} -100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MCN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l21 lab=PD}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 420 -100 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 420 -70 0 1 {name=l24 lab=PN}
T {gate on TAIL (about 1.3 V) holds PN below 1.6 V
while MPD pulls PD to VIN. 4/1 leaves MN2 0.47 V
at 2.0 V, ss, -40 C and 20 mA on the 1.8 V range.} 300 -40 0 0 0.2 0.2 {}
T {Filter between the sense diode and the filtered fingers} 1700 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1800 -400 0 0 {name=RF1 w=0.5e-6 l=34e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -430 0 1 {name=l25 lab=PD}
C {lab_pin.sym} 1800 -370 0 1 {name=l26 lab=PR}
C {sg13g2_pr/rhigh.sym} 2000 -400 0 0 {name=RF2 w=0.5e-6 l=34e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -430 0 1 {name=l27 lab=PR}
C {lab_pin.sym} 2000 -370 0 1 {name=l28 lab=PG}
T {2 x 100 kOhm and 1.7 pF: a pole near 0.46 MHz,
so the bias loop above the main crossover keeps
only the direct 3/5 of its gain. A filter on all
five fingers raised the typical undershoot to 80 mV.
1.2 pF left 5.9 dB of gain margin in fast samples
at 1 mA, 2.4 pF 63 mV of undershoot at the fast corner.} 1700 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -400 0 0 {name=CF model=cap_cmim w=34e-6 l=34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -430 0 1 {name=l33 lab=PG}
C {lab_pin.sym} 2300 -370 0 1 {name=l34 lab=VIN}
T {bottom plate on VIN} 2200 -340 0 0 0.2 0.2 {}
