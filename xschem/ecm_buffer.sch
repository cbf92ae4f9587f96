v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ecm_buffer.sch    enhanced current-mirror buffer and VR drive} -400 -1000 0 0 0.5 0.5 {}
T {Bias} -400 -880 0 0 0.4 0.4 {}
T {Input pair and beta-ratio load} 400 -880 0 0 0.4 0.4 {}
T {Gate and replica drive} 1300 -880 0 0 0.4 0.4 {}
T {Light-load shunts} 2200 -880 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=GND}
C {iopin.sym} -400 -740 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=FB}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=TAIL}
C {iopin.sym} -400 -620 0 0 {name=p7 lab=VG}
C {iopin.sym} -400 -590 0 0 {name=p8 lab=VR}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=MB0 l=8u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -280 -400 0 1 {name=l2 lab=VIN}
C {lab_pin.sym} -320 -400 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -280 -370 0 1 {name=l4 lab=IBIAS}
T {250 nA reference diode, long L for mirror accuracy} -440 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -200 0 0 {name=MB1 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} -280 -200 0 1 {name=l6 lab=VIN}
C {lab_pin.sym} -320 -200 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} -280 -170 0 1 {name=l8 lab=TAIL}
T {fixed tail Ib = 1 uA (4:1), sets the light-load tail, and
so how fast the tail grows at a load step. It also dilutes
the boost, which lowers the bias-loop gain at mid load.} -440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -600 0 0 {name=M1 l=1.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 520 -600 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 480 -600 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 520 -570 0 1 {name=l12 lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=M2 l=1.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 820 -600 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 780 -600 0 0 {name=l15 lab=FB}
C {lab_pin.sym} 820 -570 0 1 {name=l16 lab=B}
T {60 um2 each for offset, moderate inversion at 20 mA
keeps the bias-loop gain below 0.9} 400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -350 0 0 {name=MNA l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=l17 lab=A}
C {lab_pin.sym} 480 -350 0 0 {name=l18 lab=A}
C {lab_pin.sym} 520 -350 0 1 {name=l19 lab=GND}
C {lab_pin.sym} 520 -320 0 1 {name=l20 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -350 0 0 {name=MNB l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -380 0 1 {name=l21 lab=B}
C {lab_pin.sym} 780 -350 0 0 {name=l22 lab=B}
C {lab_pin.sym} 820 -350 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 820 -320 0 1 {name=l24 lab=GND}
T {diode loads, 40 um2 so the beta pair cannot latch at 4 sigma} 400 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=MXA l=2u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l25 lab=A}
C {lab_pin.sym} 480 -150 0 0 {name=l26 lab=B}
C {lab_pin.sym} 520 -150 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 520 -120 0 1 {name=l28 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 0 {name=MXB l=2u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l29 lab=B}
C {lab_pin.sym} 780 -150 0 0 {name=l30 lab=A}
C {lab_pin.sym} 820 -150 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 820 -120 0 1 {name=l32 lab=GND}
T {cross-coupled, beta = 0.75: gain boost 7,
lower beta lost regulation, higher lost mid-load margin} 400 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -350 0 0 {name=MD l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -380 0 1 {name=l33 lab=DG}
C {lab_pin.sym} 1380 -350 0 0 {name=l34 lab=B}
C {lab_pin.sym} 1420 -350 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 1420 -320 0 1 {name=l36 lab=GND}
T {gate pull-down, K = 2 x MNB} 1300 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -350 0 0 {name=MDR l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -380 0 1 {name=l37 lab=DR}
C {lab_pin.sym} 1680 -350 0 0 {name=l38 lab=B}
C {lab_pin.sym} 1720 -350 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 1720 -320 0 1 {name=l40 lab=GND}
T {replica pull-down, equal to MD} 1600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -150 0 0 {name=MU l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l41 lab=DU}
C {lab_pin.sym} 1380 -150 0 0 {name=l42 lab=A}
C {lab_pin.sym} 1420 -150 0 1 {name=l43 lab=GND}
C {lab_pin.sym} 1420 -120 0 1 {name=l44 lab=GND}
T {active pull-up sense, K = 2 x MNA} 1300 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -650 0 0 {name=MPU l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -680 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 1420 -650 0 1 {name=l46 lab=VIN}
C {lab_pin.sym} 1380 -650 0 0 {name=l47 lab=PU}
C {lab_pin.sym} 1420 -620 0 1 {name=l48 lab=PU}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -650 0 0 {name=MPG l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -680 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 1720 -650 0 1 {name=l50 lab=VIN}
C {lab_pin.sym} 1680 -650 0 0 {name=l51 lab=PU}
C {lab_pin.sym} 1720 -620 0 1 {name=l52 lab=VG}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -650 0 0 {name=MPR l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -680 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 2020 -650 0 1 {name=l54 lab=VIN}
C {lab_pin.sym} 1980 -650 0 0 {name=l55 lab=PU}
C {lab_pin.sym} 2020 -620 0 1 {name=l56 lab=VR}
T {1:1:1 pull-up mirror into VG and VR,
same drive on both nodes keeps VR on VG when slewing} 1300 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -650 0 0 {name=MLG l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -680 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 2320 -650 0 1 {name=l58 lab=VIN}
C {lab_pin.sym} 2280 -650 0 0 {name=l59 lab=IBIAS}
C {lab_pin.sym} 2320 -620 0 1 {name=l60 lab=YG}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -450 0 0 {name=MXG l=0.5u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -480 0 1 {name=l61 lab=YG}
C {lab_pin.sym} 2320 -450 0 1 {name=l62 lab=VIN}
C {lab_pin.sym} 2280 -450 0 0 {name=l63 lab=VG}
C {lab_pin.sym} 2320 -420 0 1 {name=l64 lab=VG}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -650 0 0 {name=MLR l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -680 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 2620 -650 0 1 {name=l66 lab=VIN}
C {lab_pin.sym} 2580 -650 0 0 {name=l67 lab=IBIAS}
C {lab_pin.sym} 2620 -620 0 1 {name=l68 lab=YR}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -450 0 0 {name=MXR l=0.5u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -480 0 1 {name=l69 lab=YR}
C {lab_pin.sym} 2620 -450 0 1 {name=l70 lab=VIN}
C {lab_pin.sym} 2580 -450 0 0 {name=l71 lab=VR}
C {lab_pin.sym} 2620 -420 0 1 {name=l72 lab=VR}
T {Shunt diodes of 5 x M50 set the gate pole at 10 uA. The
100 nA limiters (50 nA left 52 degrees at 10 uA) cut them out
above about 200 uA, because a shunt current at VR adds to the
bias-loop gain.} 2200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -350 0 0 {name=CVR model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -380 0 1 {name=l73 lab=VR}
C {lab_pin.sym} 2000 -320 0 1 {name=l74 lab=GND}
T {0.22 pF on VR rolls off the bias loop above a few MHz,
where the delayed pull-up left it near 0 dB. More
slows VR, and so the tail, at a load step.} 1900 -290 0 0 0.2 0.2 {}
T {Pull-down cascodes and their bias} 1300 20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=MCG l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l75 lab=VG}
C {lab_pin.sym} 1380 150 0 0 {name=l76 lab=CB}
C {lab_pin.sym} 1420 150 0 1 {name=l77 lab=GND}
C {lab_pin.sym} 1420 180 0 1 {name=l78 lab=DG}
T {cascode of MD, takes VG at VIN off its drain.
Fingers shared with MD, in triode at 2.0 V, ss, -40 C.} 1300 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 150 0 0 {name=MCR l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l79 lab=VR}
C {lab_pin.sym} 1680 150 0 0 {name=l80 lab=CB}
C {lab_pin.sym} 1720 150 0 1 {name=l81 lab=GND}
C {lab_pin.sym} 1720 180 0 1 {name=l82 lab=DR}
T {cascode of MDR, equal to MCG} 1600 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 150 0 0 {name=MCU l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l83 lab=PU}
C {lab_pin.sym} 1980 150 0 0 {name=l84 lab=CB}
C {lab_pin.sym} 2020 150 0 1 {name=l85 lab=GND}
C {lab_pin.sym} 2020 180 0 1 {name=l86 lab=DU}
T {cascode of MU, equal to MCG, so MU and MD
keep equal drain voltages} 1900 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 150 0 0 {name=MBC l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 120 0 1 {name=l87 lab=VIN}
C {lab_pin.sym} 2320 150 0 1 {name=l88 lab=VIN}
C {lab_pin.sym} 2280 150 0 0 {name=l89 lab=IBIAS}
C {lab_pin.sym} 2320 180 0 1 {name=l90 lab=CB}
T {100 nA from the reference, as MLG} 2200 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 150 0 0 {name=MNC1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 120 0 1 {name=l91 lab=CB}
C {lab_pin.sym} 2580 150 0 0 {name=l92 lab=CB}
C {lab_pin.sym} 2620 150 0 1 {name=l93 lab=GND}
C {lab_pin.sym} 2620 180 0 1 {name=l94 lab=CM}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 150 0 0 {name=MNC2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 120 0 1 {name=l95 lab=CM}
C {lab_pin.sym} 2880 150 0 0 {name=l96 lab=CM}
C {lab_pin.sym} 2920 150 0 1 {name=l97 lab=GND}
C {lab_pin.sym} 2920 180 0 1 {name=l98 lab=CL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 150 0 0 {name=MNC3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 120 0 1 {name=l99 lab=CL}
C {lab_pin.sym} 3180 150 0 0 {name=l100 lab=CL}
C {lab_pin.sym} 3220 150 0 1 {name=l101 lab=GND}
C {lab_pin.sym} 3220 180 0 1 {name=l102 lab=GND}
T {Three diodes of 1/4 hold CB near 2.1 V at ff, 105 C,
so the cascodes see VIN - CB under 1.6 V, and near 2.9 V
at ss, -40 C, 3.6 V, which leaves MD under 2.1 V. MBC runs
into VIN at 2.0 V input, where CB near VIN keeps MD out of
triode. The third diode puts MD and MU drains near 1.5 V
at typ, which keeps part of the pull-down gain they had
from channel-length modulation.} 2500 210 0 0 0.2 0.2 {}
