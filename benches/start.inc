* ----------------------------------------------------------------------------
* start.inc    operating-point start of the feedback string and the logic
* ----------------------------------------------------------------------------
* Written by benches/start.py, do not edit

* A Newton step that throws a tap far from its value stops the r3_cmc
* instances of the string from conducting, and every node turns NaN, so
* every node that is not a device's own starts near its value: the ideal
* string ratios, the selector nodes at the taps that the idle TRIM pins
* pick, the buffer and mirror at a load of a few mA, the shifters,
* detector and rail at their levels for the run's supplies and range,
* and the comparator with SAMPLE and CMP_CLK low. Newton starts from
* here; gmin stepping follows only where it fails.
* The hold capacitors float while SAMPLE is low. A run with uic must not
* include this file, since ngspice then takes every nodeset as an
* initial value.

.nodeset v(vout)={vnom}
.nodeset v(xdut.fb)=0.6
.nodeset v(xdut.xcmp.holdp)=0.6
.nodeset v(xdut.xcmp.holdn)=0.6
.nodeset v(xdut.xfb.tap[206])={vnom*206/666}
.nodeset v(xdut.xfb.tap[207])={vnom*207/666}
.nodeset v(xdut.xfb.tap[208])={vnom*208/666}
.nodeset v(xdut.xfb.tap[209])={vnom*209/666}
.nodeset v(xdut.xfb.tap[210])={vnom*210/666}
.nodeset v(xdut.xfb.tap[211])={vnom*211/666}
.nodeset v(xdut.xfb.tap[212])={vnom*212/666}
.nodeset v(xdut.xfb.tap[213])={vnom*213/666}
.nodeset v(xdut.xfb.tap[214])={vnom*214/666}
.nodeset v(xdut.xfb.tap[215])={vnom*215/666}
.nodeset v(xdut.xfb.tap[216])={vnom*216/666}
.nodeset v(xdut.xfb.tap[217])={vnom*217/666}
.nodeset v(xdut.xfb.tap[218])={vnom*218/666}
.nodeset v(xdut.xfb.tap[219])={vnom*219/666}
.nodeset v(xdut.xfb.tap[220])={vnom*220/666}
.nodeset v(xdut.xfb.tap[221])={vnom*221/666}
.nodeset v(xdut.xfb.tap[222])={vnom*222/666}
.nodeset v(xdut.xfb.tap[223])={vnom*223/666}
.nodeset v(xdut.xfb.tap[224])={vnom*224/666}
.nodeset v(xdut.xfb.tap[225])={vnom*225/666}
.nodeset v(xdut.xfb.tap[226])={vnom*226/666}
.nodeset v(xdut.xfb.tap[227])={vnom*227/666}
.nodeset v(xdut.xfb.tap[228])={vnom*228/666}
.nodeset v(xdut.xfb.tap[229])={vnom*229/666}
.nodeset v(xdut.xfb.tap[230])={vnom*230/666}
.nodeset v(xdut.xfb.tap[231])={vnom*231/666}
.nodeset v(xdut.xfb.tap[232])={vnom*232/666}
.nodeset v(xdut.xfb.tap[233])={vnom*233/666}
.nodeset v(xdut.xfb.tap[234])={vnom*234/666}
.nodeset v(xdut.xfb.tap[235])={vnom*235/666}
.nodeset v(xdut.xfb.tap[236])={vnom*236/666}
.nodeset v(xdut.xfb.tap[237])={vnom*237/666}
.nodeset v(xdut.xfb.tap[317])={vnom*317/666}
.nodeset v(xdut.xfb.tap[318])={vnom*318/666}
.nodeset v(xdut.xfb.tap[319])={vnom*319/666}
.nodeset v(xdut.xfb.tap[320])={vnom*320/666}
.nodeset v(xdut.xfb.tap[321])={vnom*321/666}
.nodeset v(xdut.xfb.tap[322])={vnom*322/666}
.nodeset v(xdut.xfb.tap[323])={vnom*323/666}
.nodeset v(xdut.xfb.tap[324])={vnom*324/666}
.nodeset v(xdut.xfb.tap[325])={vnom*325/666}
.nodeset v(xdut.xfb.tap[326])={vnom*326/666}
.nodeset v(xdut.xfb.tap[327])={vnom*327/666}
.nodeset v(xdut.xfb.tap[328])={vnom*328/666}
.nodeset v(xdut.xfb.tap[329])={vnom*329/666}
.nodeset v(xdut.xfb.tap[330])={vnom*330/666}
.nodeset v(xdut.xfb.tap[331])={vnom*331/666}
.nodeset v(xdut.xfb.tap[332])={vnom*332/666}
.nodeset v(xdut.xfb.tap[333])={vnom*333/666}
.nodeset v(xdut.xfb.tap[334])={vnom*334/666}
.nodeset v(xdut.xfb.tap[335])={vnom*335/666}
.nodeset v(xdut.xfb.tap[336])={vnom*336/666}
.nodeset v(xdut.xfb.tap[337])={vnom*337/666}
.nodeset v(xdut.xfb.tap[338])={vnom*338/666}
.nodeset v(xdut.xfb.tap[339])={vnom*339/666}
.nodeset v(xdut.xfb.tap[340])={vnom*340/666}
.nodeset v(xdut.xfb.tap[341])={vnom*341/666}
.nodeset v(xdut.xfb.tap[342])={vnom*342/666}
.nodeset v(xdut.xfb.tap[343])={vnom*343/666}
.nodeset v(xdut.xfb.tap[344])={vnom*344/666}
.nodeset v(xdut.xfb.tap[345])={vnom*345/666}
.nodeset v(xdut.xfb.tap[346])={vnom*346/666}
.nodeset v(xdut.xfb.tap[347])={vnom*347/666}
.nodeset v(xdut.xfb.tap[348])={vnom*348/666}
.nodeset v(xdut.xfb.tap[349])={vnom*349/666}
.nodeset v(xdut.xfb.tap[350])={vnom*350/666}
.nodeset v(xdut.xfb.tap[351])={vnom*351/666}
.nodeset v(xdut.xfb.tap[352])={vnom*352/666}
.nodeset v(xdut.xfb.tap[353])={vnom*353/666}
.nodeset v(xdut.xfb.tap[354])={vnom*354/666}
.nodeset v(xdut.xfb.tap[355])={vnom*355/666}
.nodeset v(xdut.xfb.tap[356])={vnom*356/666}
.nodeset v(xdut.xfb.tap[357])={vnom*357/666}
.nodeset v(xdut.xfb.tap[358])={vnom*358/666}
.nodeset v(xdut.xfb.tap[359])={vnom*359/666}
.nodeset v(xdut.xfb.tap[360])={vnom*360/666}
.nodeset v(xdut.xfb.tap[361])={vnom*361/666}
.nodeset v(xdut.xfb.tap[362])={vnom*362/666}
.nodeset v(xdut.xfb.tap[363])={vnom*363/666}
.nodeset v(xdut.xfb.tap[364])={vnom*364/666}
.nodeset v(xdut.xfb.tap[365])={vnom*365/666}
.nodeset v(xdut.xfb.tap[366])={vnom*366/666}
.nodeset v(xdut.xfb.tap[367])={vnom*367/666}
.nodeset v(xdut.xfb.tap[368])={vnom*368/666}
.nodeset v(xdut.xfb.tap[369])={vnom*369/666}
.nodeset v(xdut.xfb.tap[370])={vnom*370/666}
.nodeset v(xdut.xfb.tap[371])={vnom*371/666}
.nodeset v(xdut.xfb.tap[372])={vnom*372/666}
.nodeset v(xdut.xfb.tap[373])={vnom*373/666}
.nodeset v(xdut.xfb.tap[374])={vnom*374/666}
.nodeset v(xdut.xfb.tap[375])={vnom*375/666}
.nodeset v(xdut.xfb.tap[376])={vnom*376/666}
.nodeset v(xdut.xfb.tap[377])={vnom*377/666}
.nodeset v(xdut.xfb.tap[378])={vnom*378/666}
.nodeset v(xdut.xfb.tap[379])={vnom*379/666}
.nodeset v(xdut.fbn)={vnom*332.5/666}
.nodeset v(xdut.xfb.tree12_0[0])={vnom*348/666}
.nodeset v(xdut.xfb.tree12_0[1])={vnom*346/666}
.nodeset v(xdut.xfb.tree12_0[2])={vnom*344/666}
.nodeset v(xdut.xfb.tree12_0[3])={vnom*342/666}
.nodeset v(xdut.xfb.tree12_0[4])={vnom*340/666}
.nodeset v(xdut.xfb.tree12_0[5])={vnom*338/666}
.nodeset v(xdut.xfb.tree12_0[6])={vnom*336/666}
.nodeset v(xdut.xfb.tree12_0[7])={vnom*334/666}
.nodeset v(xdut.xfb.tree12_0[8])={vnom*332/666}
.nodeset v(xdut.xfb.tree12_0[9])={vnom*330/666}
.nodeset v(xdut.xfb.tree12_0[10])={vnom*328/666}
.nodeset v(xdut.xfb.tree12_0[11])={vnom*326/666}
.nodeset v(xdut.xfb.tree12_0[12])={vnom*324/666}
.nodeset v(xdut.xfb.tree12_0[13])={vnom*322/666}
.nodeset v(xdut.xfb.tree12_0[14])={vnom*320/666}
.nodeset v(xdut.xfb.tree12_0[15])={vnom*318/666}
.nodeset v(xdut.xfb.tree12_1[0])={vnom*348/666}
.nodeset v(xdut.xfb.tree12_1[1])={vnom*344/666}
.nodeset v(xdut.xfb.tree12_1[2])={vnom*340/666}
.nodeset v(xdut.xfb.tree12_1[3])={vnom*336/666}
.nodeset v(xdut.xfb.tree12_1[4])={vnom*332/666}
.nodeset v(xdut.xfb.tree12_1[5])={vnom*328/666}
.nodeset v(xdut.xfb.tree12_1[6])={vnom*324/666}
.nodeset v(xdut.xfb.tree12_1[7])={vnom*320/666}
.nodeset v(xdut.xfb.tree12_2[0])={vnom*348/666}
.nodeset v(xdut.xfb.tree12_2[1])={vnom*340/666}
.nodeset v(xdut.xfb.tree12_2[2])={vnom*332/666}
.nodeset v(xdut.xfb.tree12_2[3])={vnom*324/666}
.nodeset v(xdut.xfb.tree12_3[0])={vnom*348/666}
.nodeset v(xdut.xfb.tree12_3[1])={vnom*332/666}
.nodeset v(xdut.xfb.tree12_4)={vnom*332/666}
.nodeset v(xdut.xfb.tree18_0[0])={vnom*237/666}
.nodeset v(xdut.xfb.tree18_0[1])={vnom*235/666}
.nodeset v(xdut.xfb.tree18_0[2])={vnom*233/666}
.nodeset v(xdut.xfb.tree18_0[3])={vnom*231/666}
.nodeset v(xdut.xfb.tree18_0[4])={vnom*229/666}
.nodeset v(xdut.xfb.tree18_0[5])={vnom*227/666}
.nodeset v(xdut.xfb.tree18_0[6])={vnom*225/666}
.nodeset v(xdut.xfb.tree18_0[7])={vnom*223/666}
.nodeset v(xdut.xfb.tree18_0[8])={vnom*221/666}
.nodeset v(xdut.xfb.tree18_0[9])={vnom*219/666}
.nodeset v(xdut.xfb.tree18_0[10])={vnom*217/666}
.nodeset v(xdut.xfb.tree18_0[11])={vnom*215/666}
.nodeset v(xdut.xfb.tree18_0[12])={vnom*213/666}
.nodeset v(xdut.xfb.tree18_0[13])={vnom*211/666}
.nodeset v(xdut.xfb.tree18_0[14])={vnom*209/666}
.nodeset v(xdut.xfb.tree18_0[15])={vnom*207/666}
.nodeset v(xdut.xfb.tree18_1[0])={vnom*237/666}
.nodeset v(xdut.xfb.tree18_1[1])={vnom*233/666}
.nodeset v(xdut.xfb.tree18_1[2])={vnom*229/666}
.nodeset v(xdut.xfb.tree18_1[3])={vnom*225/666}
.nodeset v(xdut.xfb.tree18_1[4])={vnom*221/666}
.nodeset v(xdut.xfb.tree18_1[5])={vnom*217/666}
.nodeset v(xdut.xfb.tree18_1[6])={vnom*213/666}
.nodeset v(xdut.xfb.tree18_1[7])={vnom*209/666}
.nodeset v(xdut.xfb.tree18_2[0])={vnom*237/666}
.nodeset v(xdut.xfb.tree18_2[1])={vnom*229/666}
.nodeset v(xdut.xfb.tree18_2[2])={vnom*221/666}
.nodeset v(xdut.xfb.tree18_2[3])={vnom*213/666}
.nodeset v(xdut.xfb.tree18_3[0])={vnom*237/666}
.nodeset v(xdut.xfb.tree18_3[1])={vnom*221/666}
.nodeset v(xdut.xfb.tree18_4)={vnom*221/666}
.nodeset v(xdut.vg)={vdd - 0.8}
.nodeset v(xdut.vr)={vdd - 0.8}
.nodeset v(xdut.tail)=1.11
.nodeset v(xdut.isense)=0.87
.nodeset v(xdut.xbuf.a)=0.457
.nodeset v(xdut.xbuf.b)=0.459
.nodeset v(xdut.xbuf.pu)={vdd - 1.0}
.nodeset v(xdut.xbuf.yg)={vdd - 0.21}
.nodeset v(xdut.xbuf.yr)={vdd - 0.21}
.nodeset v(xdut.xabl.pd)={vdd - 0.95}
.nodeset v(xdut.xabl.pg)={vdd - 0.95}
.nodeset v(xdut.xbuf.cb)={min(vdd - 0.1, 2.1)}
.nodeset v(xdut.xbuf.cm)=1.4
.nodeset v(xdut.xbuf.cl)=0.7
.nodeset v(xdut.xbuf.dg)=1.4
.nodeset v(xdut.xbuf.dr)=1.4
.nodeset v(xdut.xbuf.du)=1.4
.nodeset v(xdut.xabl.sn)=0.82
.nodeset v(xdut.xabl.pn)=0.9
.nodeset v(xdut.xfb.rail)={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.good)={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.sense)=0
.nodeset v(xdut.xfb.bad)=0
.nodeset v(xdut.xfb.clamp[0])={min(vdd - 0.1, 2.8) * 1 / 3}
.nodeset v(xdut.xfb.clamp[1])={min(vdd - 0.1, 2.8) * 2 / 3}
.nodeset v(xdut.xfb.clamp[2])={min(vdd - 0.1, 2.8) * 5 / 6}
.nodeset v(xdut.xfb.mirror)={min(vdd - 0.1, 2.8) - 0.9}
.nodeset v(xdut.xfb.in_t[0])=0
.nodeset v(xdut.xfb.in_b[0])={vddl}
.nodeset v(xdut.xfb.sa[0])=0
.nodeset v(xdut.xfb.sb[0])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.code[0])=0
.nodeset v(xdut.xfb.code_b[0])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.casa[0])={vddl - 0.6}
.nodeset v(xdut.xfb.casb[0])=0
.nodeset v(xdut.xfb.in_t[1])=0
.nodeset v(xdut.xfb.in_b[1])={vddl}
.nodeset v(xdut.xfb.sa[1])=0
.nodeset v(xdut.xfb.sb[1])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.code[1])=0
.nodeset v(xdut.xfb.code_b[1])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.casa[1])={vddl - 0.6}
.nodeset v(xdut.xfb.casb[1])=0
.nodeset v(xdut.xfb.in_t[2])=0
.nodeset v(xdut.xfb.in_b[2])={vddl}
.nodeset v(xdut.xfb.sa[2])=0
.nodeset v(xdut.xfb.sb[2])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.code[2])=0
.nodeset v(xdut.xfb.code_b[2])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.casa[2])={vddl - 0.6}
.nodeset v(xdut.xfb.casb[2])=0
.nodeset v(xdut.xfb.in_t[3])=0
.nodeset v(xdut.xfb.in_b[3])={vddl}
.nodeset v(xdut.xfb.sa[3])=0
.nodeset v(xdut.xfb.sb[3])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.code[3])=0
.nodeset v(xdut.xfb.code_b[3])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.casa[3])={vddl - 0.6}
.nodeset v(xdut.xfb.casb[3])=0
.nodeset v(xdut.xfb.in_t[4])=0
.nodeset v(xdut.xfb.in_b[4])={vddl}
.nodeset v(xdut.xfb.sa[4])=0
.nodeset v(xdut.xfb.sb[4])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.code[4])=0
.nodeset v(xdut.xfb.code_b[4])={min(vdd - 0.1, 2.8)}
.nodeset v(xdut.xfb.casa[4])={vddl - 0.6}
.nodeset v(xdut.xfb.casb[4])=0
.nodeset v(xdut.xfb.in_t[5])={vddl * vsel}
.nodeset v(xdut.xfb.in_b[5])={vddl * (1 - vsel)}
.nodeset v(xdut.xfb.sa[5])={min(vdd - 0.1, 2.8) * vsel}
.nodeset v(xdut.xfb.sb[5])={min(vdd - 0.1, 2.8) * (1 - vsel)}
.nodeset v(xdut.xfb.code[5])={min(vdd - 0.1, 2.8) * vsel}
.nodeset v(xdut.xfb.code_b[5])={min(vdd - 0.1, 2.8) * (1 - vsel)}
.nodeset v(xdut.xfb.casa[5])={(vddl - 0.6) * (1 - vsel)}
.nodeset v(xdut.xfb.casb[5])={(vddl - 0.6) * vsel}
.nodeset v(xdut.xcmp.clkb)={vddl}
.nodeset v(xdut.xcmp.evalb)={vddl}
.nodeset v(xdut.xcmp.outa)={vddl}
.nodeset v(xdut.xcmp.outb)={vddl}
.nodeset v(xdut.xcmp.q)={vddl}
.nodeset v(xdut.xcmp.sampb)={vddl}
.nodeset v(xdut.xcmp.sampd)={vddl}
.nodeset v(xdut.xcmp.seta)={vddl}
.nodeset v(xdut.xcmp.setb)={vddl}
.nodeset v(xdut.xcmp.sidea)={vddl}
.nodeset v(xdut.xcmp.sideb)={vddl}
.nodeset v(xdut.xcmp.slowb)={vddl}
.nodeset v(xdut.xcmp.slowe)={vddl}
.nodeset v(xdut.xcmp.tail)={vddl}
.nodeset v(xdut.xcmp.trackb)={vddl}
.nodeset v(xdut.xcmp.clki)=0
.nodeset v(xdut.xcmp.clkr)=0
.nodeset v(xdut.xcmp.evmid)=0
.nodeset v(xdut.xcmp.outab)=0
.nodeset v(xdut.xcmp.outbb)=0
.nodeset v(xdut.xcmp.qb)=0
.nodeset v(xdut.xcmp.samp)=0
.nodeset v(xdut.xcmp.slowd)=0
.nodeset v(xdut.xcmp.track)=0
.nodeset v(xdut.xcmp.srmidb)=0
.nodeset v(xdut.xcmp.srmida)={vddl - 0.17}
.nodeset v(cmp_out)={vddl}
