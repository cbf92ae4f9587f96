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
.nodeset v(xdut.xfb.tap[1])={vnom*1/666}
.nodeset v(xdut.xfb.tap[2])={vnom*2/666}
.nodeset v(xdut.xfb.tap[3])={vnom*3/666}
.nodeset v(xdut.xfb.tap[4])={vnom*4/666}
.nodeset v(xdut.xfb.tap[5])={vnom*5/666}
.nodeset v(xdut.xfb.tap[6])={vnom*6/666}
.nodeset v(xdut.xfb.tap[7])={vnom*7/666}
.nodeset v(xdut.xfb.tap[8])={vnom*8/666}
.nodeset v(xdut.xfb.tap[9])={vnom*9/666}
.nodeset v(xdut.xfb.tap[10])={vnom*10/666}
.nodeset v(xdut.xfb.tap[11])={vnom*11/666}
.nodeset v(xdut.xfb.tap[12])={vnom*12/666}
.nodeset v(xdut.xfb.tap[13])={vnom*13/666}
.nodeset v(xdut.xfb.tap[14])={vnom*14/666}
.nodeset v(xdut.xfb.tap[15])={vnom*15/666}
.nodeset v(xdut.xfb.tap[16])={vnom*16/666}
.nodeset v(xdut.xfb.tap[17])={vnom*17/666}
.nodeset v(xdut.xfb.tap[18])={vnom*18/666}
.nodeset v(xdut.xfb.tap[19])={vnom*19/666}
.nodeset v(xdut.xfb.tap[20])={vnom*20/666}
.nodeset v(xdut.xfb.tap[21])={vnom*21/666}
.nodeset v(xdut.xfb.tap[22])={vnom*22/666}
.nodeset v(xdut.xfb.tap[23])={vnom*23/666}
.nodeset v(xdut.xfb.tap[24])={vnom*24/666}
.nodeset v(xdut.xfb.tap[25])={vnom*25/666}
.nodeset v(xdut.xfb.tap[26])={vnom*26/666}
.nodeset v(xdut.xfb.tap[27])={vnom*27/666}
.nodeset v(xdut.xfb.tap[28])={vnom*28/666}
.nodeset v(xdut.xfb.tap[29])={vnom*29/666}
.nodeset v(xdut.xfb.tap[30])={vnom*30/666}
.nodeset v(xdut.xfb.tap[31])={vnom*31/666}
.nodeset v(xdut.xfb.tap[32])={vnom*32/666}
.nodeset v(xdut.xfb.tap[33])={vnom*33/666}
.nodeset v(xdut.xfb.tap[34])={vnom*34/666}
.nodeset v(xdut.xfb.tap[35])={vnom*35/666}
.nodeset v(xdut.xfb.tap[36])={vnom*36/666}
.nodeset v(xdut.xfb.tap[37])={vnom*37/666}
.nodeset v(xdut.xfb.tap[38])={vnom*38/666}
.nodeset v(xdut.xfb.tap[39])={vnom*39/666}
.nodeset v(xdut.xfb.tap[40])={vnom*40/666}
.nodeset v(xdut.xfb.tap[41])={vnom*41/666}
.nodeset v(xdut.xfb.tap[42])={vnom*42/666}
.nodeset v(xdut.xfb.tap[43])={vnom*43/666}
.nodeset v(xdut.xfb.tap[44])={vnom*44/666}
.nodeset v(xdut.xfb.tap[45])={vnom*45/666}
.nodeset v(xdut.xfb.tap[46])={vnom*46/666}
.nodeset v(xdut.xfb.tap[47])={vnom*47/666}
.nodeset v(xdut.xfb.tap[48])={vnom*48/666}
.nodeset v(xdut.xfb.tap[49])={vnom*49/666}
.nodeset v(xdut.xfb.tap[50])={vnom*50/666}
.nodeset v(xdut.xfb.tap[51])={vnom*51/666}
.nodeset v(xdut.xfb.tap[52])={vnom*52/666}
.nodeset v(xdut.xfb.tap[53])={vnom*53/666}
.nodeset v(xdut.xfb.tap[54])={vnom*54/666}
.nodeset v(xdut.xfb.tap[55])={vnom*55/666}
.nodeset v(xdut.xfb.tap[56])={vnom*56/666}
.nodeset v(xdut.xfb.tap[57])={vnom*57/666}
.nodeset v(xdut.xfb.tap[58])={vnom*58/666}
.nodeset v(xdut.xfb.tap[59])={vnom*59/666}
.nodeset v(xdut.xfb.tap[60])={vnom*60/666}
.nodeset v(xdut.xfb.tap[61])={vnom*61/666}
.nodeset v(xdut.xfb.tap[62])={vnom*62/666}
.nodeset v(xdut.xfb.tap[63])={vnom*63/666}
.nodeset v(xdut.xfb.tap[64])={vnom*64/666}
.nodeset v(xdut.xfb.tap[65])={vnom*65/666}
.nodeset v(xdut.xfb.tap[66])={vnom*66/666}
.nodeset v(xdut.xfb.tap[67])={vnom*67/666}
.nodeset v(xdut.xfb.tap[68])={vnom*68/666}
.nodeset v(xdut.xfb.tap[69])={vnom*69/666}
.nodeset v(xdut.xfb.tap[70])={vnom*70/666}
.nodeset v(xdut.xfb.tap[71])={vnom*71/666}
.nodeset v(xdut.xfb.tap[72])={vnom*72/666}
.nodeset v(xdut.xfb.tap[73])={vnom*73/666}
.nodeset v(xdut.xfb.tap[74])={vnom*74/666}
.nodeset v(xdut.xfb.tap[75])={vnom*75/666}
.nodeset v(xdut.xfb.tap[76])={vnom*76/666}
.nodeset v(xdut.xfb.tap[77])={vnom*77/666}
.nodeset v(xdut.xfb.tap[78])={vnom*78/666}
.nodeset v(xdut.xfb.tap[79])={vnom*79/666}
.nodeset v(xdut.xfb.tap[80])={vnom*80/666}
.nodeset v(xdut.xfb.tap[81])={vnom*81/666}
.nodeset v(xdut.xfb.tap[82])={vnom*82/666}
.nodeset v(xdut.xfb.tap[83])={vnom*83/666}
.nodeset v(xdut.xfb.tap[84])={vnom*84/666}
.nodeset v(xdut.xfb.tap[85])={vnom*85/666}
.nodeset v(xdut.xfb.tap[86])={vnom*86/666}
.nodeset v(xdut.xfb.tap[87])={vnom*87/666}
.nodeset v(xdut.xfb.tap[88])={vnom*88/666}
.nodeset v(xdut.xfb.tap[89])={vnom*89/666}
.nodeset v(xdut.xfb.tap[90])={vnom*90/666}
.nodeset v(xdut.xfb.tap[91])={vnom*91/666}
.nodeset v(xdut.xfb.tap[92])={vnom*92/666}
.nodeset v(xdut.xfb.tap[93])={vnom*93/666}
.nodeset v(xdut.xfb.tap[94])={vnom*94/666}
.nodeset v(xdut.xfb.tap[95])={vnom*95/666}
.nodeset v(xdut.xfb.tap[96])={vnom*96/666}
.nodeset v(xdut.xfb.tap[97])={vnom*97/666}
.nodeset v(xdut.xfb.tap[98])={vnom*98/666}
.nodeset v(xdut.xfb.tap[99])={vnom*99/666}
.nodeset v(xdut.xfb.tap[100])={vnom*100/666}
.nodeset v(xdut.xfb.tap[101])={vnom*101/666}
.nodeset v(xdut.xfb.tap[102])={vnom*102/666}
.nodeset v(xdut.xfb.tap[103])={vnom*103/666}
.nodeset v(xdut.xfb.tap[104])={vnom*104/666}
.nodeset v(xdut.xfb.tap[105])={vnom*105/666}
.nodeset v(xdut.xfb.tap[106])={vnom*106/666}
.nodeset v(xdut.xfb.tap[107])={vnom*107/666}
.nodeset v(xdut.xfb.tap[108])={vnom*108/666}
.nodeset v(xdut.xfb.tap[109])={vnom*109/666}
.nodeset v(xdut.xfb.tap[110])={vnom*110/666}
.nodeset v(xdut.xfb.tap[111])={vnom*111/666}
.nodeset v(xdut.xfb.tap[112])={vnom*112/666}
.nodeset v(xdut.xfb.tap[113])={vnom*113/666}
.nodeset v(xdut.xfb.tap[114])={vnom*114/666}
.nodeset v(xdut.xfb.tap[115])={vnom*115/666}
.nodeset v(xdut.xfb.tap[116])={vnom*116/666}
.nodeset v(xdut.xfb.tap[117])={vnom*117/666}
.nodeset v(xdut.xfb.tap[118])={vnom*118/666}
.nodeset v(xdut.xfb.tap[119])={vnom*119/666}
.nodeset v(xdut.xfb.tap[120])={vnom*120/666}
.nodeset v(xdut.xfb.tap[121])={vnom*121/666}
.nodeset v(xdut.xfb.tap[122])={vnom*122/666}
.nodeset v(xdut.xfb.tap[123])={vnom*123/666}
.nodeset v(xdut.xfb.tap[124])={vnom*124/666}
.nodeset v(xdut.xfb.tap[125])={vnom*125/666}
.nodeset v(xdut.xfb.tap[126])={vnom*126/666}
.nodeset v(xdut.xfb.tap[127])={vnom*127/666}
.nodeset v(xdut.xfb.tap[128])={vnom*128/666}
.nodeset v(xdut.xfb.tap[129])={vnom*129/666}
.nodeset v(xdut.xfb.tap[130])={vnom*130/666}
.nodeset v(xdut.xfb.tap[131])={vnom*131/666}
.nodeset v(xdut.xfb.tap[132])={vnom*132/666}
.nodeset v(xdut.xfb.tap[133])={vnom*133/666}
.nodeset v(xdut.xfb.tap[134])={vnom*134/666}
.nodeset v(xdut.xfb.tap[135])={vnom*135/666}
.nodeset v(xdut.xfb.tap[136])={vnom*136/666}
.nodeset v(xdut.xfb.tap[137])={vnom*137/666}
.nodeset v(xdut.xfb.tap[138])={vnom*138/666}
.nodeset v(xdut.xfb.tap[139])={vnom*139/666}
.nodeset v(xdut.xfb.tap[140])={vnom*140/666}
.nodeset v(xdut.xfb.tap[141])={vnom*141/666}
.nodeset v(xdut.xfb.tap[142])={vnom*142/666}
.nodeset v(xdut.xfb.tap[143])={vnom*143/666}
.nodeset v(xdut.xfb.tap[144])={vnom*144/666}
.nodeset v(xdut.xfb.tap[145])={vnom*145/666}
.nodeset v(xdut.xfb.tap[146])={vnom*146/666}
.nodeset v(xdut.xfb.tap[147])={vnom*147/666}
.nodeset v(xdut.xfb.tap[148])={vnom*148/666}
.nodeset v(xdut.xfb.tap[149])={vnom*149/666}
.nodeset v(xdut.xfb.tap[150])={vnom*150/666}
.nodeset v(xdut.xfb.tap[151])={vnom*151/666}
.nodeset v(xdut.xfb.tap[152])={vnom*152/666}
.nodeset v(xdut.xfb.tap[153])={vnom*153/666}
.nodeset v(xdut.xfb.tap[154])={vnom*154/666}
.nodeset v(xdut.xfb.tap[155])={vnom*155/666}
.nodeset v(xdut.xfb.tap[156])={vnom*156/666}
.nodeset v(xdut.xfb.tap[157])={vnom*157/666}
.nodeset v(xdut.xfb.tap[158])={vnom*158/666}
.nodeset v(xdut.xfb.tap[159])={vnom*159/666}
.nodeset v(xdut.xfb.tap[160])={vnom*160/666}
.nodeset v(xdut.xfb.tap[161])={vnom*161/666}
.nodeset v(xdut.xfb.tap[162])={vnom*162/666}
.nodeset v(xdut.xfb.tap[163])={vnom*163/666}
.nodeset v(xdut.xfb.tap[164])={vnom*164/666}
.nodeset v(xdut.xfb.tap[165])={vnom*165/666}
.nodeset v(xdut.xfb.tap[166])={vnom*166/666}
.nodeset v(xdut.xfb.tap[167])={vnom*167/666}
.nodeset v(xdut.xfb.tap[168])={vnom*168/666}
.nodeset v(xdut.xfb.tap[169])={vnom*169/666}
.nodeset v(xdut.xfb.tap[170])={vnom*170/666}
.nodeset v(xdut.xfb.tap[171])={vnom*171/666}
.nodeset v(xdut.xfb.tap[172])={vnom*172/666}
.nodeset v(xdut.xfb.tap[173])={vnom*173/666}
.nodeset v(xdut.xfb.tap[174])={vnom*174/666}
.nodeset v(xdut.xfb.tap[175])={vnom*175/666}
.nodeset v(xdut.xfb.tap[176])={vnom*176/666}
.nodeset v(xdut.xfb.tap[177])={vnom*177/666}
.nodeset v(xdut.xfb.tap[178])={vnom*178/666}
.nodeset v(xdut.xfb.tap[179])={vnom*179/666}
.nodeset v(xdut.xfb.tap[180])={vnom*180/666}
.nodeset v(xdut.xfb.tap[181])={vnom*181/666}
.nodeset v(xdut.xfb.tap[182])={vnom*182/666}
.nodeset v(xdut.xfb.tap[183])={vnom*183/666}
.nodeset v(xdut.xfb.tap[184])={vnom*184/666}
.nodeset v(xdut.xfb.tap[185])={vnom*185/666}
.nodeset v(xdut.xfb.tap[186])={vnom*186/666}
.nodeset v(xdut.xfb.tap[187])={vnom*187/666}
.nodeset v(xdut.xfb.tap[188])={vnom*188/666}
.nodeset v(xdut.xfb.tap[189])={vnom*189/666}
.nodeset v(xdut.xfb.tap[190])={vnom*190/666}
.nodeset v(xdut.xfb.tap[191])={vnom*191/666}
.nodeset v(xdut.xfb.tap[192])={vnom*192/666}
.nodeset v(xdut.xfb.tap[193])={vnom*193/666}
.nodeset v(xdut.xfb.tap[194])={vnom*194/666}
.nodeset v(xdut.xfb.tap[195])={vnom*195/666}
.nodeset v(xdut.xfb.tap[196])={vnom*196/666}
.nodeset v(xdut.xfb.tap[197])={vnom*197/666}
.nodeset v(xdut.xfb.tap[198])={vnom*198/666}
.nodeset v(xdut.xfb.tap[199])={vnom*199/666}
.nodeset v(xdut.xfb.tap[200])={vnom*200/666}
.nodeset v(xdut.xfb.tap[201])={vnom*201/666}
.nodeset v(xdut.xfb.tap[202])={vnom*202/666}
.nodeset v(xdut.xfb.tap[203])={vnom*203/666}
.nodeset v(xdut.xfb.tap[204])={vnom*204/666}
.nodeset v(xdut.xfb.tap[205])={vnom*205/666}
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
.nodeset v(xdut.xfb.tap[238])={vnom*238/666}
.nodeset v(xdut.xfb.tap[239])={vnom*239/666}
.nodeset v(xdut.xfb.tap[240])={vnom*240/666}
.nodeset v(xdut.xfb.tap[241])={vnom*241/666}
.nodeset v(xdut.xfb.tap[242])={vnom*242/666}
.nodeset v(xdut.xfb.tap[243])={vnom*243/666}
.nodeset v(xdut.xfb.tap[244])={vnom*244/666}
.nodeset v(xdut.xfb.tap[245])={vnom*245/666}
.nodeset v(xdut.xfb.tap[246])={vnom*246/666}
.nodeset v(xdut.xfb.tap[247])={vnom*247/666}
.nodeset v(xdut.xfb.tap[248])={vnom*248/666}
.nodeset v(xdut.xfb.tap[249])={vnom*249/666}
.nodeset v(xdut.xfb.tap[250])={vnom*250/666}
.nodeset v(xdut.xfb.tap[251])={vnom*251/666}
.nodeset v(xdut.xfb.tap[252])={vnom*252/666}
.nodeset v(xdut.xfb.tap[253])={vnom*253/666}
.nodeset v(xdut.xfb.tap[254])={vnom*254/666}
.nodeset v(xdut.xfb.tap[255])={vnom*255/666}
.nodeset v(xdut.xfb.tap[256])={vnom*256/666}
.nodeset v(xdut.xfb.tap[257])={vnom*257/666}
.nodeset v(xdut.xfb.tap[258])={vnom*258/666}
.nodeset v(xdut.xfb.tap[259])={vnom*259/666}
.nodeset v(xdut.xfb.tap[260])={vnom*260/666}
.nodeset v(xdut.xfb.tap[261])={vnom*261/666}
.nodeset v(xdut.xfb.tap[262])={vnom*262/666}
.nodeset v(xdut.xfb.tap[263])={vnom*263/666}
.nodeset v(xdut.xfb.tap[264])={vnom*264/666}
.nodeset v(xdut.xfb.tap[265])={vnom*265/666}
.nodeset v(xdut.xfb.tap[266])={vnom*266/666}
.nodeset v(xdut.xfb.tap[267])={vnom*267/666}
.nodeset v(xdut.xfb.tap[268])={vnom*268/666}
.nodeset v(xdut.xfb.tap[269])={vnom*269/666}
.nodeset v(xdut.xfb.tap[270])={vnom*270/666}
.nodeset v(xdut.xfb.tap[271])={vnom*271/666}
.nodeset v(xdut.xfb.tap[272])={vnom*272/666}
.nodeset v(xdut.xfb.tap[273])={vnom*273/666}
.nodeset v(xdut.xfb.tap[274])={vnom*274/666}
.nodeset v(xdut.xfb.tap[275])={vnom*275/666}
.nodeset v(xdut.xfb.tap[276])={vnom*276/666}
.nodeset v(xdut.xfb.tap[277])={vnom*277/666}
.nodeset v(xdut.xfb.tap[278])={vnom*278/666}
.nodeset v(xdut.xfb.tap[279])={vnom*279/666}
.nodeset v(xdut.xfb.tap[280])={vnom*280/666}
.nodeset v(xdut.xfb.tap[281])={vnom*281/666}
.nodeset v(xdut.xfb.tap[282])={vnom*282/666}
.nodeset v(xdut.xfb.tap[283])={vnom*283/666}
.nodeset v(xdut.xfb.tap[284])={vnom*284/666}
.nodeset v(xdut.xfb.tap[285])={vnom*285/666}
.nodeset v(xdut.xfb.tap[286])={vnom*286/666}
.nodeset v(xdut.xfb.tap[287])={vnom*287/666}
.nodeset v(xdut.xfb.tap[288])={vnom*288/666}
.nodeset v(xdut.xfb.tap[289])={vnom*289/666}
.nodeset v(xdut.xfb.tap[290])={vnom*290/666}
.nodeset v(xdut.xfb.tap[291])={vnom*291/666}
.nodeset v(xdut.xfb.tap[292])={vnom*292/666}
.nodeset v(xdut.xfb.tap[293])={vnom*293/666}
.nodeset v(xdut.xfb.tap[294])={vnom*294/666}
.nodeset v(xdut.xfb.tap[295])={vnom*295/666}
.nodeset v(xdut.xfb.tap[296])={vnom*296/666}
.nodeset v(xdut.xfb.tap[297])={vnom*297/666}
.nodeset v(xdut.xfb.tap[298])={vnom*298/666}
.nodeset v(xdut.xfb.tap[299])={vnom*299/666}
.nodeset v(xdut.xfb.tap[300])={vnom*300/666}
.nodeset v(xdut.xfb.tap[301])={vnom*301/666}
.nodeset v(xdut.xfb.tap[302])={vnom*302/666}
.nodeset v(xdut.xfb.tap[303])={vnom*303/666}
.nodeset v(xdut.xfb.tap[304])={vnom*304/666}
.nodeset v(xdut.xfb.tap[305])={vnom*305/666}
.nodeset v(xdut.xfb.tap[306])={vnom*306/666}
.nodeset v(xdut.xfb.tap[307])={vnom*307/666}
.nodeset v(xdut.xfb.tap[308])={vnom*308/666}
.nodeset v(xdut.xfb.tap[309])={vnom*309/666}
.nodeset v(xdut.xfb.tap[310])={vnom*310/666}
.nodeset v(xdut.xfb.tap[311])={vnom*311/666}
.nodeset v(xdut.xfb.tap[312])={vnom*312/666}
.nodeset v(xdut.xfb.tap[313])={vnom*313/666}
.nodeset v(xdut.xfb.tap[314])={vnom*314/666}
.nodeset v(xdut.xfb.tap[315])={vnom*315/666}
.nodeset v(xdut.xfb.tap[316])={vnom*316/666}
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
.nodeset v(xdut.fbn)={vnom*333/666}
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
.nodeset v(xdut.xfb.tap[380])={vnom*380/666}
.nodeset v(xdut.xfb.tap[381])={vnom*381/666}
.nodeset v(xdut.xfb.tap[382])={vnom*382/666}
.nodeset v(xdut.xfb.tap[383])={vnom*383/666}
.nodeset v(xdut.xfb.tap[384])={vnom*384/666}
.nodeset v(xdut.xfb.tap[385])={vnom*385/666}
.nodeset v(xdut.xfb.tap[386])={vnom*386/666}
.nodeset v(xdut.xfb.tap[387])={vnom*387/666}
.nodeset v(xdut.xfb.tap[388])={vnom*388/666}
.nodeset v(xdut.xfb.tap[389])={vnom*389/666}
.nodeset v(xdut.xfb.tap[390])={vnom*390/666}
.nodeset v(xdut.xfb.tap[391])={vnom*391/666}
.nodeset v(xdut.xfb.tap[392])={vnom*392/666}
.nodeset v(xdut.xfb.tap[393])={vnom*393/666}
.nodeset v(xdut.xfb.tap[394])={vnom*394/666}
.nodeset v(xdut.xfb.tap[395])={vnom*395/666}
.nodeset v(xdut.xfb.tap[396])={vnom*396/666}
.nodeset v(xdut.xfb.tap[397])={vnom*397/666}
.nodeset v(xdut.xfb.tap[398])={vnom*398/666}
.nodeset v(xdut.xfb.tap[399])={vnom*399/666}
.nodeset v(xdut.xfb.tap[400])={vnom*400/666}
.nodeset v(xdut.xfb.tap[401])={vnom*401/666}
.nodeset v(xdut.xfb.tap[402])={vnom*402/666}
.nodeset v(xdut.xfb.tap[403])={vnom*403/666}
.nodeset v(xdut.xfb.tap[404])={vnom*404/666}
.nodeset v(xdut.xfb.tap[405])={vnom*405/666}
.nodeset v(xdut.xfb.tap[406])={vnom*406/666}
.nodeset v(xdut.xfb.tap[407])={vnom*407/666}
.nodeset v(xdut.xfb.tap[408])={vnom*408/666}
.nodeset v(xdut.xfb.tap[409])={vnom*409/666}
.nodeset v(xdut.xfb.tap[410])={vnom*410/666}
.nodeset v(xdut.xfb.tap[411])={vnom*411/666}
.nodeset v(xdut.xfb.tap[412])={vnom*412/666}
.nodeset v(xdut.xfb.tap[413])={vnom*413/666}
.nodeset v(xdut.xfb.tap[414])={vnom*414/666}
.nodeset v(xdut.xfb.tap[415])={vnom*415/666}
.nodeset v(xdut.xfb.tap[416])={vnom*416/666}
.nodeset v(xdut.xfb.tap[417])={vnom*417/666}
.nodeset v(xdut.xfb.tap[418])={vnom*418/666}
.nodeset v(xdut.xfb.tap[419])={vnom*419/666}
.nodeset v(xdut.xfb.tap[420])={vnom*420/666}
.nodeset v(xdut.xfb.tap[421])={vnom*421/666}
.nodeset v(xdut.xfb.tap[422])={vnom*422/666}
.nodeset v(xdut.xfb.tap[423])={vnom*423/666}
.nodeset v(xdut.xfb.tap[424])={vnom*424/666}
.nodeset v(xdut.xfb.tap[425])={vnom*425/666}
.nodeset v(xdut.xfb.tap[426])={vnom*426/666}
.nodeset v(xdut.xfb.tap[427])={vnom*427/666}
.nodeset v(xdut.xfb.tap[428])={vnom*428/666}
.nodeset v(xdut.xfb.tap[429])={vnom*429/666}
.nodeset v(xdut.xfb.tap[430])={vnom*430/666}
.nodeset v(xdut.xfb.tap[431])={vnom*431/666}
.nodeset v(xdut.xfb.tap[432])={vnom*432/666}
.nodeset v(xdut.xfb.tap[433])={vnom*433/666}
.nodeset v(xdut.xfb.tap[434])={vnom*434/666}
.nodeset v(xdut.xfb.tap[435])={vnom*435/666}
.nodeset v(xdut.xfb.tap[436])={vnom*436/666}
.nodeset v(xdut.xfb.tap[437])={vnom*437/666}
.nodeset v(xdut.xfb.tap[438])={vnom*438/666}
.nodeset v(xdut.xfb.tap[439])={vnom*439/666}
.nodeset v(xdut.xfb.tap[440])={vnom*440/666}
.nodeset v(xdut.xfb.tap[441])={vnom*441/666}
.nodeset v(xdut.xfb.tap[442])={vnom*442/666}
.nodeset v(xdut.xfb.tap[443])={vnom*443/666}
.nodeset v(xdut.xfb.tap[444])={vnom*444/666}
.nodeset v(xdut.xfb.tap[445])={vnom*445/666}
.nodeset v(xdut.xfb.tap[446])={vnom*446/666}
.nodeset v(xdut.xfb.tap[447])={vnom*447/666}
.nodeset v(xdut.xfb.tap[448])={vnom*448/666}
.nodeset v(xdut.xfb.tap[449])={vnom*449/666}
.nodeset v(xdut.xfb.tap[450])={vnom*450/666}
.nodeset v(xdut.xfb.tap[451])={vnom*451/666}
.nodeset v(xdut.xfb.tap[452])={vnom*452/666}
.nodeset v(xdut.xfb.tap[453])={vnom*453/666}
.nodeset v(xdut.xfb.tap[454])={vnom*454/666}
.nodeset v(xdut.xfb.tap[455])={vnom*455/666}
.nodeset v(xdut.xfb.tap[456])={vnom*456/666}
.nodeset v(xdut.xfb.tap[457])={vnom*457/666}
.nodeset v(xdut.xfb.tap[458])={vnom*458/666}
.nodeset v(xdut.xfb.tap[459])={vnom*459/666}
.nodeset v(xdut.xfb.tap[460])={vnom*460/666}
.nodeset v(xdut.xfb.tap[461])={vnom*461/666}
.nodeset v(xdut.xfb.tap[462])={vnom*462/666}
.nodeset v(xdut.xfb.tap[463])={vnom*463/666}
.nodeset v(xdut.xfb.tap[464])={vnom*464/666}
.nodeset v(xdut.xfb.tap[465])={vnom*465/666}
.nodeset v(xdut.xfb.tap[466])={vnom*466/666}
.nodeset v(xdut.xfb.tap[467])={vnom*467/666}
.nodeset v(xdut.xfb.tap[468])={vnom*468/666}
.nodeset v(xdut.xfb.tap[469])={vnom*469/666}
.nodeset v(xdut.xfb.tap[470])={vnom*470/666}
.nodeset v(xdut.xfb.tap[471])={vnom*471/666}
.nodeset v(xdut.xfb.tap[472])={vnom*472/666}
.nodeset v(xdut.xfb.tap[473])={vnom*473/666}
.nodeset v(xdut.xfb.tap[474])={vnom*474/666}
.nodeset v(xdut.xfb.tap[475])={vnom*475/666}
.nodeset v(xdut.xfb.tap[476])={vnom*476/666}
.nodeset v(xdut.xfb.tap[477])={vnom*477/666}
.nodeset v(xdut.xfb.tap[478])={vnom*478/666}
.nodeset v(xdut.xfb.tap[479])={vnom*479/666}
.nodeset v(xdut.xfb.tap[480])={vnom*480/666}
.nodeset v(xdut.xfb.tap[481])={vnom*481/666}
.nodeset v(xdut.xfb.tap[482])={vnom*482/666}
.nodeset v(xdut.xfb.tap[483])={vnom*483/666}
.nodeset v(xdut.xfb.tap[484])={vnom*484/666}
.nodeset v(xdut.xfb.tap[485])={vnom*485/666}
.nodeset v(xdut.xfb.tap[486])={vnom*486/666}
.nodeset v(xdut.xfb.tap[487])={vnom*487/666}
.nodeset v(xdut.xfb.tap[488])={vnom*488/666}
.nodeset v(xdut.xfb.tap[489])={vnom*489/666}
.nodeset v(xdut.xfb.tap[490])={vnom*490/666}
.nodeset v(xdut.xfb.tap[491])={vnom*491/666}
.nodeset v(xdut.xfb.tap[492])={vnom*492/666}
.nodeset v(xdut.xfb.tap[493])={vnom*493/666}
.nodeset v(xdut.xfb.tap[494])={vnom*494/666}
.nodeset v(xdut.xfb.tap[495])={vnom*495/666}
.nodeset v(xdut.xfb.tap[496])={vnom*496/666}
.nodeset v(xdut.xfb.tap[497])={vnom*497/666}
.nodeset v(xdut.xfb.tap[498])={vnom*498/666}
.nodeset v(xdut.xfb.tap[499])={vnom*499/666}
.nodeset v(xdut.xfb.tap[500])={vnom*500/666}
.nodeset v(xdut.xfb.tap[501])={vnom*501/666}
.nodeset v(xdut.xfb.tap[502])={vnom*502/666}
.nodeset v(xdut.xfb.tap[503])={vnom*503/666}
.nodeset v(xdut.xfb.tap[504])={vnom*504/666}
.nodeset v(xdut.xfb.tap[505])={vnom*505/666}
.nodeset v(xdut.xfb.tap[506])={vnom*506/666}
.nodeset v(xdut.xfb.tap[507])={vnom*507/666}
.nodeset v(xdut.xfb.tap[508])={vnom*508/666}
.nodeset v(xdut.xfb.tap[509])={vnom*509/666}
.nodeset v(xdut.xfb.tap[510])={vnom*510/666}
.nodeset v(xdut.xfb.tap[511])={vnom*511/666}
.nodeset v(xdut.xfb.tap[512])={vnom*512/666}
.nodeset v(xdut.xfb.tap[513])={vnom*513/666}
.nodeset v(xdut.xfb.tap[514])={vnom*514/666}
.nodeset v(xdut.xfb.tap[515])={vnom*515/666}
.nodeset v(xdut.xfb.tap[516])={vnom*516/666}
.nodeset v(xdut.xfb.tap[517])={vnom*517/666}
.nodeset v(xdut.xfb.tap[518])={vnom*518/666}
.nodeset v(xdut.xfb.tap[519])={vnom*519/666}
.nodeset v(xdut.xfb.tap[520])={vnom*520/666}
.nodeset v(xdut.xfb.tap[521])={vnom*521/666}
.nodeset v(xdut.xfb.tap[522])={vnom*522/666}
.nodeset v(xdut.xfb.tap[523])={vnom*523/666}
.nodeset v(xdut.xfb.tap[524])={vnom*524/666}
.nodeset v(xdut.xfb.tap[525])={vnom*525/666}
.nodeset v(xdut.xfb.tap[526])={vnom*526/666}
.nodeset v(xdut.xfb.tap[527])={vnom*527/666}
.nodeset v(xdut.xfb.tap[528])={vnom*528/666}
.nodeset v(xdut.xfb.tap[529])={vnom*529/666}
.nodeset v(xdut.xfb.tap[530])={vnom*530/666}
.nodeset v(xdut.xfb.tap[531])={vnom*531/666}
.nodeset v(xdut.xfb.tap[532])={vnom*532/666}
.nodeset v(xdut.xfb.tap[533])={vnom*533/666}
.nodeset v(xdut.xfb.tap[534])={vnom*534/666}
.nodeset v(xdut.xfb.tap[535])={vnom*535/666}
.nodeset v(xdut.xfb.tap[536])={vnom*536/666}
.nodeset v(xdut.xfb.tap[537])={vnom*537/666}
.nodeset v(xdut.xfb.tap[538])={vnom*538/666}
.nodeset v(xdut.xfb.tap[539])={vnom*539/666}
.nodeset v(xdut.xfb.tap[540])={vnom*540/666}
.nodeset v(xdut.xfb.tap[541])={vnom*541/666}
.nodeset v(xdut.xfb.tap[542])={vnom*542/666}
.nodeset v(xdut.xfb.tap[543])={vnom*543/666}
.nodeset v(xdut.xfb.tap[544])={vnom*544/666}
.nodeset v(xdut.xfb.tap[545])={vnom*545/666}
.nodeset v(xdut.xfb.tap[546])={vnom*546/666}
.nodeset v(xdut.xfb.tap[547])={vnom*547/666}
.nodeset v(xdut.xfb.tap[548])={vnom*548/666}
.nodeset v(xdut.xfb.tap[549])={vnom*549/666}
.nodeset v(xdut.xfb.tap[550])={vnom*550/666}
.nodeset v(xdut.xfb.tap[551])={vnom*551/666}
.nodeset v(xdut.xfb.tap[552])={vnom*552/666}
.nodeset v(xdut.xfb.tap[553])={vnom*553/666}
.nodeset v(xdut.xfb.tap[554])={vnom*554/666}
.nodeset v(xdut.xfb.tap[555])={vnom*555/666}
.nodeset v(xdut.xfb.tap[556])={vnom*556/666}
.nodeset v(xdut.xfb.tap[557])={vnom*557/666}
.nodeset v(xdut.xfb.tap[558])={vnom*558/666}
.nodeset v(xdut.xfb.tap[559])={vnom*559/666}
.nodeset v(xdut.xfb.tap[560])={vnom*560/666}
.nodeset v(xdut.xfb.tap[561])={vnom*561/666}
.nodeset v(xdut.xfb.tap[562])={vnom*562/666}
.nodeset v(xdut.xfb.tap[563])={vnom*563/666}
.nodeset v(xdut.xfb.tap[564])={vnom*564/666}
.nodeset v(xdut.xfb.tap[565])={vnom*565/666}
.nodeset v(xdut.xfb.tap[566])={vnom*566/666}
.nodeset v(xdut.xfb.tap[567])={vnom*567/666}
.nodeset v(xdut.xfb.tap[568])={vnom*568/666}
.nodeset v(xdut.xfb.tap[569])={vnom*569/666}
.nodeset v(xdut.xfb.tap[570])={vnom*570/666}
.nodeset v(xdut.xfb.tap[571])={vnom*571/666}
.nodeset v(xdut.xfb.tap[572])={vnom*572/666}
.nodeset v(xdut.xfb.tap[573])={vnom*573/666}
.nodeset v(xdut.xfb.tap[574])={vnom*574/666}
.nodeset v(xdut.xfb.tap[575])={vnom*575/666}
.nodeset v(xdut.xfb.tap[576])={vnom*576/666}
.nodeset v(xdut.xfb.tap[577])={vnom*577/666}
.nodeset v(xdut.xfb.tap[578])={vnom*578/666}
.nodeset v(xdut.xfb.tap[579])={vnom*579/666}
.nodeset v(xdut.xfb.tap[580])={vnom*580/666}
.nodeset v(xdut.xfb.tap[581])={vnom*581/666}
.nodeset v(xdut.xfb.tap[582])={vnom*582/666}
.nodeset v(xdut.xfb.tap[583])={vnom*583/666}
.nodeset v(xdut.xfb.tap[584])={vnom*584/666}
.nodeset v(xdut.xfb.tap[585])={vnom*585/666}
.nodeset v(xdut.xfb.tap[586])={vnom*586/666}
.nodeset v(xdut.xfb.tap[587])={vnom*587/666}
.nodeset v(xdut.xfb.tap[588])={vnom*588/666}
.nodeset v(xdut.xfb.tap[589])={vnom*589/666}
.nodeset v(xdut.xfb.tap[590])={vnom*590/666}
.nodeset v(xdut.xfb.tap[591])={vnom*591/666}
.nodeset v(xdut.xfb.tap[592])={vnom*592/666}
.nodeset v(xdut.xfb.tap[593])={vnom*593/666}
.nodeset v(xdut.xfb.tap[594])={vnom*594/666}
.nodeset v(xdut.xfb.tap[595])={vnom*595/666}
.nodeset v(xdut.xfb.tap[596])={vnom*596/666}
.nodeset v(xdut.xfb.tap[597])={vnom*597/666}
.nodeset v(xdut.xfb.tap[598])={vnom*598/666}
.nodeset v(xdut.xfb.tap[599])={vnom*599/666}
.nodeset v(xdut.xfb.tap[600])={vnom*600/666}
.nodeset v(xdut.xfb.tap[601])={vnom*601/666}
.nodeset v(xdut.xfb.tap[602])={vnom*602/666}
.nodeset v(xdut.xfb.tap[603])={vnom*603/666}
.nodeset v(xdut.xfb.tap[604])={vnom*604/666}
.nodeset v(xdut.xfb.tap[605])={vnom*605/666}
.nodeset v(xdut.xfb.tap[606])={vnom*606/666}
.nodeset v(xdut.xfb.tap[607])={vnom*607/666}
.nodeset v(xdut.xfb.tap[608])={vnom*608/666}
.nodeset v(xdut.xfb.tap[609])={vnom*609/666}
.nodeset v(xdut.xfb.tap[610])={vnom*610/666}
.nodeset v(xdut.xfb.tap[611])={vnom*611/666}
.nodeset v(xdut.xfb.tap[612])={vnom*612/666}
.nodeset v(xdut.xfb.tap[613])={vnom*613/666}
.nodeset v(xdut.xfb.tap[614])={vnom*614/666}
.nodeset v(xdut.xfb.tap[615])={vnom*615/666}
.nodeset v(xdut.xfb.tap[616])={vnom*616/666}
.nodeset v(xdut.xfb.tap[617])={vnom*617/666}
.nodeset v(xdut.xfb.tap[618])={vnom*618/666}
.nodeset v(xdut.xfb.tap[619])={vnom*619/666}
.nodeset v(xdut.xfb.tap[620])={vnom*620/666}
.nodeset v(xdut.xfb.tap[621])={vnom*621/666}
.nodeset v(xdut.xfb.tap[622])={vnom*622/666}
.nodeset v(xdut.xfb.tap[623])={vnom*623/666}
.nodeset v(xdut.xfb.tap[624])={vnom*624/666}
.nodeset v(xdut.xfb.tap[625])={vnom*625/666}
.nodeset v(xdut.xfb.tap[626])={vnom*626/666}
.nodeset v(xdut.xfb.tap[627])={vnom*627/666}
.nodeset v(xdut.xfb.tap[628])={vnom*628/666}
.nodeset v(xdut.xfb.tap[629])={vnom*629/666}
.nodeset v(xdut.xfb.tap[630])={vnom*630/666}
.nodeset v(xdut.xfb.tap[631])={vnom*631/666}
.nodeset v(xdut.xfb.tap[632])={vnom*632/666}
.nodeset v(xdut.xfb.tap[633])={vnom*633/666}
.nodeset v(xdut.xfb.tap[634])={vnom*634/666}
.nodeset v(xdut.xfb.tap[635])={vnom*635/666}
.nodeset v(xdut.xfb.tap[636])={vnom*636/666}
.nodeset v(xdut.xfb.tap[637])={vnom*637/666}
.nodeset v(xdut.xfb.tap[638])={vnom*638/666}
.nodeset v(xdut.xfb.tap[639])={vnom*639/666}
.nodeset v(xdut.xfb.tap[640])={vnom*640/666}
.nodeset v(xdut.xfb.tap[641])={vnom*641/666}
.nodeset v(xdut.xfb.tap[642])={vnom*642/666}
.nodeset v(xdut.xfb.tap[643])={vnom*643/666}
.nodeset v(xdut.xfb.tap[644])={vnom*644/666}
.nodeset v(xdut.xfb.tap[645])={vnom*645/666}
.nodeset v(xdut.xfb.tap[646])={vnom*646/666}
.nodeset v(xdut.xfb.tap[647])={vnom*647/666}
.nodeset v(xdut.xfb.tap[648])={vnom*648/666}
.nodeset v(xdut.xfb.tap[649])={vnom*649/666}
.nodeset v(xdut.xfb.tap[650])={vnom*650/666}
.nodeset v(xdut.xfb.tap[651])={vnom*651/666}
.nodeset v(xdut.xfb.tap[652])={vnom*652/666}
.nodeset v(xdut.xfb.tap[653])={vnom*653/666}
.nodeset v(xdut.xfb.tap[654])={vnom*654/666}
.nodeset v(xdut.xfb.tap[655])={vnom*655/666}
.nodeset v(xdut.xfb.tap[656])={vnom*656/666}
.nodeset v(xdut.xfb.tap[657])={vnom*657/666}
.nodeset v(xdut.xfb.tap[658])={vnom*658/666}
.nodeset v(xdut.xfb.tap[659])={vnom*659/666}
.nodeset v(xdut.xfb.tap[660])={vnom*660/666}
.nodeset v(xdut.xfb.tap[661])={vnom*661/666}
.nodeset v(xdut.xfb.tap[662])={vnom*662/666}
.nodeset v(xdut.xfb.tap[663])={vnom*663/666}
.nodeset v(xdut.xfb.tap[664])={vnom*664/666}
.nodeset v(xdut.xfb.tap[665])={vnom*665/666}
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
.nodeset v(xdut.tail)=1.3
.nodeset v(xdut.isense)=1.1
.nodeset v(xdut.xbuf.a)=0.6
.nodeset v(xdut.xbuf.b)=0.63
.nodeset v(xdut.xbuf.pu)={vdd - 1.0}
.nodeset v(xdut.xbuf.yg)={vdd - 0.21}
.nodeset v(xdut.xbuf.yr)={vdd - 0.21}
.nodeset v(xdut.xabl.pd)={vdd - 0.95}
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
