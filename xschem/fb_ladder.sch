v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -900 -1720 3800 -1720 {}
T {fb_ladder.sch    feedback string, tap selector and trim shifters} -900 -1700 0 0 0.5 0.5 {}
L 4 -900 -1650 3800 -1650 {}
C {iopin.sym} -800 -1400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -800 -1360 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -800 -1320 0 0 {name=p3 lab=GND}
C {iopin.sym} -800 -1280 0 0 {name=p4 lab=VOUT}
C {iopin.sym} -800 -1240 0 0 {name=p5 lab=FB}
C {iopin.sym} -800 -1200 0 0 {name=p6 lab=FBN}
C {ipin.sym} -800 -1160 0 0 {name=p7 lab=SEL18}
C {ipin.sym} -800 -1120 0 0 {name=p8 lab=TRIM[4]}
C {ipin.sym} -800 -1080 0 0 {name=p9 lab=TRIM[3]}
C {ipin.sym} -800 -1040 0 0 {name=p10 lab=TRIM[2]}
C {ipin.sym} -800 -1000 0 0 {name=p11 lab=TRIM[1]}
C {ipin.sym} -800 -960 0 0 {name=p12 lab=TRIM[0]}

L 4 -100 -1560 3800 -1560 {}
T {String and feed-forward capacitor} -100 -1600 0 0 0.4 0.4 {}
L 4 -100 -1540 3800 -1540 {}
C {sg13g2_pr/rhigh.sym} 1600 -1300 0 0 {name=RTOP w=2u l=970.79u model=rhigh body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2800 -1300 0 0 {name=RMID w=2u l=270.52u model=rhigh body=GND spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3400 -1300 0 0 {name=RBOT w=2u l=696.775u model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -1330 0 1 {name=lRTOP_p sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1600 -1270 0 1 {name=lRTOP_m sig_type=std_logic lab=tap[379]}
C {lab_pin.sym} 2800 -1330 0 1 {name=lRMID_p sig_type=std_logic lab=tap[317]}
C {lab_pin.sym} 2800 -1270 0 1 {name=lRMID_m sig_type=std_logic lab=tap[237]}
C {lab_pin.sym} 3400 -1330 0 1 {name=lRBOT_p sig_type=std_logic lab=tap[206]}
C {lab_pin.sym} 3400 -1270 0 1 {name=lRBOT_m sig_type=std_logic lab=GND}
T {Merged runs of 287, 80 and 206 units. Each is
0.113u per merged joint longer than its units,
the length of one pair of heads (80 Ohm), so that
it matches them at typ. The kit's PCell allows 1 mm.} 1580 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1900 -1300 0 0 {name=RS[379:334] w=2u l=3.27u model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -1330 0 1 {name=lRSU_p sig_type=std_logic lab=tap[379:334]}
C {lab_pin.sym} 1900 -1270 0 1 {name=lRSU_m sig_type=std_logic lab=tap[378:333]}
C {sg13g2_pr/rhigh.sym} 2200 -1300 0 0 {name=RHALF[1:0] w=2u l=1.635u model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -1330 0 1 {name=lRHALF_p sig_type=std_logic lab=tap[333],FBN}
C {lab_pin.sym} 2200 -1270 0 1 {name=lRHALF_m sig_type=std_logic lab=FBN,tap[332]}
T {FBN half a unit below the middle. The
search keeps the highest code whose output
is below the comparator's threshold, so the
threshold sits half a step above 1.2 V and
the kept code is the one nearest 1.2 V.} 2180 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2500 -1300 0 0 {name=RS[332:318] w=2u l=3.27u model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -1330 0 1 {name=lRSL_p sig_type=std_logic lab=tap[332:318]}
C {lab_pin.sym} 2500 -1270 0 1 {name=lRSL_m sig_type=std_logic lab=tap[331:317]}
C {sg13g2_pr/rhigh.sym} 3100 -1300 0 0 {name=RS[237:207] w=2u l=3.27u model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -1330 0 1 {name=lRSR_p sig_type=std_logic lab=tap[237:207]}
C {lab_pin.sym} 3100 -1270 0 1 {name=lRSR_m sig_type=std_logic lab=tap[236:206]}
T {tap[k] sits k units above GND. Units of
2.4 kOhm only where a selector picks a tap,
and 31 more above the 1.2 V window, so that
FBN has equal unit and merged lengths on
both sides. The kit's mismatch draws have a
mean of one sigma, which raises a unit more
than a long device.} 2780 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 -1300 0 0 {name=CFF model=cap_cmim w=54.5u l=54.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -1330 0 1 {name=lCFF_p sig_type=std_logic lab=FB}
C {lab_pin.sym} 300 -1270 0 1 {name=lCFF_m sig_type=std_logic lab=VOUT}
T {4.5 pF. Well above the 0.5 pF that cancels the FB pole:
the lead keeps the main loop fast on the 1.8 V range
and shunts the tail's coupling into FB. 4.5 pF rather
than 3 pF gives 4 degrees more at 1 mA. Top plate on FB.} 240 -1220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 -1300 0 0 {name=CW_FB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 -1330 0 1 {name=lCW_FB_p sig_type=std_logic lab=FB}
C {lab_pin.sym} 600 -1270 0 1 {name=lCW_FB_m sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 800 -1300 0 0 {name=CW_FBN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -1330 0 1 {name=lCW_FBN_p sig_type=std_logic lab=FBN}
C {lab_pin.sym} 800 -1270 0 1 {name=lCW_FBN_m sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1000 -1300 0 0 {name=CW_TREE[1:0] model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -1330 0 1 {name=lCW_TREE_p sig_type=std_logic lab=tree12_4,tree18_4}
C {lab_pin.sym} 1000 -1270 0 1 {name=lCW_TREE_m sig_type=std_logic lab=GND}
T {Wire estimates: FB route to the
error amplifier, FBN route to the
trim comparator, selector roots.} 940 -1220 0 0 0.25 0.25 {}

L 4 -100 -1060 3800 -1060 {}
T {Tap selector, 1.2 V range: FB = tap(332 - code)} -100 -1100 0 0 0.4 0.4 {}
T {The untrimmed taps sit one unit below a third and a half of the string. The
amplifier needs -0.3 % to -1.8 % of offset from 10 uA to 20 mA, so the raised output
centres that window. FBN is a separate node half a unit below tap[333].} 1800 -1120 0 0 0.25 0.25 {}
L 4 -100 -1040 3800 -1040 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -900 0 0 {name=MA0L[0:15] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=lMA0L_d sig_type=std_logic lab=tree12_0[0:15]}
C {lab_pin.sym} -20 -900 0 0 {name=lMA0L_g sig_type=std_logic lab=code_b[0]}
C {lab_pin.sym} 20 -870 0 1 {name=lMA0L_s sig_type=std_logic lab=tap[348:318:2]}
C {lab_pin.sym} 20 -900 0 1 {name=lMA0L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -900 0 0 {name=MA0H[0:15] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=lMA0H_d sig_type=std_logic lab=tree12_0[0:15]}
C {lab_pin.sym} 380 -900 0 0 {name=lMA0H_g sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 420 -870 0 1 {name=lMA0H_s sig_type=std_logic lab=tap[347:317:2]}
C {lab_pin.sym} 420 -900 0 1 {name=lMA0H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -900 0 0 {name=MA1L[0:7] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -930 0 1 {name=lMA1L_d sig_type=std_logic lab=tree12_1[0:7]}
C {lab_pin.sym} 780 -900 0 0 {name=lMA1L_g sig_type=std_logic lab=code_b[1]}
C {lab_pin.sym} 820 -870 0 1 {name=lMA1L_s sig_type=std_logic lab=tree12_0[0:14:2]}
C {lab_pin.sym} 820 -900 0 1 {name=lMA1L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -900 0 0 {name=MA1H[0:7] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=lMA1H_d sig_type=std_logic lab=tree12_1[0:7]}
C {lab_pin.sym} 1180 -900 0 0 {name=lMA1H_g sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 1220 -870 0 1 {name=lMA1H_s sig_type=std_logic lab=tree12_0[1:15:2]}
C {lab_pin.sym} 1220 -900 0 1 {name=lMA1H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -900 0 0 {name=MA2L[0:3] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 1 {name=lMA2L_d sig_type=std_logic lab=tree12_2[0:3]}
C {lab_pin.sym} 1580 -900 0 0 {name=lMA2L_g sig_type=std_logic lab=code_b[2]}
C {lab_pin.sym} 1620 -870 0 1 {name=lMA2L_s sig_type=std_logic lab=tree12_1[0:6:2]}
C {lab_pin.sym} 1620 -900 0 1 {name=lMA2L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -900 0 0 {name=MA2H[0:3] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -930 0 1 {name=lMA2H_d sig_type=std_logic lab=tree12_2[0:3]}
C {lab_pin.sym} 1980 -900 0 0 {name=lMA2H_g sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 2020 -870 0 1 {name=lMA2H_s sig_type=std_logic lab=tree12_1[1:7:2]}
C {lab_pin.sym} 2020 -900 0 1 {name=lMA2H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -900 0 0 {name=MA3L[0:1] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 1 {name=lMA3L_d sig_type=std_logic lab=tree12_3[0:1]}
C {lab_pin.sym} 2380 -900 0 0 {name=lMA3L_g sig_type=std_logic lab=code_b[3]}
C {lab_pin.sym} 2420 -870 0 1 {name=lMA3L_s sig_type=std_logic lab=tree12_2[0:2:2]}
C {lab_pin.sym} 2420 -900 0 1 {name=lMA3L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -900 0 0 {name=MA3H[0:1] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -930 0 1 {name=lMA3H_d sig_type=std_logic lab=tree12_3[0:1]}
C {lab_pin.sym} 2780 -900 0 0 {name=lMA3H_g sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 2820 -870 0 1 {name=lMA3H_s sig_type=std_logic lab=tree12_2[1:3:2]}
C {lab_pin.sym} 2820 -900 0 1 {name=lMA3H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -900 0 0 {name=MA4L l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -930 0 1 {name=lMA4L_d sig_type=std_logic lab=tree12_4}
C {lab_pin.sym} 3180 -900 0 0 {name=lMA4L_g sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 3220 -870 0 1 {name=lMA4L_s sig_type=std_logic lab=tree12_3[0]}
C {lab_pin.sym} 3220 -900 0 1 {name=lMA4L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -700 0 0 {name=MA4H l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -730 0 1 {name=lMA4H_d sig_type=std_logic lab=tree12_4}
C {lab_pin.sym} 3180 -700 0 0 {name=lMA4H_g sig_type=std_logic lab=code_b[4]}
C {lab_pin.sym} 3220 -670 0 1 {name=lMA4H_s sig_type=std_logic lab=tree12_3[1]}
C {lab_pin.sym} 3220 -700 0 1 {name=lMA4H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -900 0 0 {name=MAR l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -930 0 1 {name=lMAR_d sig_type=std_logic lab=FB}
C {lab_pin.sym} 3580 -900 0 0 {name=lMAR_g sig_type=std_logic lab=code_b[5]}
C {lab_pin.sym} 3620 -870 0 1 {name=lMAR_s sig_type=std_logic lab=tree12_4}
C {lab_pin.sym} 3620 -900 0 1 {name=lMAR_b sig_type=std_logic lab=GND}
T {Every switch 1.2u/0.6u, long enough for the 3.3 V gate rating. Six in
series measure about 25 kOhm at ss, -40 C with the gates at 1.96 V, the
taps at 0.6 V. Wider switches load the rail with more gate charge at each
code step. Bit 4 is inverted: the upper half (code >= 0) is the default path.} 0 -800 0 0 0.25 0.25 {}

L 4 -100 -560 3800 -560 {}
T {Tap selector, 1.8 V range: FB = tap(221 - code)} -100 -600 0 0 0.4 0.4 {}
L 4 -100 -540 3800 -540 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MB0L[0:15] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=lMB0L_d sig_type=std_logic lab=tree18_0[0:15]}
C {lab_pin.sym} -20 -400 0 0 {name=lMB0L_g sig_type=std_logic lab=code_b[0]}
C {lab_pin.sym} 20 -370 0 1 {name=lMB0L_s sig_type=std_logic lab=tap[237:207:2]}
C {lab_pin.sym} 20 -400 0 1 {name=lMB0L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MB0H[0:15] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=lMB0H_d sig_type=std_logic lab=tree18_0[0:15]}
C {lab_pin.sym} 380 -400 0 0 {name=lMB0H_g sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 420 -370 0 1 {name=lMB0H_s sig_type=std_logic lab=tap[236:206:2]}
C {lab_pin.sym} 420 -400 0 1 {name=lMB0H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MB1L[0:7] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=lMB1L_d sig_type=std_logic lab=tree18_1[0:7]}
C {lab_pin.sym} 780 -400 0 0 {name=lMB1L_g sig_type=std_logic lab=code_b[1]}
C {lab_pin.sym} 820 -370 0 1 {name=lMB1L_s sig_type=std_logic lab=tree18_0[0:14:2]}
C {lab_pin.sym} 820 -400 0 1 {name=lMB1L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MB1H[0:7] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=lMB1H_d sig_type=std_logic lab=tree18_1[0:7]}
C {lab_pin.sym} 1180 -400 0 0 {name=lMB1H_g sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 1220 -370 0 1 {name=lMB1H_s sig_type=std_logic lab=tree18_0[1:15:2]}
C {lab_pin.sym} 1220 -400 0 1 {name=lMB1H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=MB2L[0:3] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=lMB2L_d sig_type=std_logic lab=tree18_2[0:3]}
C {lab_pin.sym} 1580 -400 0 0 {name=lMB2L_g sig_type=std_logic lab=code_b[2]}
C {lab_pin.sym} 1620 -370 0 1 {name=lMB2L_s sig_type=std_logic lab=tree18_1[0:6:2]}
C {lab_pin.sym} 1620 -400 0 1 {name=lMB2L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -400 0 0 {name=MB2H[0:3] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=lMB2H_d sig_type=std_logic lab=tree18_2[0:3]}
C {lab_pin.sym} 1980 -400 0 0 {name=lMB2H_g sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 2020 -370 0 1 {name=lMB2H_s sig_type=std_logic lab=tree18_1[1:7:2]}
C {lab_pin.sym} 2020 -400 0 1 {name=lMB2H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -400 0 0 {name=MB3L[0:1] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=lMB3L_d sig_type=std_logic lab=tree18_3[0:1]}
C {lab_pin.sym} 2380 -400 0 0 {name=lMB3L_g sig_type=std_logic lab=code_b[3]}
C {lab_pin.sym} 2420 -370 0 1 {name=lMB3L_s sig_type=std_logic lab=tree18_2[0:2:2]}
C {lab_pin.sym} 2420 -400 0 1 {name=lMB3L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -400 0 0 {name=MB3H[0:1] l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 1 {name=lMB3H_d sig_type=std_logic lab=tree18_3[0:1]}
C {lab_pin.sym} 2780 -400 0 0 {name=lMB3H_g sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 2820 -370 0 1 {name=lMB3H_s sig_type=std_logic lab=tree18_2[1:3:2]}
C {lab_pin.sym} 2820 -400 0 1 {name=lMB3H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -400 0 0 {name=MB4L l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 1 {name=lMB4L_d sig_type=std_logic lab=tree18_4}
C {lab_pin.sym} 3180 -400 0 0 {name=lMB4L_g sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 3220 -370 0 1 {name=lMB4L_s sig_type=std_logic lab=tree18_3[0]}
C {lab_pin.sym} 3220 -400 0 1 {name=lMB4L_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -200 0 0 {name=MB4H l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=lMB4H_d sig_type=std_logic lab=tree18_4}
C {lab_pin.sym} 3180 -200 0 0 {name=lMB4H_g sig_type=std_logic lab=code_b[4]}
C {lab_pin.sym} 3220 -170 0 1 {name=lMB4H_s sig_type=std_logic lab=tree18_3[1]}
C {lab_pin.sym} 3220 -200 0 1 {name=lMB4H_b sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -400 0 0 {name=MBR l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 1 {name=lMBR_d sig_type=std_logic lab=FB}
C {lab_pin.sym} 3580 -400 0 0 {name=lMBR_g sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 3620 -370 0 1 {name=lMBR_s sig_type=std_logic lab=tree18_4}
C {lab_pin.sym} 3620 -400 0 1 {name=lMBR_b sig_type=std_logic lab=GND}
T {Same tree as the 1.2 V range, one third lower on the string.} 0 -300 0 0 0.25 0.25 {}

L 4 -100 -60 3800 -60 {}
T {Level shifters: bit 5 is SEL18, bits 4 to 0 are TRIM} -100 -100 0 0 0.4 0.4 {}
L 4 -100 -40 3800 -40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP_INV[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l101 lab=VDDL}
C {lab_pin.sym} -20 100 0 0 {name=l102 lab=SEL18,TRIM[4:0]}
C {lab_pin.sym} 20 130 0 1 {name=l103 lab=in_b[5:0]}
C {lab_pin.sym} 20 100 0 1 {name=l104 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN_INV[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l105 lab=in_b[5:0]}
C {lab_pin.sym} -20 300 0 0 {name=l106 lab=SEL18,TRIM[4:0]}
C {lab_pin.sym} 20 330 0 1 {name=l107 lab=GND}
C {lab_pin.sym} 20 300 0 1 {name=l108 lab=GND}
T {minimum thin-oxide inverter on VDDL for the complement} -60 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=MP_SHA[5:0] l=2.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l109 lab=rail}
C {lab_pin.sym} 380 100 0 0 {name=l110 lab=sb[5:0]}
C {lab_pin.sym} 420 130 0 1 {name=l111 lab=sa[5:0]}
C {lab_pin.sym} 420 100 0 1 {name=l112 lab=rail}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 100 0 0 {name=MP_SHB[5:0] l=2.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l113 lab=rail}
C {lab_pin.sym} 780 100 0 0 {name=l114 lab=sa[5:0]}
C {lab_pin.sym} 820 130 0 1 {name=l115 lab=sb[5:0]}
C {lab_pin.sym} 820 100 0 1 {name=l116 lab=rail}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN_CASA[5:0] l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l221 lab=sb[5:0]}
C {lab_pin.sym} 380 200 0 0 {name=l222 lab=VDDL}
C {lab_pin.sym} 420 230 0 1 {name=l223 lab=casa[5:0]}
C {lab_pin.sym} 420 200 0 1 {name=l224 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN_CASB[5:0] l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l225 lab=sa[5:0]}
C {lab_pin.sym} 780 200 0 0 {name=l226 lab=VDDL}
C {lab_pin.sym} 820 230 0 1 {name=l227 lab=casb[5:0]}
C {lab_pin.sym} 820 200 0 1 {name=l228 lab=GND}
T {Cascodes on VDDL keep the latch swing off the input devices, which then
see at most VDDL and stay at 0.45u. With the input devices at 0.6u on the
latch nodes, the trim search stopped with a time step too small at its
first two-bit code step, at the typical and slow corners in both samples} 880 180 0 0 0.25 0.25 {}
T {Cross-coupled loads, weak so that 1.08 V on the pull-downs
wins at ss, -40 C. 0.3u/2.4u keeps the strength of 0.5u/4u
with a third of the gate area, which couples a falling
latch node into the released one.} 380 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN_SHA[5:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l117 lab=casa[5:0]}
C {lab_pin.sym} 380 300 0 0 {name=l118 lab=in_t[5:0]}
C {lab_pin.sym} 420 330 0 1 {name=l119 lab=GND}
C {lab_pin.sym} 420 300 0 1 {name=l120 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN_SHB[5:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l121 lab=casb[5:0]}
C {lab_pin.sym} 780 300 0 0 {name=l122 lab=in_b[5:0]}
C {lab_pin.sym} 820 330 0 1 {name=l123 lab=GND}
C {lab_pin.sym} 820 300 0 1 {name=l124 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN_FORCE[5:0] l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l125 lab=sa[5:0]}
C {lab_pin.sym} 1180 300 0 0 {name=l126 lab=bad}
C {lab_pin.sym} 1220 330 0 1 {name=l127 lab=GND}
C {lab_pin.sym} 1220 300 0 1 {name=l128 lab=GND}
T {Holds every bit at 0 while VDDL is absent,
whatever state the shifter came up in} 1140 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 460 0 0 {name=MN_KA[5:0] l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l197 lab=sa[5:0]}
C {lab_pin.sym} 380 460 0 0 {name=l198 lab=sb[5:0]}
C {lab_pin.sym} 420 490 0 1 {name=l199 lab=GND}
C {lab_pin.sym} 420 460 0 1 {name=l200 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 460 0 0 {name=MN_KB[5:0] l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l201 lab=sb[5:0]}
C {lab_pin.sym} 780 460 0 0 {name=l202 lab=sa[5:0]}
C {lab_pin.sym} 820 490 0 1 {name=l203 lab=GND}
C {lab_pin.sym} 820 460 0 1 {name=l204 lab=GND}
T {Keepers hold the low latch node while the other one falls. Released,
that node was kicked 0.68 V below GND at ss, -40 C by the load's gate
capacitance, which put 4.06 V across the loads and drivers. Each keeper
turns off with the falling node, so it never fights the input device} 880 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 100 0 0 {name=MP_BUF[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 70 0 1 {name=l185 lab=VDDL}
C {lab_pin.sym} 2880 100 0 0 {name=l186 lab=in_b[5:0]}
C {lab_pin.sym} 2920 130 0 1 {name=l187 lab=in_t[5:0]}
C {lab_pin.sym} 2920 100 0 1 {name=l188 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 300 0 0 {name=MN_BUF[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l189 lab=in_t[5:0]}
C {lab_pin.sym} 2880 300 0 0 {name=l190 lab=in_b[5:0]}
C {lab_pin.sym} 2920 330 0 1 {name=l191 lab=GND}
C {lab_pin.sym} 2920 300 0 1 {name=l192 lab=GND}
T {second minimum inverter, so that
the true input is an internal node} 2840 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 300 0 0 {name=MN_HOLD[5:0] l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l193 lab=in_t[5:0]}
C {lab_pin.sym} 3280 300 0 0 {name=l194 lab=bad}
C {lab_pin.sym} 3320 330 0 1 {name=l195 lab=GND}
C {lab_pin.sym} 3320 300 0 1 {name=l196 lab=GND}
T {Holds the true inputs low while the bits are forced. An input
that rose with VDDL fought MN_FORCE through the cross-coupled
load and drained the rail. This fight is fed from VDDL instead.
Sized as MN_FORCE, which is ample against a minimum VDDL inverter} 3240 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 100 0 0 {name=MP_DRV[5:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l129 lab=rail}
C {lab_pin.sym} 1580 100 0 0 {name=l130 lab=sb[5:0]}
C {lab_pin.sym} 1620 130 0 1 {name=l131 lab=code[5:0]}
C {lab_pin.sym} 1620 100 0 1 {name=l132 lab=rail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MN_DRV[5:0] l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l133 lab=code[5:0]}
C {lab_pin.sym} 1580 300 0 0 {name=l134 lab=sb[5:0]}
C {lab_pin.sym} 1620 330 0 1 {name=l135 lab=GND}
C {lab_pin.sym} 1620 300 0 1 {name=l136 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 100 0 0 {name=MP_DRVB[5:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l137 lab=rail}
C {lab_pin.sym} 1980 100 0 0 {name=l138 lab=sa[5:0]}
C {lab_pin.sym} 2020 130 0 1 {name=l139 lab=code_b[5:0]}
C {lab_pin.sym} 2020 100 0 1 {name=l140 lab=rail}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MN_DRVB[5:0] l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l141 lab=code_b[5:0]}
C {lab_pin.sym} 1980 300 0 0 {name=l142 lab=sa[5:0]}
C {lab_pin.sym} 2020 330 0 1 {name=l143 lab=GND}
C {lab_pin.sym} 2020 300 0 1 {name=l144 lab=GND}
T {code and code_b line drivers on the rail. Every device
that carries the rail is at least 0.6u (NMOS) or 0.5u
(PMOS) long, the lengths of the 3.3 V gate rating} 1560 360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=CW_CODE[5:0] model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l145 lab=code[5:0]}
C {lab_pin.sym} 2400 230 0 1 {name=l146 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2600 200 0 0 {name=CW_CODEB[5:0] model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 170 0 1 {name=l147 lab=code_b[5:0]}
C {lab_pin.sym} 2600 230 0 1 {name=l148 lab=GND}
T {code lines across both selectors} 2340 260 0 0 0.25 0.25 {}
L 4 -100 540 3800 540 {}
T {VDDL detector and local rail} -100 500 0 0 0.4 0.4 {}
L 4 -100 560 3800 560 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MP_FEED l=100u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l149 lab=VIN}
C {lab_pin.sym} -20 700 0 0 {name=l150 lab=clamp[0]}
C {lab_pin.sym} 20 730 0 1 {name=l151 lab=rail}
C {lab_pin.sym} 20 700 0 1 {name=l152 lab=VIN}
T {Gate one clamp diode above GND, so that the oxide sees at most
3.13 V, during the input ramp. About 180 nA into the rail at 3.3 V.
The rail recharges the code lines through this device after each
code step, and at 2.0 V input, with the gate lifted off GND, half
this width let FB settle too slowly for the ratio walk.} -60 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=MP_CLAMP[3:2] l=2.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l153 lab=rail,clamp[2]}
C {lab_pin.sym} 380 700 0 0 {name=l154 lab=clamp[1]}
C {lab_pin.sym} 420 730 0 1 {name=l155 lab=clamp[2],clamp[1]}
C {lab_pin.sym} 420 700 0 1 {name=l156 lab=rail,clamp[2]}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MP_CLAMP[1:0] l=5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l217 lab=clamp[1:0]}
C {lab_pin.sym} 580 700 0 0 {name=l218 lab=clamp[0],GND}
C {lab_pin.sym} 620 730 0 1 {name=l219 lab=clamp[0],GND}
C {lab_pin.sym} 620 700 0 1 {name=l220 lab=clamp[1:0]}
T {Three long diodes in own wells clamp the rail between 2.7 V (ff, 105 C)
and 3.1 V (ss, -40 C) at 3.6 V input, with or without VDDL. In moderate
inversion their drift with temperature partly cancels. Four short diodes
in weak inversion reached 3.39 V at ss, -40 C. The top diode is drawn as
two 2.5u devices on one gate, so that clamp[2] stays a node} 340 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=CRAIL model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 1 {name=l157 lab=rail}
C {lab_pin.sym} 800 730 0 1 {name=l158 lab=GND}
T {4 pF carries the code-line charge with half the dip of 2 pF} 740 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 700 0 0 {name=MP_DET l=300u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l159 lab=rail}
C {lab_pin.sym} 1180 700 0 0 {name=l160 lab=clamp[1]}
C {lab_pin.sym} 1220 730 0 1 {name=l161 lab=sense}
C {lab_pin.sym} 1220 700 0 1 {name=l162 lab=rail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MN_DET l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l163 lab=sense}
C {lab_pin.sym} 1180 900 0 0 {name=l164 lab=VDDL}
C {lab_pin.sym} 1220 930 0 1 {name=l165 lab=GND}
C {lab_pin.sym} 1220 900 0 1 {name=l166 lab=GND}
T {MN_DET is weak, so that sense falls once VDDL passes about 0.85 V.
Against a fixed pull-up the release followed the NMOS threshold,
0.38 V at ff, 105 C and 0.67 V at ss, -40 C. The pull-up is therefore
MP_DET, a 1/120 copy of the top clamp diode, plus MP_MIR, which
copies an NMOS biased at FB. That copy grows at the fast and hot
corners and vanishes at ss, -40 C, where MP_DET sets the threshold.
MP_DET is kept short, since a 2000u device on sense delayed the
release on a 2.4 V/ms ramp by up to 0.3 V} 1140 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MN_REF l=300u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l205 lab=mirror}
C {lab_pin.sym} 1180 1300 0 0 {name=l206 lab=FB}
C {lab_pin.sym} 1220 1330 0 1 {name=l207 lab=GND}
C {lab_pin.sym} 1220 1300 0 1 {name=l208 lab=GND}
T {Subthreshold at FB = 0.6 V, so that its current, and the
copy, grow with the NMOS current across the corners. Long
enough to stay within what the feed gives at 2.0 V input} 1140 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=MP_REF l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l209 lab=rail}
C {lab_pin.sym} 1580 1300 0 0 {name=l210 lab=mirror}
C {lab_pin.sym} 1620 1330 0 1 {name=l211 lab=mirror}
C {lab_pin.sym} 1620 1300 0 1 {name=l212 lab=rail}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1300 0 0 {name=MP_MIR l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l213 lab=rail}
C {lab_pin.sym} 1980 1300 0 0 {name=l214 lab=mirror}
C {lab_pin.sym} 2020 1330 0 1 {name=l215 lab=sense}
C {lab_pin.sym} 2020 1300 0 1 {name=l216 lab=rail}
T {copy of four times MN_REF into sense} 1940 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 700 0 0 {name=MP_S1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l167 lab=rail}
C {lab_pin.sym} 1580 700 0 0 {name=l168 lab=sense}
C {lab_pin.sym} 1620 730 0 1 {name=l169 lab=good}
C {lab_pin.sym} 1620 700 0 1 {name=l170 lab=rail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MN_S1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l171 lab=good}
C {lab_pin.sym} 1580 900 0 0 {name=l172 lab=sense}
C {lab_pin.sym} 1620 930 0 1 {name=l173 lab=GND}
C {lab_pin.sym} 1620 900 0 1 {name=l174 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 700 0 0 {name=MP_S2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l175 lab=rail}
C {lab_pin.sym} 1980 700 0 0 {name=l176 lab=good}
C {lab_pin.sym} 2020 730 0 1 {name=l177 lab=bad}
C {lab_pin.sym} 2020 700 0 1 {name=l178 lab=rail}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MN_S2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l179 lab=bad}
C {lab_pin.sym} 1980 900 0 0 {name=l180 lab=good}
C {lab_pin.sym} 2020 930 0 1 {name=l181 lab=GND}
C {lab_pin.sym} 2020 900 0 1 {name=l182 lab=GND}
T {two inverters square up the detector, the first one long
so that its crossover current stays below the rail feed} 1560 960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1100 0 0 {name=CSENSE model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 1 {name=l183 lab=rail}
C {lab_pin.sym} 1200 1130 0 1 {name=l184 lab=sense}
T {50 fF lifts sense with the rail at power-up, before the clamp
stack biases the pull-up. 0.2 pF slowed the release} 1140 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1100 0 0 {name=CGOOD model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 1 {name=lCGOOD_p sig_type=std_logic lab=good}
C {lab_pin.sym} 1800 1130 0 1 {name=lCGOOD_m sig_type=std_logic lab=GND}
T {20 fF gives good an edge that the simulator can follow.
Bare, it is driven by 0.3u by 20u devices and pulled by the
Miller charge of bad, and the slow start-up stopped there
with a time step of 1e-19 s. It delays the flip by ns} 1740 1160 0 0 0.25 0.25 {}
