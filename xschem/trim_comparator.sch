v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDL}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=SAMPLE}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=CLK}
C {opin.sym} -400 -360 0 0 {name=p7 lab=OUT}
T {trim_comparator.sch    sampled StrongARM comparator for the trim} -400 -900 0 0 0.2 0.2 {}
T {Sampling switches and hold capacitors} -400 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MSWPN
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -590 2 1 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -530 2 1 {name=l2 sig_type=std_logic lab=holdp}
C {lab_pin.sym} -20 -560 0 0 {name=l3 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 -560 2 1 {name=l4 sig_type=std_logic lab=GND}
T {n 0.2u and p 0.27u, so channel and overlap charges cancel at 0.6 V. Small for low hold leakage} 90 -580 0 0 0.2 0.2 {}
T {p wells on the inputs: a well on VDDL leaks out of the string tap while VDDL is absent} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MSWPP
l=0.13u
w=0.27u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 2 1 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -430 2 1 {name=l6 sig_type=std_logic lab=holdp}
C {lab_pin.sym} -20 -400 0 0 {name=l7 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 20 -400 2 1 {name=l8 sig_type=std_logic lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -560 0 0 {name=MSWNN
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -590 2 1 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 -530 2 1 {name=l10 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1180 -560 0 0 {name=l11 sig_type=std_logic lab=track}
C {lab_pin.sym} 1220 -560 2 1 {name=l12 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MSWNP
l=0.13u
w=0.27u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -370 2 1 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 -430 2 1 {name=l14 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1180 -400 0 0 {name=l15 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 1220 -400 2 1 {name=l16 sig_type=std_logic lab=INN}
C {sg13g2_pr/cap_cmim.sym} 0 -220 0 0 {name=CHOLDP
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -250 2 1 {name=l17 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 0 -190 2 1 {name=l18 sig_type=std_logic lab=GND}
T {1.0 pF, for 64 uV of kT/C noise and a slow leakage drift} 90 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -220 0 0 {name=CHOLDN
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -250 2 1 {name=l19 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1200 -190 2 1 {name=l20 sig_type=std_logic lab=GND}
T {StrongARM latch} -400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MPREA
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 2 1 {name=l21 sig_type=std_logic lab=outa}
C {lab_pin.sym} 20 30 2 1 {name=l22 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 60 0 0 {name=l23 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 60 2 1 {name=l24 sig_type=std_logic lab=VDDL}
T {4 um2 each, because the precharge devices still conduct while clki hands over to the tail. At 0.13 um long their mismatch made most of the comparator's offset} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 60 0 0 {name=MPREB
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 90 2 1 {name=l25 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 30 2 1 {name=l26 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 60 0 0 {name=l27 sig_type=std_logic lab=clki}
C {lab_pin.sym} 620 60 2 1 {name=l28 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=MPRESA
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 90 2 1 {name=l29 sig_type=std_logic lab=sidea}
C {lab_pin.sym} 1220 30 2 1 {name=l30 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 60 0 0 {name=l31 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1220 60 2 1 {name=l32 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=MPRESB
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 90 2 1 {name=l33 sig_type=std_logic lab=sideb}
C {lab_pin.sym} 1820 30 2 1 {name=l34 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1780 60 0 0 {name=l35 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1820 60 2 1 {name=l36 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MLPA
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 1 {name=l37 sig_type=std_logic lab=outa}
C {lab_pin.sym} 20 230 2 1 {name=l38 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 260 0 0 {name=l39 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 260 2 1 {name=l40 sig_type=std_logic lab=VDDL}
T {16 um2 for low latch offset} 90 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MLPB
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 290 2 1 {name=l41 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 230 2 1 {name=l42 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 260 0 0 {name=l43 sig_type=std_logic lab=outa}
C {lab_pin.sym} 620 260 2 1 {name=l44 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MLNA
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 2 1 {name=l45 sig_type=std_logic lab=outa}
C {lab_pin.sym} 20 490 2 1 {name=l46 sig_type=std_logic lab=sidea}
C {lab_pin.sym} -20 460 0 0 {name=l47 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 460 2 1 {name=l48 sig_type=std_logic lab=GND}
T {16 um2 for low latch offset} 90 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MLNB
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 2 1 {name=l49 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 490 2 1 {name=l50 sig_type=std_logic lab=sideb}
C {lab_pin.sym} 580 460 0 0 {name=l51 sig_type=std_logic lab=outa}
C {lab_pin.sym} 620 460 2 1 {name=l52 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MINP
l=4u
w=30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 2 1 {name=l53 sig_type=std_logic lab=sidea}
C {lab_pin.sym} 20 690 2 1 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 660 0 0 {name=l55 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 20 660 2 1 {name=l56 sig_type=std_logic lab=GND}
T {120 um2 each for 0.5 mV offset sigma. Wide and short for gain, so that the latch and precharge offsets stay below the pair's own. At 4u/30u they tripled it. Note that tunnelling at the precharged drain and source edges grows with the width. At the fast corner it charges each floating hold node by about 70 uV/us, which SAMPLE returns to FBN as a 1.7 mV kick} 90 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MINN
l=4u
w=30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 2 1 {name=l57 sig_type=std_logic lab=sideb}
C {lab_pin.sym} 620 690 2 1 {name=l58 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 660 0 0 {name=l59 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 620 660 2 1 {name=l60 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=MTAIL
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 830 2 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 890 2 1 {name=l62 sig_type=std_logic lab=GND}
C {lab_pin.sym} 280 860 0 0 {name=l63 sig_type=std_logic lab=clki}
C {lab_pin.sym} 320 860 2 1 {name=l64 sig_type=std_logic lab=GND}
T {minimum length, because longer lv NMOS leak more in this kit} 390 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 860 0 0 {name=MPRET
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 890 2 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 830 2 1 {name=l66 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 860 0 0 {name=l67 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1220 860 2 1 {name=l68 sig_type=std_logic lab=VDDL}
T {tail precharge, so the input gate charge is the same at every SAMPLE edge} 1290 840 0 0 0.2 0.2 {}
T {Switch drivers} -400 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MSAMPP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1130 2 1 {name=l69 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 1070 2 1 {name=l70 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1100 0 0 {name=l71 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 20 1100 2 1 {name=l72 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MSAMPN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 2 1 {name=l73 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 20 1290 2 1 {name=l74 sig_type=std_logic lab=GND}
C {lab_pin.sym} -20 1260 0 0 {name=l75 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 20 1260 2 1 {name=l76 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MSAMPP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1130 2 1 {name=l77 sig_type=std_logic lab=samp}
C {lab_pin.sym} 620 1070 2 1 {name=l78 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 1100 0 0 {name=l79 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 620 1100 2 1 {name=l80 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1260 0 0 {name=MSAMPN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1230 2 1 {name=l81 sig_type=std_logic lab=samp}
C {lab_pin.sym} 620 1290 2 1 {name=l82 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 1260 0 0 {name=l83 sig_type=std_logic lab=sampb}
C {lab_pin.sym} 620 1260 2 1 {name=l84 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MSAMPP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1130 2 1 {name=l85 sig_type=std_logic lab=sampd}
C {lab_pin.sym} 1220 1070 2 1 {name=l86 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 1100 0 0 {name=l87 sig_type=std_logic lab=samp}
C {lab_pin.sym} 1220 1100 2 1 {name=l88 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1260 0 0 {name=MSAMPN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1230 2 1 {name=l89 sig_type=std_logic lab=sampd}
C {lab_pin.sym} 1220 1290 2 1 {name=l90 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1260 0 0 {name=l91 sig_type=std_logic lab=samp}
C {lab_pin.sym} 1220 1260 2 1 {name=l92 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=MTRKP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1450 2 1 {name=l93 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 1390 2 1 {name=l94 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1420 0 0 {name=l95 sig_type=std_logic lab=sampd}
C {lab_pin.sym} 20 1420 2 1 {name=l96 sig_type=std_logic lab=VDDL}
T {track and trackb are driven from adjacent stages, so the n and p feedthrough cancel} 90 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=MTRKN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1550 2 1 {name=l97 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 1610 2 1 {name=l98 sig_type=std_logic lab=GND}
C {lab_pin.sym} -20 1580 0 0 {name=l99 sig_type=std_logic lab=sampd}
C {lab_pin.sym} 20 1580 2 1 {name=l100 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1420 0 0 {name=MTRKBP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1450 2 1 {name=l101 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 620 1390 2 1 {name=l102 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 1420 0 0 {name=l103 sig_type=std_logic lab=samp}
C {lab_pin.sym} 620 1420 2 1 {name=l104 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1580 0 0 {name=MTRKBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1550 2 1 {name=l105 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 620 1610 2 1 {name=l106 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 1580 0 0 {name=l107 sig_type=std_logic lab=samp}
C {lab_pin.sym} 620 1580 2 1 {name=l108 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1420 0 0 {name=MXCP1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1450 2 1 {name=l109 sig_type=std_logic lab=track}
C {lab_pin.sym} 1220 1390 2 1 {name=l110 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 1420 0 0 {name=l111 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 1220 1420 2 1 {name=l112 sig_type=std_logic lab=VDDL}
T {minimum cross-coupled pair aligns the track and trackb edges} 1290 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1580 0 0 {name=MXCN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1550 2 1 {name=l113 sig_type=std_logic lab=track}
C {lab_pin.sym} 1220 1610 2 1 {name=l114 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1580 0 0 {name=l115 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 1220 1580 2 1 {name=l116 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1420 0 0 {name=MXCP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1450 2 1 {name=l117 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 1820 1390 2 1 {name=l118 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1780 1420 0 0 {name=l119 sig_type=std_logic lab=track}
C {lab_pin.sym} 1820 1420 2 1 {name=l120 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1580 0 0 {name=MXCN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1550 2 1 {name=l121 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 1820 1610 2 1 {name=l122 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1780 1580 0 0 {name=l123 sig_type=std_logic lab=track}
C {lab_pin.sym} 1820 1580 2 1 {name=l124 sig_type=std_logic lab=GND}
T {Clock buffer and evaluation pulse} -400 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MCLKP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1850 2 1 {name=l125 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1790 2 1 {name=l126 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1820 0 0 {name=l127 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 1820 2 1 {name=l128 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MCLKN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1950 2 1 {name=l129 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 2010 2 1 {name=l130 sig_type=std_logic lab=GND}
C {lab_pin.sym} -20 1980 0 0 {name=l131 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 1980 2 1 {name=l132 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1820 0 0 {name=MCLKP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1850 2 1 {name=l133 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 620 1790 2 1 {name=l134 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 1820 0 0 {name=l135 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 1820 2 1 {name=l136 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1980 0 0 {name=MCLKN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1950 2 1 {name=l137 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 620 2010 2 1 {name=l138 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 1980 0 0 {name=l139 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 1980 2 1 {name=l140 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MDLYP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1850 2 1 {name=l141 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 1220 1790 2 1 {name=l142 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 1820 0 0 {name=l143 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 1220 1820 2 1 {name=l144 sig_type=std_logic lab=VDDL}
T {The latch is reset about 100 ns after CLK rises. Held in evaluation, the input gates would leak to the channel and shift both hold nodes before the next track.} 1290 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1980 0 0 {name=MDLYN
l=30u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1950 2 1 {name=l145 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 1220 2010 2 1 {name=l146 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1980 0 0 {name=l147 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 1220 1980 2 1 {name=l148 sig_type=std_logic lab=GND}
T {starved pull-down and CDLY set the pulse width} 1290 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1980 0 0 {name=CDLY
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 1950 2 1 {name=l149 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 1500 2010 2 1 {name=l150 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1820 0 0 {name=MSHPP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1850 2 1 {name=l151 sig_type=std_logic lab=slowd}
C {lab_pin.sym} 1820 1790 2 1 {name=l152 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1780 1820 0 0 {name=l153 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 1820 1820 2 1 {name=l154 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1980 0 0 {name=MSHPN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1950 2 1 {name=l155 sig_type=std_logic lab=slowd}
C {lab_pin.sym} 1820 2010 2 1 {name=l156 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1780 1980 0 0 {name=l157 sig_type=std_logic lab=slowb}
C {lab_pin.sym} 1820 1980 2 1 {name=l158 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1820 0 0 {name=MSHPP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1850 2 1 {name=l159 sig_type=std_logic lab=slowe}
C {lab_pin.sym} 2420 1790 2 1 {name=l160 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2380 1820 0 0 {name=l161 sig_type=std_logic lab=slowd}
C {lab_pin.sym} 2420 1820 2 1 {name=l162 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1980 0 0 {name=MSHPN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1950 2 1 {name=l163 sig_type=std_logic lab=slowe}
C {lab_pin.sym} 2420 2010 2 1 {name=l164 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2380 1980 0 0 {name=l165 sig_type=std_logic lab=slowd}
C {lab_pin.sym} 2420 1980 2 1 {name=l166 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2140 0 0 {name=MEVP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2170 2 1 {name=l167 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 20 2110 2 1 {name=l168 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 2140 0 0 {name=l169 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 20 2140 2 1 {name=l170 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2140 0 0 {name=MEVP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 2170 2 1 {name=l171 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 620 2110 2 1 {name=l172 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 2140 0 0 {name=l173 sig_type=std_logic lab=slowe}
C {lab_pin.sym} 620 2140 2 1 {name=l174 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MEVN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2270 2 1 {name=l175 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 20 2330 2 1 {name=l176 sig_type=std_logic lab=evmid}
C {lab_pin.sym} -20 2300 0 0 {name=l177 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 20 2300 2 1 {name=l178 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=MEVN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2270 2 1 {name=l179 sig_type=std_logic lab=evmid}
C {lab_pin.sym} 620 2330 2 1 {name=l180 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 2300 0 0 {name=l181 sig_type=std_logic lab=slowe}
C {lab_pin.sym} 620 2300 2 1 {name=l182 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2140 0 0 {name=MEVP3
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2170 2 1 {name=l183 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1220 2110 2 1 {name=l184 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 2140 0 0 {name=l185 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 1220 2140 2 1 {name=l186 sig_type=std_logic lab=VDDL}
T {Weak clki driver. clki rises and falls in about 60 ns with the 4 um2 precharge gates, so the tail and the precharge devices hand over gradually. With 0.1 ns edges the input pair's channel charge lifted the side nodes 0.9 V above VDDL, and the transient stopped at the evaluation and reset edges} 1290 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2300 0 0 {name=MEVN3
l=12u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak pull-down of the clki driver, as MEVP3. A 2 um length still gave a 2 ns fall, and the latch reset stopped the transient} 1290 2280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2270 2 1 {name=l187 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1220 2330 2 1 {name=l188 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 2300 0 0 {name=l189 sig_type=std_logic lab=evalb}
C {lab_pin.sym} 1220 2300 2 1 {name=l190 sig_type=std_logic lab=GND}
T {Latch output buffers, SR latch and output} -400 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2540 0 0 {name=MBUFPA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2570 2 1 {name=l191 sig_type=std_logic lab=outab}
C {lab_pin.sym} 20 2510 2 1 {name=l192 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 2540 0 0 {name=l193 sig_type=std_logic lab=outa}
C {lab_pin.sym} 20 2540 2 1 {name=l194 sig_type=std_logic lab=VDDL}
T {buffers give outa and outb equal loads whatever the SR latch holds} 90 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MBUFNA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2670 2 1 {name=l195 sig_type=std_logic lab=outab}
C {lab_pin.sym} 20 2730 2 1 {name=l196 sig_type=std_logic lab=GND}
C {lab_pin.sym} -20 2700 0 0 {name=l197 sig_type=std_logic lab=outa}
C {lab_pin.sym} 20 2700 2 1 {name=l198 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2540 0 0 {name=MBUFPA2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 2570 2 1 {name=l199 sig_type=std_logic lab=seta}
C {lab_pin.sym} 620 2510 2 1 {name=l200 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 2540 0 0 {name=l201 sig_type=std_logic lab=outab}
C {lab_pin.sym} 620 2540 2 1 {name=l202 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=MBUFNA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2670 2 1 {name=l203 sig_type=std_logic lab=seta}
C {lab_pin.sym} 620 2730 2 1 {name=l204 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 2700 0 0 {name=l205 sig_type=std_logic lab=outab}
C {lab_pin.sym} 620 2700 2 1 {name=l206 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2540 0 0 {name=MBUFPB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2570 2 1 {name=l207 sig_type=std_logic lab=outbb}
C {lab_pin.sym} 1220 2510 2 1 {name=l208 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 2540 0 0 {name=l209 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1220 2540 2 1 {name=l210 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MBUFNB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2670 2 1 {name=l211 sig_type=std_logic lab=outbb}
C {lab_pin.sym} 1220 2730 2 1 {name=l212 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 2700 0 0 {name=l213 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1220 2700 2 1 {name=l214 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2540 0 0 {name=MBUFPB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2570 2 1 {name=l215 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1820 2510 2 1 {name=l216 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1780 2540 0 0 {name=l217 sig_type=std_logic lab=outbb}
C {lab_pin.sym} 1820 2540 2 1 {name=l218 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2700 0 0 {name=MBUFNB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2670 2 1 {name=l219 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1820 2730 2 1 {name=l220 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1780 2700 0 0 {name=l221 sig_type=std_logic lab=outbb}
C {lab_pin.sym} 1820 2700 2 1 {name=l222 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MSRP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2890 2 1 {name=l223 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 2830 2 1 {name=l224 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 2860 0 0 {name=l225 sig_type=std_logic lab=seta}
C {lab_pin.sym} 20 2860 2 1 {name=l226 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2860 0 0 {name=MSRP2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 2890 2 1 {name=l227 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 2830 2 1 {name=l228 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 2860 0 0 {name=l229 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 2860 2 1 {name=l230 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3020 0 0 {name=MSRN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2990 2 1 {name=l231 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 3050 2 1 {name=l232 sig_type=std_logic lab=srmida}
C {lab_pin.sym} -20 3020 0 0 {name=l233 sig_type=std_logic lab=seta}
C {lab_pin.sym} 20 3020 2 1 {name=l234 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3020 0 0 {name=MSRN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 2990 2 1 {name=l235 sig_type=std_logic lab=srmida}
C {lab_pin.sym} 620 3050 2 1 {name=l236 sig_type=std_logic lab=GND}
C {lab_pin.sym} 580 3020 0 0 {name=l237 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 3020 2 1 {name=l238 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2860 0 0 {name=MSRP3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2890 2 1 {name=l239 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 2830 2 1 {name=l240 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 2860 0 0 {name=l241 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1220 2860 2 1 {name=l242 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2860 0 0 {name=MSRP4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2890 2 1 {name=l243 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 2830 2 1 {name=l244 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1780 2860 0 0 {name=l245 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 2860 2 1 {name=l246 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3020 0 0 {name=MSRN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2990 2 1 {name=l247 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 3050 2 1 {name=l248 sig_type=std_logic lab=srmidb}
C {lab_pin.sym} 1180 3020 0 0 {name=l249 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1220 3020 2 1 {name=l250 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3020 0 0 {name=MSRN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 2990 2 1 {name=l251 sig_type=std_logic lab=srmidb}
C {lab_pin.sym} 1820 3050 2 1 {name=l252 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1780 3020 0 0 {name=l253 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 3020 2 1 {name=l254 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=MSRP5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3130 2 1 {name=l320 sig_type=std_logic lab=srmida}
C {lab_pin.sym} 20 3070 2 1 {name=l321 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 3100 0 0 {name=l322 sig_type=std_logic lab=seta}
C {lab_pin.sym} 20 3100 2 1 {name=l323 sig_type=std_logic lab=VDDL}
T {Minimum pull-ups hold each stack midpoint at VDDL while its set input is low. Floating between two off NMOS, srmidb was pulled to -0.23 V, and trim sample 10025 stopped there with a time step too small} 90 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3100 0 0 {name=MSRP6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 3130 2 1 {name=l324 sig_type=std_logic lab=srmidb}
C {lab_pin.sym} 1220 3070 2 1 {name=l325 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 3100 0 0 {name=l326 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1220 3100 2 1 {name=l327 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2860 0 0 {name=MOUTP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 2890 2 1 {name=l255 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2420 2830 2 1 {name=l256 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2380 2860 0 0 {name=l257 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2420 2860 2 1 {name=l258 sig_type=std_logic lab=VDDL}
T {OUT = q, buffered from qb} 2490 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3020 0 0 {name=MOUTN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 2990 2 1 {name=l259 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2420 3050 2 1 {name=l260 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2380 3020 0 0 {name=l261 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2420 3020 2 1 {name=l262 sig_type=std_logic lab=GND}
T {Idle reset of the SR latch} 3000 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2540 0 0 {name=MIDLP
l=30u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 2570 2 1 {name=l300 sig_type=std_logic lab=idle}
C {lab_pin.sym} 3020 2510 2 1 {name=l301 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2980 2540 0 0 {name=l302 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 3020 2540 2 1 {name=l303 sig_type=std_logic lab=VDDL}
T {starved pull-up delays the reset about 15 ns after CLK falls, so that the trim logic has taken the decision} 3090 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2700 0 0 {name=MIDLN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 2670 2 1 {name=l304 sig_type=std_logic lab=idle}
C {lab_pin.sym} 3020 2730 2 1 {name=l305 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2980 2700 0 0 {name=l306 sig_type=std_logic lab=clkr}
C {lab_pin.sym} 3020 2700 2 1 {name=l307 sig_type=std_logic lab=GND}
T {releases the reset within a nanosecond of CLK rising} 3090 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3020 0 0 {name=MRST
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 2990 2 1 {name=l308 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3020 3050 2 1 {name=l309 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2980 3020 0 0 {name=l310 sig_type=std_logic lab=idle}
C {lab_pin.sym} 3020 3020 2 1 {name=l311 sig_type=std_logic lab=GND}
T {Pulls qb low and q high whenever the comparator idles with CLK low. Without it the latch came up with q and qb both at 0.61 V at ss_cold. Twice the width of MSRP4, so it wins while q is still low} 3090 3000 0 0 0.2 0.2 {}
T {Wire loads} -400 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3260 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3230 2 1 {name=l263 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 3290 2 1 {name=l264 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 300 3260 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 3230 2 1 {name=l265 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 3290 2 1 {name=l266 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 600 3260 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 3230 2 1 {name=l267 sig_type=std_logic lab=holdp}
C {lab_pin.sym} 600 3290 2 1 {name=l268 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 900 3260 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 3230 2 1 {name=l269 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 900 3290 2 1 {name=l270 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1200 3260 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3230 2 1 {name=l271 sig_type=std_logic lab=track}
C {lab_pin.sym} 1200 3290 2 1 {name=l272 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1500 3260 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 3230 2 1 {name=l273 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 1500 3290 2 1 {name=l274 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1800 3260 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 3230 2 1 {name=l275 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1800 3290 2 1 {name=l276 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2100 3260 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 3230 2 1 {name=l277 sig_type=std_logic lab=outa}
C {lab_pin.sym} 2100 3290 2 1 {name=l278 sig_type=std_logic lab=GND}
C {sg13g2_pr/cap_cpara.sym} 2400 3260 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 3230 2 1 {name=l279 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2400 3290 2 1 {name=l280 sig_type=std_logic lab=GND}
