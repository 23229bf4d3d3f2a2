v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=pin1 lab=f5}
C {ipin.sym} -200 40 0 0 {name=pin2 lab=f4}
C {ipin.sym} -200 80 0 0 {name=pin3 lab=f3}
C {ipin.sym} -200 120 0 0 {name=pin4 lab=f2}
C {ipin.sym} -200 160 0 0 {name=pin5 lab=f1}
C {ipin.sym} -200 200 0 0 {name=pin6 lab=f0}
C {opin.sym} -200 240 0 0 {name=pin7 lab=t0b}
C {opin.sym} -200 280 0 0 {name=pin8 lab=t1b}
C {opin.sym} -200 320 0 0 {name=pin9 lab=t2b}
C {opin.sym} -200 360 0 0 {name=pin10 lab=t4b}
C {opin.sym} -200 400 0 0 {name=pin11 lab=t5b}
C {opin.sym} -200 440 0 0 {name=pin12 lab=t6b}
C {opin.sym} -200 480 0 0 {name=pin13 lab=f5b}
C {opin.sym} -200 520 0 0 {name=pin14 lab=f2b}
C {opin.sym} -200 560 0 0 {name=pin15 lab=f1b}
C {opin.sym} -200 600 0 0 {name=pin16 lab=f0b}
C {iopin.sym} -200 640 0 0 {name=pin17 lab=vdd}
C {iopin.sym} -200 680 0 0 {name=pin18 lab=vss}
C {pfet.sym} 200 100 0 0 {name=p0a model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=t6b}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=f5}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 260 140 0 0 0.2 0.2 {}
C {pfet.sym} 600 100 0 0 {name=p0b model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=t6b}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=f4}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=vdd}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 660 140 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=p0c model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=t6b}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=f3}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 1060 140 0 0 0.2 0.2 {}
C {nfet.sym} 1400 100 0 0 {name=n0a model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=t6b}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=f5}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=x0a}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vss}
T {4 fins: stack of three} 1460 140 0 0 0.2 0.2 {}
C {nfet.sym} 1800 100 0 0 {name=n0b model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 70 0 0 {name=lab17 lab=x0a}
C {lab_pin.sym} 1780 100 0 0 {name=lab18 lab=f4}
C {lab_pin.sym} 1820 130 0 0 {name=lab19 lab=x0b}
C {lab_pin.sym} 1820 100 0 0 {name=lab20 lab=vss}
T {4 fins: stack of three} 1860 140 0 0 0.2 0.2 {}
C {nfet.sym} 2200 100 0 0 {name=n0c model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 70 0 0 {name=lab21 lab=x0b}
C {lab_pin.sym} 2180 100 0 0 {name=lab22 lab=f3}
C {lab_pin.sym} 2220 130 0 0 {name=lab23 lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=lab24 lab=vss}
T {4 fins: stack of three} 2260 140 0 0 0.2 0.2 {}
C {pfet.sym} 200 320 0 0 {name=p1a model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 290 0 0 {name=lab25 lab=t5b}
C {lab_pin.sym} 180 320 0 0 {name=lab26 lab=f5}
C {lab_pin.sym} 220 350 0 0 {name=lab27 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=lab28 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 260 360 0 0 0.2 0.2 {}
C {pfet.sym} 600 320 0 0 {name=p1b model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 290 0 0 {name=lab29 lab=t5b}
C {lab_pin.sym} 580 320 0 0 {name=lab30 lab=f4}
C {lab_pin.sym} 620 350 0 0 {name=lab31 lab=vdd}
C {lab_pin.sym} 620 320 0 0 {name=lab32 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 660 360 0 0 0.2 0.2 {}
C {nfet.sym} 1000 320 0 0 {name=n1a model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 290 0 0 {name=lab33 lab=t5b}
C {lab_pin.sym} 980 320 0 0 {name=lab34 lab=f5}
C {lab_pin.sym} 1020 350 0 0 {name=lab35 lab=x1}
C {lab_pin.sym} 1020 320 0 0 {name=lab36 lab=vss}
T {2 fins: overdrives a latch keeper} 1060 360 0 0 0.2 0.2 {}
C {nfet.sym} 1400 320 0 0 {name=n1b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 290 0 0 {name=lab37 lab=x1}
C {lab_pin.sym} 1380 320 0 0 {name=lab38 lab=f4}
C {lab_pin.sym} 1420 350 0 0 {name=lab39 lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=lab40 lab=vss}
T {2 fins: overdrives a latch keeper} 1460 360 0 0 0.2 0.2 {}
C {pfet.sym} 1800 320 0 0 {name=p2a model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 290 0 0 {name=lab41 lab=t4b}
C {lab_pin.sym} 1780 320 0 0 {name=lab42 lab=f5}
C {lab_pin.sym} 1820 350 0 0 {name=lab43 lab=vdd}
C {lab_pin.sym} 1820 320 0 0 {name=lab44 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 1860 360 0 0 0.2 0.2 {}
C {pfet.sym} 2200 320 0 0 {name=p2b model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 290 0 0 {name=lab45 lab=t4b}
C {lab_pin.sym} 2180 320 0 0 {name=lab46 lab=f4}
C {lab_pin.sym} 2220 350 0 0 {name=lab47 lab=x2p}
C {lab_pin.sym} 2220 320 0 0 {name=lab48 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 2260 360 0 0 0.2 0.2 {}
C {pfet.sym} 200 540 0 0 {name=p2c model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 510 0 0 {name=lab49 lab=x2p}
C {lab_pin.sym} 180 540 0 0 {name=lab50 lab=f3}
C {lab_pin.sym} 220 570 0 0 {name=lab51 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=lab52 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 260 580 0 0 0.2 0.2 {}
C {nfet.sym} 600 540 0 0 {name=n2a model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 510 0 0 {name=lab53 lab=t4b}
C {lab_pin.sym} 580 540 0 0 {name=lab54 lab=f5}
C {lab_pin.sym} 620 570 0 0 {name=lab55 lab=x2n}
C {lab_pin.sym} 620 540 0 0 {name=lab56 lab=vss}
T {2 fins: overdrives a latch keeper} 660 580 0 0 0.2 0.2 {}
C {nfet.sym} 1000 540 0 0 {name=n2b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 510 0 0 {name=lab57 lab=x2n}
C {lab_pin.sym} 980 540 0 0 {name=lab58 lab=f4}
C {lab_pin.sym} 1020 570 0 0 {name=lab59 lab=vss}
C {lab_pin.sym} 1020 540 0 0 {name=lab60 lab=vss}
T {2 fins: overdrives a latch keeper} 1060 580 0 0 0.2 0.2 {}
C {nfet.sym} 1400 540 0 0 {name=n2c model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 510 0 0 {name=lab61 lab=x2n}
C {lab_pin.sym} 1380 540 0 0 {name=lab62 lab=f3}
C {lab_pin.sym} 1420 570 0 0 {name=lab63 lab=vss}
C {lab_pin.sym} 1420 540 0 0 {name=lab64 lab=vss}
T {2 fins: overdrives a latch keeper} 1460 580 0 0 0.2 0.2 {}
C {pfet.sym} 1800 540 0 0 {name=p4a model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 510 0 0 {name=lab65 lab=x4p}
C {lab_pin.sym} 1780 540 0 0 {name=lab66 lab=f5}
C {lab_pin.sym} 1820 570 0 0 {name=lab67 lab=vdd}
C {lab_pin.sym} 1820 540 0 0 {name=lab68 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 1860 580 0 0 0.2 0.2 {}
C {pfet.sym} 2200 540 0 0 {name=p4b model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 510 0 0 {name=lab69 lab=t2b}
C {lab_pin.sym} 2180 540 0 0 {name=lab70 lab=f4}
C {lab_pin.sym} 2220 570 0 0 {name=lab71 lab=x4p}
C {lab_pin.sym} 2220 540 0 0 {name=lab72 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 2260 580 0 0 0.2 0.2 {}
C {pfet.sym} 200 760 0 0 {name=p4c model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 730 0 0 {name=lab73 lab=t2b}
C {lab_pin.sym} 180 760 0 0 {name=lab74 lab=f3}
C {lab_pin.sym} 220 790 0 0 {name=lab75 lab=x4p}
C {lab_pin.sym} 220 760 0 0 {name=lab76 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 260 800 0 0 0.2 0.2 {}
C {nfet.sym} 600 760 0 0 {name=n4a model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 730 0 0 {name=lab77 lab=t2b}
C {lab_pin.sym} 580 760 0 0 {name=lab78 lab=f5}
C {lab_pin.sym} 620 790 0 0 {name=lab79 lab=vss}
C {lab_pin.sym} 620 760 0 0 {name=lab80 lab=vss}
T {2 fins: overdrives a latch keeper} 660 800 0 0 0.2 0.2 {}
C {nfet.sym} 1000 760 0 0 {name=n4b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 730 0 0 {name=lab81 lab=t2b}
C {lab_pin.sym} 980 760 0 0 {name=lab82 lab=f4}
C {lab_pin.sym} 1020 790 0 0 {name=lab83 lab=x4n}
C {lab_pin.sym} 1020 760 0 0 {name=lab84 lab=vss}
T {2 fins: overdrives a latch keeper} 1060 800 0 0 0.2 0.2 {}
C {nfet.sym} 1400 760 0 0 {name=n4c model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 730 0 0 {name=lab85 lab=x4n}
C {lab_pin.sym} 1380 760 0 0 {name=lab86 lab=f3}
C {lab_pin.sym} 1420 790 0 0 {name=lab87 lab=vss}
C {lab_pin.sym} 1420 760 0 0 {name=lab88 lab=vss}
T {2 fins: overdrives a latch keeper} 1460 800 0 0 0.2 0.2 {}
C {pfet.sym} 1800 760 0 0 {name=p5a model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 730 0 0 {name=lab89 lab=x5}
C {lab_pin.sym} 1780 760 0 0 {name=lab90 lab=f5}
C {lab_pin.sym} 1820 790 0 0 {name=lab91 lab=vdd}
C {lab_pin.sym} 1820 760 0 0 {name=lab92 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 1860 800 0 0 0.2 0.2 {}
C {pfet.sym} 2200 760 0 0 {name=p5b model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 730 0 0 {name=lab93 lab=t1b}
C {lab_pin.sym} 2180 760 0 0 {name=lab94 lab=f4}
C {lab_pin.sym} 2220 790 0 0 {name=lab95 lab=x5}
C {lab_pin.sym} 2220 760 0 0 {name=lab96 lab=vdd}
T {4 fins: overdrives a latch keeper through series pull-ups} 2260 800 0 0 0.2 0.2 {}
C {nfet.sym} 200 980 0 0 {name=n5a model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 950 0 0 {name=lab97 lab=t1b}
C {lab_pin.sym} 180 980 0 0 {name=lab98 lab=f5}
C {lab_pin.sym} 220 1010 0 0 {name=lab99 lab=vss}
C {lab_pin.sym} 220 980 0 0 {name=lab100 lab=vss}
T {2 fins: overdrives a latch keeper} 260 1020 0 0 0.2 0.2 {}
C {nfet.sym} 600 980 0 0 {name=n5b model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 950 0 0 {name=lab101 lab=t1b}
C {lab_pin.sym} 580 980 0 0 {name=lab102 lab=f4}
C {lab_pin.sym} 620 1010 0 0 {name=lab103 lab=vss}
C {lab_pin.sym} 620 980 0 0 {name=lab104 lab=vss}
T {2 fins: overdrives a latch keeper} 660 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1000 980 0 0 {name=p6a model=pmos_lvt nfin=8}
C {lab_pin.sym} 1020 950 0 0 {name=lab105 lab=x6a}
C {lab_pin.sym} 980 980 0 0 {name=lab106 lab=f5}
C {lab_pin.sym} 1020 1010 0 0 {name=lab107 lab=vdd}
C {lab_pin.sym} 1020 980 0 0 {name=lab108 lab=vdd}
T {8 fins: stack of three} 1060 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1400 980 0 0 {name=p6b model=pmos_lvt nfin=8}
C {lab_pin.sym} 1420 950 0 0 {name=lab109 lab=x6b}
C {lab_pin.sym} 1380 980 0 0 {name=lab110 lab=f4}
C {lab_pin.sym} 1420 1010 0 0 {name=lab111 lab=x6a}
C {lab_pin.sym} 1420 980 0 0 {name=lab112 lab=vdd}
T {8 fins: stack of three} 1460 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1800 980 0 0 {name=p6c model=pmos_lvt nfin=8}
C {lab_pin.sym} 1820 950 0 0 {name=lab113 lab=t0b}
C {lab_pin.sym} 1780 980 0 0 {name=lab114 lab=f3}
C {lab_pin.sym} 1820 1010 0 0 {name=lab115 lab=x6b}
C {lab_pin.sym} 1820 980 0 0 {name=lab116 lab=vdd}
T {8 fins: stack of three} 1860 1020 0 0 0.2 0.2 {}
C {nfet.sym} 2200 980 0 0 {name=n6a model=nmos_lvt nfin=2}
C {lab_pin.sym} 2220 950 0 0 {name=lab117 lab=t0b}
C {lab_pin.sym} 2180 980 0 0 {name=lab118 lab=f5}
C {lab_pin.sym} 2220 1010 0 0 {name=lab119 lab=vss}
C {lab_pin.sym} 2220 980 0 0 {name=lab120 lab=vss}
T {2 fins: overdrives a latch keeper} 2260 1020 0 0 0.2 0.2 {}
C {nfet.sym} 200 1200 0 0 {name=n6b model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 1170 0 0 {name=lab121 lab=t0b}
C {lab_pin.sym} 180 1200 0 0 {name=lab122 lab=f4}
C {lab_pin.sym} 220 1230 0 0 {name=lab123 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=lab124 lab=vss}
T {2 fins: overdrives a latch keeper} 260 1240 0 0 0.2 0.2 {}
C {nfet.sym} 600 1200 0 0 {name=n6c model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=lab125 lab=t0b}
C {lab_pin.sym} 580 1200 0 0 {name=lab126 lab=f3}
C {lab_pin.sym} 620 1230 0 0 {name=lab127 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=lab128 lab=vss}
T {2 fins: overdrives a latch keeper} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=pi5 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 1170 0 0 {name=lab129 lab=f5b}
C {lab_pin.sym} 980 1200 0 0 {name=lab130 lab=f5}
C {lab_pin.sym} 1020 1230 0 0 {name=lab131 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=lab132 lab=vdd}
T {3 fins: overdrives a latch keeper} 1060 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1200 0 0 {name=ni5 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1420 1170 0 0 {name=lab133 lab=f5b}
C {lab_pin.sym} 1380 1200 0 0 {name=lab134 lab=f5}
C {lab_pin.sym} 1420 1230 0 0 {name=lab135 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=lab136 lab=vss}
T {3 fins: overdrives a latch keeper} 1460 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1200 0 0 {name=pi2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1820 1170 0 0 {name=lab137 lab=f2b}
C {lab_pin.sym} 1780 1200 0 0 {name=lab138 lab=f2}
C {lab_pin.sym} 1820 1230 0 0 {name=lab139 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=lab140 lab=vdd}
T {3 fins: overdrives a latch keeper} 1860 1240 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1200 0 0 {name=ni2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 1170 0 0 {name=lab141 lab=f2b}
C {lab_pin.sym} 2180 1200 0 0 {name=lab142 lab=f2}
C {lab_pin.sym} 2220 1230 0 0 {name=lab143 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=lab144 lab=vss}
T {3 fins: overdrives a latch keeper} 2260 1240 0 0 0.2 0.2 {}
C {pfet.sym} 200 1420 0 0 {name=pi1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 1390 0 0 {name=lab145 lab=f1b}
C {lab_pin.sym} 180 1420 0 0 {name=lab146 lab=f1}
C {lab_pin.sym} 220 1450 0 0 {name=lab147 lab=vdd}
C {lab_pin.sym} 220 1420 0 0 {name=lab148 lab=vdd}
T {3 fins: overdrives a latch keeper} 260 1460 0 0 0.2 0.2 {}
C {nfet.sym} 600 1420 0 0 {name=ni1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 1390 0 0 {name=lab149 lab=f1b}
C {lab_pin.sym} 580 1420 0 0 {name=lab150 lab=f1}
C {lab_pin.sym} 620 1450 0 0 {name=lab151 lab=vss}
C {lab_pin.sym} 620 1420 0 0 {name=lab152 lab=vss}
T {3 fins: overdrives a latch keeper} 660 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1420 0 0 {name=pi0 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 1390 0 0 {name=lab153 lab=f0b}
C {lab_pin.sym} 980 1420 0 0 {name=lab154 lab=f0}
C {lab_pin.sym} 1020 1450 0 0 {name=lab155 lab=vdd}
C {lab_pin.sym} 1020 1420 0 0 {name=lab156 lab=vdd}
T {3 fins: overdrives a latch keeper} 1060 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1420 0 0 {name=ni0 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1420 1390 0 0 {name=lab157 lab=f0b}
C {lab_pin.sym} 1380 1420 0 0 {name=lab158 lab=f0}
C {lab_pin.sym} 1420 1450 0 0 {name=lab159 lab=vss}
C {lab_pin.sym} 1420 1420 0 0 {name=lab160 lab=vss}
T {3 fins: overdrives a latch keeper} 1460 1460 0 0 0.2 0.2 {}
C {capa.sym} 200 1740 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 1710 0 0 {name=lab161 lab=x0a}
C {lab_pin.sym} 200 1770 0 0 {name=lab162 lab=vss}
C {capa.sym} 350 1740 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 1710 0 0 {name=lab163 lab=x0b}
C {lab_pin.sym} 350 1770 0 0 {name=lab164 lab=vss}
C {capa.sym} 500 1740 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 1710 0 0 {name=lab165 lab=x1}
C {lab_pin.sym} 500 1770 0 0 {name=lab166 lab=vss}
C {capa.sym} 650 1740 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 1710 0 0 {name=lab167 lab=x2p}
C {lab_pin.sym} 650 1770 0 0 {name=lab168 lab=vss}
C {capa.sym} 800 1740 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 1710 0 0 {name=lab169 lab=x2n}
C {lab_pin.sym} 800 1770 0 0 {name=lab170 lab=vss}
C {capa.sym} 950 1740 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 1710 0 0 {name=lab171 lab=x4p}
C {lab_pin.sym} 950 1770 0 0 {name=lab172 lab=vss}
C {capa.sym} 1100 1740 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 1710 0 0 {name=lab173 lab=x4n}
C {lab_pin.sym} 1100 1770 0 0 {name=lab174 lab=vss}
C {capa.sym} 1250 1740 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 1710 0 0 {name=lab175 lab=x5}
C {lab_pin.sym} 1250 1770 0 0 {name=lab176 lab=vss}
C {capa.sym} 1400 1740 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 1710 0 0 {name=lab177 lab=x6a}
C {lab_pin.sym} 1400 1770 0 0 {name=lab178 lab=vss}
C {capa.sym} 1550 1740 0 0 {name=C10 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 1710 0 0 {name=lab179 lab=x6b}
C {lab_pin.sym} 1550 1770 0 0 {name=lab180 lab=vss}
C {capa.sym} 1700 1740 0 0 {name=C11 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1700 1710 0 0 {name=lab181 lab=t0}
C {lab_pin.sym} 1700 1770 0 0 {name=lab182 lab=vss}
C {capa.sym} 1850 1740 0 0 {name=C12 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1850 1710 0 0 {name=lab183 lab=t1}
C {lab_pin.sym} 1850 1770 0 0 {name=lab184 lab=vss}
C {capa.sym} 200 1890 0 0 {name=C13 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 1860 0 0 {name=lab185 lab=t2}
C {lab_pin.sym} 200 1920 0 0 {name=lab186 lab=vss}
C {capa.sym} 350 1890 0 0 {name=C14 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 1860 0 0 {name=lab187 lab=t4}
C {lab_pin.sym} 350 1920 0 0 {name=lab188 lab=vss}
C {capa.sym} 500 1890 0 0 {name=C15 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 1860 0 0 {name=lab189 lab=t5}
C {lab_pin.sym} 500 1920 0 0 {name=lab190 lab=vss}
C {capa.sym} 650 1890 0 0 {name=C16 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 1860 0 0 {name=lab191 lab=t6}
C {lab_pin.sym} 650 1920 0 0 {name=lab192 lab=vss}
