v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=pin1 lab=tap3}
C {ipin.sym} -200 40 0 0 {name=pin2 lab=tap2}
C {ipin.sym} -200 80 0 0 {name=pin3 lab=tap1}
C {ipin.sym} -200 120 0 0 {name=pin4 lab=tap0}
C {ipin.sym} -200 160 0 0 {name=pin5 lab=rst}
C {opin.sym} -200 200 0 0 {name=pin6 lab=e0}
C {opin.sym} -200 240 0 0 {name=pin7 lab=e0b}
C {opin.sym} -200 280 0 0 {name=pin8 lab=e1}
C {opin.sym} -200 320 0 0 {name=pin9 lab=e1b}
C {opin.sym} -200 360 0 0 {name=pin10 lab=e2}
C {opin.sym} -200 400 0 0 {name=pin11 lab=e2b}
C {opin.sym} -200 440 0 0 {name=pin12 lab=e3}
C {opin.sym} -200 480 0 0 {name=pin13 lab=e3b}
C {opin.sym} -200 520 0 0 {name=pin14 lab=c0}
C {opin.sym} -200 560 0 0 {name=pin15 lab=c0b}
C {opin.sym} -200 600 0 0 {name=pin16 lab=c1}
C {opin.sym} -200 640 0 0 {name=pin17 lab=c2}
C {opin.sym} -200 680 0 0 {name=pin18 lab=c3}
C {opin.sym} -200 720 0 0 {name=pin19 lab=rstb}
C {iopin.sym} -200 760 0 0 {name=pin20 lab=vdd}
C {iopin.sym} -200 800 0 0 {name=pin21 lab=vss}
C {pfet.sym} 200 100 0 0 {name=pi0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=tap0b}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=tap0}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {1 fin: static input complement} 260 140 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=ni0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=tap0b}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=tap0}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vss}
T {1 fin: static input complement} 660 140 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=pi1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=tap1b}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=tap1}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vdd}
T {1 fin: static input complement} 1060 140 0 0 0.2 0.2 {}
C {nfet.sym} 1400 100 0 0 {name=ni1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=tap1b}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=tap1}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vss}
T {1 fin: static input complement} 1460 140 0 0 0.2 0.2 {}
C {pfet.sym} 1800 100 0 0 {name=pi2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 70 0 0 {name=lab17 lab=tap2b}
C {lab_pin.sym} 1780 100 0 0 {name=lab18 lab=tap2}
C {lab_pin.sym} 1820 130 0 0 {name=lab19 lab=vdd}
C {lab_pin.sym} 1820 100 0 0 {name=lab20 lab=vdd}
T {1 fin: static input complement} 1860 140 0 0 0.2 0.2 {}
C {nfet.sym} 2200 100 0 0 {name=ni2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 70 0 0 {name=lab21 lab=tap2b}
C {lab_pin.sym} 2180 100 0 0 {name=lab22 lab=tap2}
C {lab_pin.sym} 2220 130 0 0 {name=lab23 lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=lab24 lab=vss}
T {1 fin: static input complement} 2260 140 0 0 0.2 0.2 {}
C {pfet.sym} 200 320 0 0 {name=pi3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 290 0 0 {name=lab25 lab=tap3b}
C {lab_pin.sym} 180 320 0 0 {name=lab26 lab=tap3}
C {lab_pin.sym} 220 350 0 0 {name=lab27 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=lab28 lab=vdd}
T {1 fin: static input complement} 260 360 0 0 0.2 0.2 {}
C {nfet.sym} 600 320 0 0 {name=ni3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 290 0 0 {name=lab29 lab=tap3b}
C {lab_pin.sym} 580 320 0 0 {name=lab30 lab=tap3}
C {lab_pin.sym} 620 350 0 0 {name=lab31 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=lab32 lab=vss}
T {1 fin: static input complement} 660 360 0 0 0.2 0.2 {}
C {pfet.sym} 1000 320 0 0 {name=pe0a model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 290 0 0 {name=lab33 lab=e0b}
C {lab_pin.sym} 980 320 0 0 {name=lab34 lab=tap1b}
C {lab_pin.sym} 1020 350 0 0 {name=lab35 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=lab36 lab=vdd}
T {3 fins: the complement drives a latch input too} 1060 360 0 0 0.2 0.2 {}
C {pfet.sym} 1400 320 0 0 {name=pe0b model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 290 0 0 {name=lab37 lab=e0b}
C {lab_pin.sym} 1380 320 0 0 {name=lab38 lab=tap0b}
C {lab_pin.sym} 1420 350 0 0 {name=lab39 lab=vdd}
C {lab_pin.sym} 1420 320 0 0 {name=lab40 lab=vdd}
T {3 fins: the complement drives a latch input too} 1460 360 0 0 0.2 0.2 {}
C {nfet.sym} 1800 320 0 0 {name=ne0a model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 290 0 0 {name=lab41 lab=e0b}
C {lab_pin.sym} 1780 320 0 0 {name=lab42 lab=tap1b}
C {lab_pin.sym} 1820 350 0 0 {name=lab43 lab=xe0}
C {lab_pin.sym} 1820 320 0 0 {name=lab44 lab=vss}
T {3 fins: series pair} 1860 360 0 0 0.2 0.2 {}
C {nfet.sym} 2200 320 0 0 {name=ne0b model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 290 0 0 {name=lab45 lab=xe0}
C {lab_pin.sym} 2180 320 0 0 {name=lab46 lab=tap0b}
C {lab_pin.sym} 2220 350 0 0 {name=lab47 lab=vss}
C {lab_pin.sym} 2220 320 0 0 {name=lab48 lab=vss}
T {3 fins: series pair} 2260 360 0 0 0.2 0.2 {}
C {pfet.sym} 200 540 0 0 {name=pe0i model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 510 0 0 {name=lab49 lab=e0}
C {lab_pin.sym} 180 540 0 0 {name=lab50 lab=e0b}
C {lab_pin.sym} 220 570 0 0 {name=lab51 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=lab52 lab=vdd}
T {3 fins: overdrives the keepers of four latches} 260 580 0 0 0.2 0.2 {}
C {nfet.sym} 600 540 0 0 {name=ne0i model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 510 0 0 {name=lab53 lab=e0}
C {lab_pin.sym} 580 540 0 0 {name=lab54 lab=e0b}
C {lab_pin.sym} 620 570 0 0 {name=lab55 lab=vss}
C {lab_pin.sym} 620 540 0 0 {name=lab56 lab=vss}
T {3 fins: overdrives the keepers of four latches} 660 580 0 0 0.2 0.2 {}
C {pfet.sym} 1000 540 0 0 {name=pe1a model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 510 0 0 {name=lab57 lab=e1b}
C {lab_pin.sym} 980 540 0 0 {name=lab58 lab=tap1b}
C {lab_pin.sym} 1020 570 0 0 {name=lab59 lab=vdd}
C {lab_pin.sym} 1020 540 0 0 {name=lab60 lab=vdd}
T {3 fins: the complement drives a latch input too} 1060 580 0 0 0.2 0.2 {}
C {pfet.sym} 1400 540 0 0 {name=pe1b model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 510 0 0 {name=lab61 lab=e1b}
C {lab_pin.sym} 1380 540 0 0 {name=lab62 lab=tap0}
C {lab_pin.sym} 1420 570 0 0 {name=lab63 lab=vdd}
C {lab_pin.sym} 1420 540 0 0 {name=lab64 lab=vdd}
T {3 fins: the complement drives a latch input too} 1460 580 0 0 0.2 0.2 {}
C {nfet.sym} 1800 540 0 0 {name=ne1a model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 510 0 0 {name=lab65 lab=e1b}
C {lab_pin.sym} 1780 540 0 0 {name=lab66 lab=tap1b}
C {lab_pin.sym} 1820 570 0 0 {name=lab67 lab=xe1}
C {lab_pin.sym} 1820 540 0 0 {name=lab68 lab=vss}
T {3 fins: series pair} 1860 580 0 0 0.2 0.2 {}
C {nfet.sym} 2200 540 0 0 {name=ne1b model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 510 0 0 {name=lab69 lab=xe1}
C {lab_pin.sym} 2180 540 0 0 {name=lab70 lab=tap0}
C {lab_pin.sym} 2220 570 0 0 {name=lab71 lab=vss}
C {lab_pin.sym} 2220 540 0 0 {name=lab72 lab=vss}
T {3 fins: series pair} 2260 580 0 0 0.2 0.2 {}
C {pfet.sym} 200 760 0 0 {name=pe1i model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 730 0 0 {name=lab73 lab=e1}
C {lab_pin.sym} 180 760 0 0 {name=lab74 lab=e1b}
C {lab_pin.sym} 220 790 0 0 {name=lab75 lab=vdd}
C {lab_pin.sym} 220 760 0 0 {name=lab76 lab=vdd}
T {3 fins: overdrives the keepers of four latches} 260 800 0 0 0.2 0.2 {}
C {nfet.sym} 600 760 0 0 {name=ne1i model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 730 0 0 {name=lab77 lab=e1}
C {lab_pin.sym} 580 760 0 0 {name=lab78 lab=e1b}
C {lab_pin.sym} 620 790 0 0 {name=lab79 lab=vss}
C {lab_pin.sym} 620 760 0 0 {name=lab80 lab=vss}
T {3 fins: overdrives the keepers of four latches} 660 800 0 0 0.2 0.2 {}
C {pfet.sym} 1000 760 0 0 {name=pe2a model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 730 0 0 {name=lab81 lab=e2b}
C {lab_pin.sym} 980 760 0 0 {name=lab82 lab=tap1}
C {lab_pin.sym} 1020 790 0 0 {name=lab83 lab=vdd}
C {lab_pin.sym} 1020 760 0 0 {name=lab84 lab=vdd}
T {3 fins: the complement drives a latch input too} 1060 800 0 0 0.2 0.2 {}
C {pfet.sym} 1400 760 0 0 {name=pe2b model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 730 0 0 {name=lab85 lab=e2b}
C {lab_pin.sym} 1380 760 0 0 {name=lab86 lab=tap0b}
C {lab_pin.sym} 1420 790 0 0 {name=lab87 lab=vdd}
C {lab_pin.sym} 1420 760 0 0 {name=lab88 lab=vdd}
T {3 fins: the complement drives a latch input too} 1460 800 0 0 0.2 0.2 {}
C {nfet.sym} 1800 760 0 0 {name=ne2a model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 730 0 0 {name=lab89 lab=e2b}
C {lab_pin.sym} 1780 760 0 0 {name=lab90 lab=tap1}
C {lab_pin.sym} 1820 790 0 0 {name=lab91 lab=xe2}
C {lab_pin.sym} 1820 760 0 0 {name=lab92 lab=vss}
T {3 fins: series pair} 1860 800 0 0 0.2 0.2 {}
C {nfet.sym} 2200 760 0 0 {name=ne2b model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 730 0 0 {name=lab93 lab=xe2}
C {lab_pin.sym} 2180 760 0 0 {name=lab94 lab=tap0b}
C {lab_pin.sym} 2220 790 0 0 {name=lab95 lab=vss}
C {lab_pin.sym} 2220 760 0 0 {name=lab96 lab=vss}
T {3 fins: series pair} 2260 800 0 0 0.2 0.2 {}
C {pfet.sym} 200 980 0 0 {name=pe2i model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 950 0 0 {name=lab97 lab=e2}
C {lab_pin.sym} 180 980 0 0 {name=lab98 lab=e2b}
C {lab_pin.sym} 220 1010 0 0 {name=lab99 lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=lab100 lab=vdd}
T {3 fins: overdrives the keepers of four latches} 260 1020 0 0 0.2 0.2 {}
C {nfet.sym} 600 980 0 0 {name=ne2i model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 950 0 0 {name=lab101 lab=e2}
C {lab_pin.sym} 580 980 0 0 {name=lab102 lab=e2b}
C {lab_pin.sym} 620 1010 0 0 {name=lab103 lab=vss}
C {lab_pin.sym} 620 980 0 0 {name=lab104 lab=vss}
T {3 fins: overdrives the keepers of four latches} 660 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1000 980 0 0 {name=pe3a model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 950 0 0 {name=lab105 lab=e3b}
C {lab_pin.sym} 980 980 0 0 {name=lab106 lab=tap1}
C {lab_pin.sym} 1020 1010 0 0 {name=lab107 lab=vdd}
C {lab_pin.sym} 1020 980 0 0 {name=lab108 lab=vdd}
T {3 fins: the complement drives a latch input too} 1060 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1400 980 0 0 {name=pe3b model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 950 0 0 {name=lab109 lab=e3b}
C {lab_pin.sym} 1380 980 0 0 {name=lab110 lab=tap0}
C {lab_pin.sym} 1420 1010 0 0 {name=lab111 lab=vdd}
C {lab_pin.sym} 1420 980 0 0 {name=lab112 lab=vdd}
T {3 fins: the complement drives a latch input too} 1460 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1800 980 0 0 {name=ne3a model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 950 0 0 {name=lab113 lab=e3b}
C {lab_pin.sym} 1780 980 0 0 {name=lab114 lab=tap1}
C {lab_pin.sym} 1820 1010 0 0 {name=lab115 lab=xe3}
C {lab_pin.sym} 1820 980 0 0 {name=lab116 lab=vss}
T {3 fins: series pair} 1860 1020 0 0 0.2 0.2 {}
C {nfet.sym} 2200 980 0 0 {name=ne3b model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 950 0 0 {name=lab117 lab=xe3}
C {lab_pin.sym} 2180 980 0 0 {name=lab118 lab=tap0}
C {lab_pin.sym} 2220 1010 0 0 {name=lab119 lab=vss}
C {lab_pin.sym} 2220 980 0 0 {name=lab120 lab=vss}
T {3 fins: series pair} 2260 1020 0 0 0.2 0.2 {}
C {pfet.sym} 200 1200 0 0 {name=pe3i model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 1170 0 0 {name=lab121 lab=e3}
C {lab_pin.sym} 180 1200 0 0 {name=lab122 lab=e3b}
C {lab_pin.sym} 220 1230 0 0 {name=lab123 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=lab124 lab=vdd}
T {3 fins: overdrives the keepers of four latches} 260 1240 0 0 0.2 0.2 {}
C {nfet.sym} 600 1200 0 0 {name=ne3i model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 1170 0 0 {name=lab125 lab=e3}
C {lab_pin.sym} 580 1200 0 0 {name=lab126 lab=e3b}
C {lab_pin.sym} 620 1230 0 0 {name=lab127 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=lab128 lab=vss}
T {3 fins: overdrives the keepers of four latches} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=pc0a model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 1170 0 0 {name=lab129 lab=c0b}
C {lab_pin.sym} 980 1200 0 0 {name=lab130 lab=tap3b}
C {lab_pin.sym} 1020 1230 0 0 {name=lab131 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=lab132 lab=vdd}
T {3 fins: the complement drives a latch input too} 1060 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1200 0 0 {name=pc0b model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 1170 0 0 {name=lab133 lab=c0b}
C {lab_pin.sym} 1380 1200 0 0 {name=lab134 lab=tap2b}
C {lab_pin.sym} 1420 1230 0 0 {name=lab135 lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=lab136 lab=vdd}
T {3 fins: the complement drives a latch input too} 1460 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=nc0a model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 1170 0 0 {name=lab137 lab=c0b}
C {lab_pin.sym} 1780 1200 0 0 {name=lab138 lab=tap3b}
C {lab_pin.sym} 1820 1230 0 0 {name=lab139 lab=xc0}
C {lab_pin.sym} 1820 1200 0 0 {name=lab140 lab=vss}
T {3 fins: series pair} 1860 1240 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1200 0 0 {name=nc0b model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 1170 0 0 {name=lab141 lab=xc0}
C {lab_pin.sym} 2180 1200 0 0 {name=lab142 lab=tap2b}
C {lab_pin.sym} 2220 1230 0 0 {name=lab143 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=lab144 lab=vss}
T {3 fins: series pair} 2260 1240 0 0 0.2 0.2 {}
C {pfet.sym} 200 1420 0 0 {name=pc0i model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 1390 0 0 {name=lab145 lab=c0}
C {lab_pin.sym} 180 1420 0 0 {name=lab146 lab=c0b}
C {lab_pin.sym} 220 1450 0 0 {name=lab147 lab=vdd}
C {lab_pin.sym} 220 1420 0 0 {name=lab148 lab=vdd}
T {3 fins: overdrives the keepers of four latches} 260 1460 0 0 0.2 0.2 {}
C {nfet.sym} 600 1420 0 0 {name=nc0i model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 1390 0 0 {name=lab149 lab=c0}
C {lab_pin.sym} 580 1420 0 0 {name=lab150 lab=c0b}
C {lab_pin.sym} 620 1450 0 0 {name=lab151 lab=vss}
C {lab_pin.sym} 620 1420 0 0 {name=lab152 lab=vss}
T {3 fins: overdrives the keepers of four latches} 660 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1420 0 0 {name=pc1a model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 1390 0 0 {name=lab153 lab=c1b}
C {lab_pin.sym} 980 1420 0 0 {name=lab154 lab=tap3b}
C {lab_pin.sym} 1020 1450 0 0 {name=lab155 lab=vdd}
C {lab_pin.sym} 1020 1420 0 0 {name=lab156 lab=vdd}
T {3 fins: the complement drives a latch input too} 1060 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1420 0 0 {name=pc1b model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 1390 0 0 {name=lab157 lab=c1b}
C {lab_pin.sym} 1380 1420 0 0 {name=lab158 lab=tap2}
C {lab_pin.sym} 1420 1450 0 0 {name=lab159 lab=vdd}
C {lab_pin.sym} 1420 1420 0 0 {name=lab160 lab=vdd}
T {3 fins: the complement drives a latch input too} 1460 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1420 0 0 {name=nc1a model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 1390 0 0 {name=lab161 lab=c1b}
C {lab_pin.sym} 1780 1420 0 0 {name=lab162 lab=tap3b}
C {lab_pin.sym} 1820 1450 0 0 {name=lab163 lab=xc1}
C {lab_pin.sym} 1820 1420 0 0 {name=lab164 lab=vss}
T {3 fins: series pair} 1860 1460 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1420 0 0 {name=nc1b model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 1390 0 0 {name=lab165 lab=xc1}
C {lab_pin.sym} 2180 1420 0 0 {name=lab166 lab=tap2}
C {lab_pin.sym} 2220 1450 0 0 {name=lab167 lab=vss}
C {lab_pin.sym} 2220 1420 0 0 {name=lab168 lab=vss}
T {3 fins: series pair} 2260 1460 0 0 0.2 0.2 {}
C {pfet.sym} 200 1640 0 0 {name=pc1i model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 1610 0 0 {name=lab169 lab=c1}
C {lab_pin.sym} 180 1640 0 0 {name=lab170 lab=c1b}
C {lab_pin.sym} 220 1670 0 0 {name=lab171 lab=vdd}
C {lab_pin.sym} 220 1640 0 0 {name=lab172 lab=vdd}
T {3 fins: overdrives the keepers of four latches} 260 1680 0 0 0.2 0.2 {}
C {nfet.sym} 600 1640 0 0 {name=nc1i model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 1610 0 0 {name=lab173 lab=c1}
C {lab_pin.sym} 580 1640 0 0 {name=lab174 lab=c1b}
C {lab_pin.sym} 620 1670 0 0 {name=lab175 lab=vss}
C {lab_pin.sym} 620 1640 0 0 {name=lab176 lab=vss}
T {3 fins: overdrives the keepers of four latches} 660 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1640 0 0 {name=pc2a model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 1610 0 0 {name=lab177 lab=c2b}
C {lab_pin.sym} 980 1640 0 0 {name=lab178 lab=tap3}
C {lab_pin.sym} 1020 1670 0 0 {name=lab179 lab=vdd}
C {lab_pin.sym} 1020 1640 0 0 {name=lab180 lab=vdd}
T {3 fins: the complement drives a latch input too} 1060 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1640 0 0 {name=pc2b model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 1610 0 0 {name=lab181 lab=c2b}
C {lab_pin.sym} 1380 1640 0 0 {name=lab182 lab=tap2b}
C {lab_pin.sym} 1420 1670 0 0 {name=lab183 lab=vdd}
C {lab_pin.sym} 1420 1640 0 0 {name=lab184 lab=vdd}
T {3 fins: the complement drives a latch input too} 1460 1680 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1640 0 0 {name=nc2a model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 1610 0 0 {name=lab185 lab=c2b}
C {lab_pin.sym} 1780 1640 0 0 {name=lab186 lab=tap3}
C {lab_pin.sym} 1820 1670 0 0 {name=lab187 lab=xc2}
C {lab_pin.sym} 1820 1640 0 0 {name=lab188 lab=vss}
T {3 fins: series pair} 1860 1680 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1640 0 0 {name=nc2b model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 1610 0 0 {name=lab189 lab=xc2}
C {lab_pin.sym} 2180 1640 0 0 {name=lab190 lab=tap2b}
C {lab_pin.sym} 2220 1670 0 0 {name=lab191 lab=vss}
C {lab_pin.sym} 2220 1640 0 0 {name=lab192 lab=vss}
T {3 fins: series pair} 2260 1680 0 0 0.2 0.2 {}
C {pfet.sym} 200 1860 0 0 {name=pc2i model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 1830 0 0 {name=lab193 lab=c2}
C {lab_pin.sym} 180 1860 0 0 {name=lab194 lab=c2b}
C {lab_pin.sym} 220 1890 0 0 {name=lab195 lab=vdd}
C {lab_pin.sym} 220 1860 0 0 {name=lab196 lab=vdd}
T {3 fins: overdrives the keepers of four latches} 260 1900 0 0 0.2 0.2 {}
C {nfet.sym} 600 1860 0 0 {name=nc2i model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 1830 0 0 {name=lab197 lab=c2}
C {lab_pin.sym} 580 1860 0 0 {name=lab198 lab=c2b}
C {lab_pin.sym} 620 1890 0 0 {name=lab199 lab=vss}
C {lab_pin.sym} 620 1860 0 0 {name=lab200 lab=vss}
T {3 fins: overdrives the keepers of four latches} 660 1900 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1860 0 0 {name=pc3a model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 1830 0 0 {name=lab201 lab=c3b}
C {lab_pin.sym} 980 1860 0 0 {name=lab202 lab=tap3}
C {lab_pin.sym} 1020 1890 0 0 {name=lab203 lab=vdd}
C {lab_pin.sym} 1020 1860 0 0 {name=lab204 lab=vdd}
T {3 fins: the complement drives a latch input too} 1060 1900 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1860 0 0 {name=pc3b model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 1830 0 0 {name=lab205 lab=c3b}
C {lab_pin.sym} 1380 1860 0 0 {name=lab206 lab=tap2}
C {lab_pin.sym} 1420 1890 0 0 {name=lab207 lab=vdd}
C {lab_pin.sym} 1420 1860 0 0 {name=lab208 lab=vdd}
T {3 fins: the complement drives a latch input too} 1460 1900 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1860 0 0 {name=nc3a model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 1830 0 0 {name=lab209 lab=c3b}
C {lab_pin.sym} 1780 1860 0 0 {name=lab210 lab=tap3}
C {lab_pin.sym} 1820 1890 0 0 {name=lab211 lab=xc3}
C {lab_pin.sym} 1820 1860 0 0 {name=lab212 lab=vss}
T {3 fins: series pair} 1860 1900 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1860 0 0 {name=nc3b model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 1830 0 0 {name=lab213 lab=xc3}
C {lab_pin.sym} 2180 1860 0 0 {name=lab214 lab=tap2}
C {lab_pin.sym} 2220 1890 0 0 {name=lab215 lab=vss}
C {lab_pin.sym} 2220 1860 0 0 {name=lab216 lab=vss}
T {3 fins: series pair} 2260 1900 0 0 0.2 0.2 {}
C {pfet.sym} 200 2080 0 0 {name=pc3i model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 2050 0 0 {name=lab217 lab=c3}
C {lab_pin.sym} 180 2080 0 0 {name=lab218 lab=c3b}
C {lab_pin.sym} 220 2110 0 0 {name=lab219 lab=vdd}
C {lab_pin.sym} 220 2080 0 0 {name=lab220 lab=vdd}
T {3 fins: overdrives the keepers of four latches} 260 2120 0 0 0.2 0.2 {}
C {nfet.sym} 600 2080 0 0 {name=nc3i model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 2050 0 0 {name=lab221 lab=c3}
C {lab_pin.sym} 580 2080 0 0 {name=lab222 lab=c3b}
C {lab_pin.sym} 620 2110 0 0 {name=lab223 lab=vss}
C {lab_pin.sym} 620 2080 0 0 {name=lab224 lab=vss}
T {3 fins: overdrives the keepers of four latches} 660 2120 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2080 0 0 {name=prst model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 2050 0 0 {name=lab225 lab=rstb}
C {lab_pin.sym} 980 2080 0 0 {name=lab226 lab=rst}
C {lab_pin.sym} 1020 2110 0 0 {name=lab227 lab=vdd}
C {lab_pin.sym} 1020 2080 0 0 {name=lab228 lab=vdd}
T {2 fins: reset complement for three row latches} 1060 2120 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2080 0 0 {name=nrst model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 2050 0 0 {name=lab229 lab=rstb}
C {lab_pin.sym} 1380 2080 0 0 {name=lab230 lab=rst}
C {lab_pin.sym} 1420 2110 0 0 {name=lab231 lab=vss}
C {lab_pin.sym} 1420 2080 0 0 {name=lab232 lab=vss}
T {2 fins: reset complement for three row latches} 1460 2120 0 0 0.2 0.2 {}
C {capa.sym} 200 2400 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 2370 0 0 {name=lab233 lab=tap0b}
C {lab_pin.sym} 200 2430 0 0 {name=lab234 lab=vss}
C {capa.sym} 350 2400 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 2370 0 0 {name=lab235 lab=tap1b}
C {lab_pin.sym} 350 2430 0 0 {name=lab236 lab=vss}
C {capa.sym} 500 2400 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 2370 0 0 {name=lab237 lab=tap2b}
C {lab_pin.sym} 500 2430 0 0 {name=lab238 lab=vss}
C {capa.sym} 650 2400 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 2370 0 0 {name=lab239 lab=tap3b}
C {lab_pin.sym} 650 2430 0 0 {name=lab240 lab=vss}
C {capa.sym} 800 2400 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 2370 0 0 {name=lab241 lab=xe0}
C {lab_pin.sym} 800 2430 0 0 {name=lab242 lab=vss}
C {capa.sym} 950 2400 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 2370 0 0 {name=lab243 lab=xe1}
C {lab_pin.sym} 950 2430 0 0 {name=lab244 lab=vss}
C {capa.sym} 1100 2400 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 2370 0 0 {name=lab245 lab=xe2}
C {lab_pin.sym} 1100 2430 0 0 {name=lab246 lab=vss}
C {capa.sym} 1250 2400 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 2370 0 0 {name=lab247 lab=xe3}
C {lab_pin.sym} 1250 2430 0 0 {name=lab248 lab=vss}
C {capa.sym} 1400 2400 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 2370 0 0 {name=lab249 lab=xc0}
C {lab_pin.sym} 1400 2430 0 0 {name=lab250 lab=vss}
C {capa.sym} 1550 2400 0 0 {name=C10 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 2370 0 0 {name=lab251 lab=xc1}
C {lab_pin.sym} 1550 2430 0 0 {name=lab252 lab=vss}
C {capa.sym} 1700 2400 0 0 {name=C11 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1700 2370 0 0 {name=lab253 lab=xc2}
C {lab_pin.sym} 1700 2430 0 0 {name=lab254 lab=vss}
C {capa.sym} 1850 2400 0 0 {name=C12 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1850 2370 0 0 {name=lab255 lab=xc3}
C {lab_pin.sym} 1850 2430 0 0 {name=lab256 lab=vss}
C {capa.sym} 200 2550 0 0 {name=C13 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 2520 0 0 {name=lab257 lab=c1b}
C {lab_pin.sym} 200 2580 0 0 {name=lab258 lab=vss}
C {capa.sym} 350 2550 0 0 {name=C14 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 2520 0 0 {name=lab259 lab=c2b}
C {lab_pin.sym} 350 2580 0 0 {name=lab260 lab=vss}
C {capa.sym} 500 2550 0 0 {name=C15 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 2520 0 0 {name=lab261 lab=c3b}
C {lab_pin.sym} 500 2580 0 0 {name=lab262 lab=vss}
