v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=pin1 lab=in0}
C {ipin.sym} -200 40 0 0 {name=pin2 lab=in1}
C {ipin.sym} -200 80 0 0 {name=pin3 lab=in2}
C {ipin.sym} -200 120 0 0 {name=pin4 lab=in3}
C {ipin.sym} -200 160 0 0 {name=pin5 lab=s0}
C {ipin.sym} -200 200 0 0 {name=pin6 lab=s1}
C {opin.sym} -200 240 0 0 {name=pin7 lab=out}
C {ipin.sym} -200 280 0 0 {name=pin8 lab=s0b}
C {ipin.sym} -200 320 0 0 {name=pin9 lab=s1b}
C {ipin.sym} -200 360 0 0 {name=pin10 lab=d0}
C {ipin.sym} -200 400 0 0 {name=pin11 lab=d1}
C {opin.sym} -200 440 0 0 {name=pin12 lab=open}
C {opin.sym} -200 480 0 0 {name=pin13 lab=holdb}
C {iopin.sym} -200 520 0 0 {name=pin14 lab=vdd}
C {iopin.sym} -200 560 0 0 {name=pin15 lab=vss}
C {pfet.sym} 200 100 0 0 {name=pe0a model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=ex0}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=s0}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {2 fins: select decode, switches early in the window} 260 140 0 0 0.2 0.2 {}
C {pfet.sym} 600 100 0 0 {name=pe0b model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=e0}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=s1}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=ex0}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vdd}
T {2 fins: select decode, switches early in the window} 660 140 0 0 0.2 0.2 {}
C {nfet.sym} 1000 100 0 0 {name=ne0a model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=e0}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=s0}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vss}
T {2 fins: select decode, switches early in the window} 1060 140 0 0 0.2 0.2 {}
C {nfet.sym} 1400 100 0 0 {name=ne0b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=e0}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=s1}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vss}
T {2 fins: select decode, switches early in the window} 1460 140 0 0 0.2 0.2 {}
C {pfet.sym} 1800 100 0 0 {name=pe0i model=pmos_lvt nfin=3}
C {lab_pin.sym} 1820 70 0 0 {name=lab17 lab=e0b}
C {lab_pin.sym} 1780 100 0 0 {name=lab18 lab=e0}
C {lab_pin.sym} 1820 130 0 0 {name=lab19 lab=vdd}
C {lab_pin.sym} 1820 100 0 0 {name=lab20 lab=vdd}
T {3 fins: enable complement into four 4-fin gates} 1860 140 0 0 0.2 0.2 {}
C {nfet.sym} 2200 100 0 0 {name=ne0i model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 70 0 0 {name=lab21 lab=e0b}
C {lab_pin.sym} 2180 100 0 0 {name=lab22 lab=e0}
C {lab_pin.sym} 2220 130 0 0 {name=lab23 lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=lab24 lab=vss}
T {3 fins: enable complement into four 4-fin gates} 2260 140 0 0 0.2 0.2 {}
C {pfet.sym} 200 320 0 0 {name=pe1a model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=lab25 lab=ex1}
C {lab_pin.sym} 180 320 0 0 {name=lab26 lab=s0b}
C {lab_pin.sym} 220 350 0 0 {name=lab27 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=lab28 lab=vdd}
T {2 fins: select decode, switches early in the window} 260 360 0 0 0.2 0.2 {}
C {pfet.sym} 600 320 0 0 {name=pe1b model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 290 0 0 {name=lab29 lab=e1}
C {lab_pin.sym} 580 320 0 0 {name=lab30 lab=s1}
C {lab_pin.sym} 620 350 0 0 {name=lab31 lab=ex1}
C {lab_pin.sym} 620 320 0 0 {name=lab32 lab=vdd}
T {2 fins: select decode, switches early in the window} 660 360 0 0 0.2 0.2 {}
C {nfet.sym} 1000 320 0 0 {name=ne1a model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 290 0 0 {name=lab33 lab=e1}
C {lab_pin.sym} 980 320 0 0 {name=lab34 lab=s0b}
C {lab_pin.sym} 1020 350 0 0 {name=lab35 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=lab36 lab=vss}
T {2 fins: select decode, switches early in the window} 1060 360 0 0 0.2 0.2 {}
C {nfet.sym} 1400 320 0 0 {name=ne1b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 290 0 0 {name=lab37 lab=e1}
C {lab_pin.sym} 1380 320 0 0 {name=lab38 lab=s1}
C {lab_pin.sym} 1420 350 0 0 {name=lab39 lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=lab40 lab=vss}
T {2 fins: select decode, switches early in the window} 1460 360 0 0 0.2 0.2 {}
C {pfet.sym} 1800 320 0 0 {name=pe1i model=pmos_lvt nfin=3}
C {lab_pin.sym} 1820 290 0 0 {name=lab41 lab=e1b}
C {lab_pin.sym} 1780 320 0 0 {name=lab42 lab=e1}
C {lab_pin.sym} 1820 350 0 0 {name=lab43 lab=vdd}
C {lab_pin.sym} 1820 320 0 0 {name=lab44 lab=vdd}
T {3 fins: enable complement into four 4-fin gates} 1860 360 0 0 0.2 0.2 {}
C {nfet.sym} 2200 320 0 0 {name=ne1i model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 290 0 0 {name=lab45 lab=e1b}
C {lab_pin.sym} 2180 320 0 0 {name=lab46 lab=e1}
C {lab_pin.sym} 2220 350 0 0 {name=lab47 lab=vss}
C {lab_pin.sym} 2220 320 0 0 {name=lab48 lab=vss}
T {3 fins: enable complement into four 4-fin gates} 2260 360 0 0 0.2 0.2 {}
C {pfet.sym} 200 540 0 0 {name=pe2a model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 510 0 0 {name=lab49 lab=ex2}
C {lab_pin.sym} 180 540 0 0 {name=lab50 lab=s0}
C {lab_pin.sym} 220 570 0 0 {name=lab51 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=lab52 lab=vdd}
T {2 fins: select decode, switches early in the window} 260 580 0 0 0.2 0.2 {}
C {pfet.sym} 600 540 0 0 {name=pe2b model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 510 0 0 {name=lab53 lab=e2}
C {lab_pin.sym} 580 540 0 0 {name=lab54 lab=s1b}
C {lab_pin.sym} 620 570 0 0 {name=lab55 lab=ex2}
C {lab_pin.sym} 620 540 0 0 {name=lab56 lab=vdd}
T {2 fins: select decode, switches early in the window} 660 580 0 0 0.2 0.2 {}
C {nfet.sym} 1000 540 0 0 {name=ne2a model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 510 0 0 {name=lab57 lab=e2}
C {lab_pin.sym} 980 540 0 0 {name=lab58 lab=s0}
C {lab_pin.sym} 1020 570 0 0 {name=lab59 lab=vss}
C {lab_pin.sym} 1020 540 0 0 {name=lab60 lab=vss}
T {2 fins: select decode, switches early in the window} 1060 580 0 0 0.2 0.2 {}
C {nfet.sym} 1400 540 0 0 {name=ne2b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 510 0 0 {name=lab61 lab=e2}
C {lab_pin.sym} 1380 540 0 0 {name=lab62 lab=s1b}
C {lab_pin.sym} 1420 570 0 0 {name=lab63 lab=vss}
C {lab_pin.sym} 1420 540 0 0 {name=lab64 lab=vss}
T {2 fins: select decode, switches early in the window} 1460 580 0 0 0.2 0.2 {}
C {pfet.sym} 1800 540 0 0 {name=pe2i model=pmos_lvt nfin=3}
C {lab_pin.sym} 1820 510 0 0 {name=lab65 lab=e2b}
C {lab_pin.sym} 1780 540 0 0 {name=lab66 lab=e2}
C {lab_pin.sym} 1820 570 0 0 {name=lab67 lab=vdd}
C {lab_pin.sym} 1820 540 0 0 {name=lab68 lab=vdd}
T {3 fins: enable complement into four 4-fin gates} 1860 580 0 0 0.2 0.2 {}
C {nfet.sym} 2200 540 0 0 {name=ne2i model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 510 0 0 {name=lab69 lab=e2b}
C {lab_pin.sym} 2180 540 0 0 {name=lab70 lab=e2}
C {lab_pin.sym} 2220 570 0 0 {name=lab71 lab=vss}
C {lab_pin.sym} 2220 540 0 0 {name=lab72 lab=vss}
T {3 fins: enable complement into four 4-fin gates} 2260 580 0 0 0.2 0.2 {}
C {pfet.sym} 200 760 0 0 {name=pe3a model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 730 0 0 {name=lab73 lab=ex3}
C {lab_pin.sym} 180 760 0 0 {name=lab74 lab=s0b}
C {lab_pin.sym} 220 790 0 0 {name=lab75 lab=vdd}
C {lab_pin.sym} 220 760 0 0 {name=lab76 lab=vdd}
T {2 fins: select decode, switches early in the window} 260 800 0 0 0.2 0.2 {}
C {pfet.sym} 600 760 0 0 {name=pe3b model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 730 0 0 {name=lab77 lab=e3}
C {lab_pin.sym} 580 760 0 0 {name=lab78 lab=s1b}
C {lab_pin.sym} 620 790 0 0 {name=lab79 lab=ex3}
C {lab_pin.sym} 620 760 0 0 {name=lab80 lab=vdd}
T {2 fins: select decode, switches early in the window} 660 800 0 0 0.2 0.2 {}
C {nfet.sym} 1000 760 0 0 {name=ne3a model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 730 0 0 {name=lab81 lab=e3}
C {lab_pin.sym} 980 760 0 0 {name=lab82 lab=s0b}
C {lab_pin.sym} 1020 790 0 0 {name=lab83 lab=vss}
C {lab_pin.sym} 1020 760 0 0 {name=lab84 lab=vss}
T {2 fins: select decode, switches early in the window} 1060 800 0 0 0.2 0.2 {}
C {nfet.sym} 1400 760 0 0 {name=ne3b model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 730 0 0 {name=lab85 lab=e3}
C {lab_pin.sym} 1380 760 0 0 {name=lab86 lab=s1b}
C {lab_pin.sym} 1420 790 0 0 {name=lab87 lab=vss}
C {lab_pin.sym} 1420 760 0 0 {name=lab88 lab=vss}
T {2 fins: select decode, switches early in the window} 1460 800 0 0 0.2 0.2 {}
C {pfet.sym} 1800 760 0 0 {name=pe3i model=pmos_lvt nfin=3}
C {lab_pin.sym} 1820 730 0 0 {name=lab89 lab=e3b}
C {lab_pin.sym} 1780 760 0 0 {name=lab90 lab=e3}
C {lab_pin.sym} 1820 790 0 0 {name=lab91 lab=vdd}
C {lab_pin.sym} 1820 760 0 0 {name=lab92 lab=vdd}
T {3 fins: enable complement into four 4-fin gates} 1860 800 0 0 0.2 0.2 {}
C {nfet.sym} 2200 760 0 0 {name=ne3i model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 730 0 0 {name=lab93 lab=e3b}
C {lab_pin.sym} 2180 760 0 0 {name=lab94 lab=e3}
C {lab_pin.sym} 2220 790 0 0 {name=lab95 lab=vss}
C {lab_pin.sym} 2220 760 0 0 {name=lab96 lab=vss}
T {3 fins: enable complement into four 4-fin gates} 2260 800 0 0 0.2 0.2 {}
C {pfet.sym} 200 980 0 0 {name=pb0i model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 950 0 0 {name=lab97 lab=b0p}
C {lab_pin.sym} 180 980 0 0 {name=lab98 lab=in0}
C {lab_pin.sym} 220 1010 0 0 {name=lab99 lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=lab100 lab=vdd}
T {4 fins: drives m and the hold logic} 260 1020 0 0 0.2 0.2 {}
C {pfet.sym} 600 980 0 0 {name=pb0e model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 950 0 0 {name=lab101 lab=m}
C {lab_pin.sym} 580 980 0 0 {name=lab102 lab=e0b}
C {lab_pin.sym} 620 1010 0 0 {name=lab103 lab=b0p}
C {lab_pin.sym} 620 980 0 0 {name=lab104 lab=vdd}
T {4 fins: enable, as the input device} 660 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1000 980 0 0 {name=nb0e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 950 0 0 {name=lab105 lab=m}
C {lab_pin.sym} 980 980 0 0 {name=lab106 lab=e0}
C {lab_pin.sym} 1020 1010 0 0 {name=lab107 lab=b0n}
C {lab_pin.sym} 1020 980 0 0 {name=lab108 lab=vss}
T {4 fins: enable, as the input device} 1060 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1400 980 0 0 {name=nb0i model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 950 0 0 {name=lab109 lab=b0n}
C {lab_pin.sym} 1380 980 0 0 {name=lab110 lab=in0}
C {lab_pin.sym} 1420 1010 0 0 {name=lab111 lab=vss}
C {lab_pin.sym} 1420 980 0 0 {name=lab112 lab=vss}
T {4 fins: drives m and the hold logic} 1460 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1800 980 0 0 {name=pb1i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 950 0 0 {name=lab113 lab=b1p}
C {lab_pin.sym} 1780 980 0 0 {name=lab114 lab=in1}
C {lab_pin.sym} 1820 1010 0 0 {name=lab115 lab=vdd}
C {lab_pin.sym} 1820 980 0 0 {name=lab116 lab=vdd}
T {4 fins: drives m and the hold logic} 1860 1020 0 0 0.2 0.2 {}
C {pfet.sym} 2200 980 0 0 {name=pb1e model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 950 0 0 {name=lab117 lab=m}
C {lab_pin.sym} 2180 980 0 0 {name=lab118 lab=e1b}
C {lab_pin.sym} 2220 1010 0 0 {name=lab119 lab=b1p}
C {lab_pin.sym} 2220 980 0 0 {name=lab120 lab=vdd}
T {4 fins: enable, as the input device} 2260 1020 0 0 0.2 0.2 {}
C {nfet.sym} 200 1200 0 0 {name=nb1e model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 1170 0 0 {name=lab121 lab=m}
C {lab_pin.sym} 180 1200 0 0 {name=lab122 lab=e1}
C {lab_pin.sym} 220 1230 0 0 {name=lab123 lab=b1n}
C {lab_pin.sym} 220 1200 0 0 {name=lab124 lab=vss}
T {4 fins: enable, as the input device} 260 1240 0 0 0.2 0.2 {}
C {nfet.sym} 600 1200 0 0 {name=nb1i model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 1170 0 0 {name=lab125 lab=b1n}
C {lab_pin.sym} 580 1200 0 0 {name=lab126 lab=in1}
C {lab_pin.sym} 620 1230 0 0 {name=lab127 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=lab128 lab=vss}
T {4 fins: drives m and the hold logic} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=pb2i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 1170 0 0 {name=lab129 lab=b2p}
C {lab_pin.sym} 980 1200 0 0 {name=lab130 lab=in2}
C {lab_pin.sym} 1020 1230 0 0 {name=lab131 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=lab132 lab=vdd}
T {4 fins: drives m and the hold logic} 1060 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1200 0 0 {name=pb2e model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 1170 0 0 {name=lab133 lab=m}
C {lab_pin.sym} 1380 1200 0 0 {name=lab134 lab=e2b}
C {lab_pin.sym} 1420 1230 0 0 {name=lab135 lab=b2p}
C {lab_pin.sym} 1420 1200 0 0 {name=lab136 lab=vdd}
T {4 fins: enable, as the input device} 1460 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=nb2e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 1170 0 0 {name=lab137 lab=m}
C {lab_pin.sym} 1780 1200 0 0 {name=lab138 lab=e2}
C {lab_pin.sym} 1820 1230 0 0 {name=lab139 lab=b2n}
C {lab_pin.sym} 1820 1200 0 0 {name=lab140 lab=vss}
T {4 fins: enable, as the input device} 1860 1240 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1200 0 0 {name=nb2i model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 1170 0 0 {name=lab141 lab=b2n}
C {lab_pin.sym} 2180 1200 0 0 {name=lab142 lab=in2}
C {lab_pin.sym} 2220 1230 0 0 {name=lab143 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=lab144 lab=vss}
T {4 fins: drives m and the hold logic} 2260 1240 0 0 0.2 0.2 {}
C {pfet.sym} 200 1420 0 0 {name=pb3i model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 1390 0 0 {name=lab145 lab=b3p}
C {lab_pin.sym} 180 1420 0 0 {name=lab146 lab=in3}
C {lab_pin.sym} 220 1450 0 0 {name=lab147 lab=vdd}
C {lab_pin.sym} 220 1420 0 0 {name=lab148 lab=vdd}
T {4 fins: drives m and the hold logic} 260 1460 0 0 0.2 0.2 {}
C {pfet.sym} 600 1420 0 0 {name=pb3e model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 1390 0 0 {name=lab149 lab=m}
C {lab_pin.sym} 580 1420 0 0 {name=lab150 lab=e3b}
C {lab_pin.sym} 620 1450 0 0 {name=lab151 lab=b3p}
C {lab_pin.sym} 620 1420 0 0 {name=lab152 lab=vdd}
T {4 fins: enable, as the input device} 660 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1420 0 0 {name=nb3e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 1390 0 0 {name=lab153 lab=m}
C {lab_pin.sym} 980 1420 0 0 {name=lab154 lab=e3}
C {lab_pin.sym} 1020 1450 0 0 {name=lab155 lab=b3n}
C {lab_pin.sym} 1020 1420 0 0 {name=lab156 lab=vss}
T {4 fins: enable, as the input device} 1060 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1420 0 0 {name=nb3i model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 1390 0 0 {name=lab157 lab=b3n}
C {lab_pin.sym} 1380 1420 0 0 {name=lab158 lab=in3}
C {lab_pin.sym} 1420 1450 0 0 {name=lab159 lab=vss}
C {lab_pin.sym} 1420 1420 0 0 {name=lab160 lab=vss}
T {4 fins: drives m and the hold logic} 1460 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1420 0 0 {name=pg1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 1390 0 0 {name=lab161 lab=out}
C {lab_pin.sym} 1780 1420 0 0 {name=lab162 lab=m}
C {lab_pin.sym} 1820 1450 0 0 {name=lab163 lab=px}
C {lab_pin.sym} 1820 1420 0 0 {name=lab164 lab=vdd}
T {4 fins: series pair, drives tap 0 like a coarse cell} 1860 1460 0 0 0.2 0.2 {}
C {pfet.sym} 2200 1420 0 0 {name=pg2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 1390 0 0 {name=lab165 lab=px}
C {lab_pin.sym} 2180 1420 0 0 {name=lab166 lab=hold}
C {lab_pin.sym} 2220 1450 0 0 {name=lab167 lab=vdd}
C {lab_pin.sym} 2220 1420 0 0 {name=lab168 lab=vdd}
T {4 fins: series pair} 2260 1460 0 0 0.2 0.2 {}
C {nfet.sym} 200 1640 0 0 {name=ng1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 1610 0 0 {name=lab169 lab=out}
C {lab_pin.sym} 180 1640 0 0 {name=lab170 lab=m}
C {lab_pin.sym} 220 1670 0 0 {name=lab171 lab=vss}
C {lab_pin.sym} 220 1640 0 0 {name=lab172 lab=vss}
T {4 fins: the section's falling edge, as fast as the NAND's series pair was} 260 1680 0 0 0.2 0.2 {}
C {nfet.sym} 600 1640 0 0 {name=ng2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 1610 0 0 {name=lab173 lab=out}
C {lab_pin.sym} 580 1640 0 0 {name=lab174 lab=hold}
C {lab_pin.sym} 620 1670 0 0 {name=lab175 lab=vss}
C {lab_pin.sym} 620 1640 0 0 {name=lab176 lab=vss}
T {4 fins: matches the other pull-down} 660 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1640 0 0 {name=pm model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 1610 0 0 {name=lab177 lab=mb}
C {lab_pin.sym} 980 1640 0 0 {name=lab178 lab=m}
C {lab_pin.sym} 1020 1670 0 0 {name=lab179 lab=vdd}
C {lab_pin.sym} 1020 1640 0 0 {name=lab180 lab=vdd}
T {1 fin: light load on m} 1060 1680 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1640 0 0 {name=nm model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1610 0 0 {name=lab181 lab=mb}
C {lab_pin.sym} 1380 1640 0 0 {name=lab182 lab=m}
C {lab_pin.sym} 1420 1670 0 0 {name=lab183 lab=vss}
C {lab_pin.sym} 1420 1640 0 0 {name=lab184 lab=vss}
T {1 fin: light load on m} 1460 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1640 0 0 {name=ph model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 1610 0 0 {name=lab185 lab=holdb}
C {lab_pin.sym} 1780 1640 0 0 {name=lab186 lab=hold}
C {lab_pin.sym} 1820 1670 0 0 {name=lab187 lab=vdd}
C {lab_pin.sym} 1820 1640 0 0 {name=lab188 lab=vdd}
T {1 fin: gate input only} 1860 1680 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1640 0 0 {name=nh model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 1610 0 0 {name=lab189 lab=holdb}
C {lab_pin.sym} 2180 1640 0 0 {name=lab190 lab=hold}
C {lab_pin.sym} 2220 1670 0 0 {name=lab191 lab=vss}
C {lab_pin.sym} 2220 1640 0 0 {name=lab192 lab=vss}
T {1 fin: gate input only} 2260 1680 0 0 0.2 0.2 {}
C {pfet.sym} 200 1860 0 0 {name=pd0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1830 0 0 {name=lab193 lab=d0b}
C {lab_pin.sym} 180 1860 0 0 {name=lab194 lab=d0}
C {lab_pin.sym} 220 1890 0 0 {name=lab195 lab=vdd}
C {lab_pin.sym} 220 1860 0 0 {name=lab196 lab=vdd}
T {1 fin: gate input only} 260 1900 0 0 0.2 0.2 {}
C {nfet.sym} 600 1860 0 0 {name=nd0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1830 0 0 {name=lab197 lab=d0b}
C {lab_pin.sym} 580 1860 0 0 {name=lab198 lab=d0}
C {lab_pin.sym} 620 1890 0 0 {name=lab199 lab=vss}
C {lab_pin.sym} 620 1860 0 0 {name=lab200 lab=vss}
T {1 fin: gate input only} 660 1900 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1860 0 0 {name=nx0a model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 1830 0 0 {name=lab201 lab=x0}
C {lab_pin.sym} 980 1860 0 0 {name=lab202 lab=d0}
C {lab_pin.sym} 1020 1890 0 0 {name=lab203 lab=s0b}
C {lab_pin.sym} 1020 1860 0 0 {name=lab204 lab=vss}
T {1 fin: compare pass gate} 1060 1900 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1860 0 0 {name=px0a model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1830 0 0 {name=lab205 lab=x0}
C {lab_pin.sym} 1380 1860 0 0 {name=lab206 lab=d0b}
C {lab_pin.sym} 1420 1890 0 0 {name=lab207 lab=s0b}
C {lab_pin.sym} 1420 1860 0 0 {name=lab208 lab=vdd}
T {1 fin: compare pass gate} 1460 1900 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1860 0 0 {name=nx0b model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 1830 0 0 {name=lab209 lab=x0}
C {lab_pin.sym} 1780 1860 0 0 {name=lab210 lab=d0b}
C {lab_pin.sym} 1820 1890 0 0 {name=lab211 lab=s0}
C {lab_pin.sym} 1820 1860 0 0 {name=lab212 lab=vss}
T {1 fin: compare pass gate} 1860 1900 0 0 0.2 0.2 {}
C {pfet.sym} 2200 1860 0 0 {name=px0b model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 1830 0 0 {name=lab213 lab=x0}
C {lab_pin.sym} 2180 1860 0 0 {name=lab214 lab=d0}
C {lab_pin.sym} 2220 1890 0 0 {name=lab215 lab=s0}
C {lab_pin.sym} 2220 1860 0 0 {name=lab216 lab=vdd}
T {1 fin: compare pass gate} 2260 1900 0 0 0.2 0.2 {}
C {pfet.sym} 200 2080 0 0 {name=pd1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 2050 0 0 {name=lab217 lab=d1b}
C {lab_pin.sym} 180 2080 0 0 {name=lab218 lab=d1}
C {lab_pin.sym} 220 2110 0 0 {name=lab219 lab=vdd}
C {lab_pin.sym} 220 2080 0 0 {name=lab220 lab=vdd}
T {1 fin: gate input only} 260 2120 0 0 0.2 0.2 {}
C {nfet.sym} 600 2080 0 0 {name=nd1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 2050 0 0 {name=lab221 lab=d1b}
C {lab_pin.sym} 580 2080 0 0 {name=lab222 lab=d1}
C {lab_pin.sym} 620 2110 0 0 {name=lab223 lab=vss}
C {lab_pin.sym} 620 2080 0 0 {name=lab224 lab=vss}
T {1 fin: gate input only} 660 2120 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2080 0 0 {name=nx1a model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 2050 0 0 {name=lab225 lab=x1}
C {lab_pin.sym} 980 2080 0 0 {name=lab226 lab=d1}
C {lab_pin.sym} 1020 2110 0 0 {name=lab227 lab=s1b}
C {lab_pin.sym} 1020 2080 0 0 {name=lab228 lab=vss}
T {1 fin: compare pass gate} 1060 2120 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2080 0 0 {name=px1a model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2050 0 0 {name=lab229 lab=x1}
C {lab_pin.sym} 1380 2080 0 0 {name=lab230 lab=d1b}
C {lab_pin.sym} 1420 2110 0 0 {name=lab231 lab=s1b}
C {lab_pin.sym} 1420 2080 0 0 {name=lab232 lab=vdd}
T {1 fin: compare pass gate} 1460 2120 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2080 0 0 {name=nx1b model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 2050 0 0 {name=lab233 lab=x1}
C {lab_pin.sym} 1780 2080 0 0 {name=lab234 lab=d1b}
C {lab_pin.sym} 1820 2110 0 0 {name=lab235 lab=s1}
C {lab_pin.sym} 1820 2080 0 0 {name=lab236 lab=vss}
T {1 fin: compare pass gate} 1860 2120 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2080 0 0 {name=px1b model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 2050 0 0 {name=lab237 lab=x1}
C {lab_pin.sym} 2180 2080 0 0 {name=lab238 lab=d1}
C {lab_pin.sym} 2220 2110 0 0 {name=lab239 lab=s1}
C {lab_pin.sym} 2220 2080 0 0 {name=lab240 lab=vdd}
T {1 fin: compare pass gate} 2260 2120 0 0 0.2 0.2 {}
C {pfet.sym} 200 2300 0 0 {name=pc1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 2270 0 0 {name=lab241 lab=cx}
C {lab_pin.sym} 180 2300 0 0 {name=lab242 lab=x0}
C {lab_pin.sym} 220 2330 0 0 {name=lab243 lab=vdd}
C {lab_pin.sym} 220 2300 0 0 {name=lab244 lab=vdd}
T {2 fins: series pair} 260 2340 0 0 0.2 0.2 {}
C {pfet.sym} 600 2300 0 0 {name=pc2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 2270 0 0 {name=lab245 lab=same}
C {lab_pin.sym} 580 2300 0 0 {name=lab246 lab=x1}
C {lab_pin.sym} 620 2330 0 0 {name=lab247 lab=cx}
C {lab_pin.sym} 620 2300 0 0 {name=lab248 lab=vdd}
T {2 fins: series pair} 660 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2300 0 0 {name=nc1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 2270 0 0 {name=lab249 lab=same}
C {lab_pin.sym} 980 2300 0 0 {name=lab250 lab=x0}
C {lab_pin.sym} 1020 2330 0 0 {name=lab251 lab=vss}
C {lab_pin.sym} 1020 2300 0 0 {name=lab252 lab=vss}
T {1 fin: flop input only} 1060 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2300 0 0 {name=nc2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2270 0 0 {name=lab253 lab=same}
C {lab_pin.sym} 1380 2300 0 0 {name=lab254 lab=x1}
C {lab_pin.sym} 1420 2330 0 0 {name=lab255 lab=vss}
C {lab_pin.sym} 1420 2300 0 0 {name=lab256 lab=vss}
T {1 fin: flop input only} 1460 2340 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2300 0 0 {name=pha model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 2270 0 0 {name=lab257 lab=hx1}
C {lab_pin.sym} 1780 2300 0 0 {name=lab258 lab=same}
C {lab_pin.sym} 1820 2330 0 0 {name=lab259 lab=vdd}
C {lab_pin.sym} 1820 2300 0 0 {name=lab260 lab=vdd}
T {1 fin: dynamic flop, light load} 1860 2340 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2300 0 0 {name=phb model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 2270 0 0 {name=lab261 lab=hx}
C {lab_pin.sym} 2180 2300 0 0 {name=lab262 lab=mc}
C {lab_pin.sym} 2220 2330 0 0 {name=lab263 lab=hx1}
C {lab_pin.sym} 2220 2300 0 0 {name=lab264 lab=vdd}
T {1 fin: dynamic flop, light load} 2260 2340 0 0 0.2 0.2 {}
C {nfet.sym} 200 2520 0 0 {name=nha model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 2490 0 0 {name=lab265 lab=hx}
C {lab_pin.sym} 180 2520 0 0 {name=lab266 lab=same}
C {lab_pin.sym} 220 2550 0 0 {name=lab267 lab=vss}
C {lab_pin.sym} 220 2520 0 0 {name=lab268 lab=vss}
T {1 fin: dynamic flop, light load} 260 2560 0 0 0.2 0.2 {}
C {pfet.sym} 600 2520 0 0 {name=phc model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 2490 0 0 {name=lab269 lab=hy}
C {lab_pin.sym} 580 2520 0 0 {name=lab270 lab=mc}
C {lab_pin.sym} 620 2550 0 0 {name=lab271 lab=vdd}
C {lab_pin.sym} 620 2520 0 0 {name=lab272 lab=vdd}
T {1 fin: dynamic flop, light load} 660 2560 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2520 0 0 {name=nhb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 2490 0 0 {name=lab273 lab=hy}
C {lab_pin.sym} 980 2520 0 0 {name=lab274 lab=hx}
C {lab_pin.sym} 1020 2550 0 0 {name=lab275 lab=hx2}
C {lab_pin.sym} 1020 2520 0 0 {name=lab276 lab=vss}
T {1 fin: dynamic flop, light load} 1060 2560 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2520 0 0 {name=nhc model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2490 0 0 {name=lab277 lab=hx2}
C {lab_pin.sym} 1380 2520 0 0 {name=lab278 lab=mc}
C {lab_pin.sym} 1420 2550 0 0 {name=lab279 lab=vss}
C {lab_pin.sym} 1420 2520 0 0 {name=lab280 lab=vss}
T {1 fin: dynamic flop, light load} 1460 2560 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2520 0 0 {name=phd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 2490 0 0 {name=lab281 lab=hold}
C {lab_pin.sym} 1780 2520 0 0 {name=lab282 lab=hy}
C {lab_pin.sym} 1820 2550 0 0 {name=lab283 lab=vdd}
C {lab_pin.sym} 1820 2520 0 0 {name=lab284 lab=vdd}
T {1 fin: dynamic flop, light load} 1860 2560 0 0 0.2 0.2 {}
C {nfet.sym} 2200 2520 0 0 {name=nhd model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 2490 0 0 {name=lab285 lab=hold}
C {lab_pin.sym} 2180 2520 0 0 {name=lab286 lab=mc}
C {lab_pin.sym} 2220 2550 0 0 {name=lab287 lab=hx3}
C {lab_pin.sym} 2220 2520 0 0 {name=lab288 lab=vss}
T {1 fin: dynamic flop, light load} 2260 2560 0 0 0.2 0.2 {}
C {nfet.sym} 200 2740 0 0 {name=nhe model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 2710 0 0 {name=lab289 lab=hx3}
C {lab_pin.sym} 180 2740 0 0 {name=lab290 lab=hy}
C {lab_pin.sym} 220 2770 0 0 {name=lab291 lab=vss}
C {lab_pin.sym} 220 2740 0 0 {name=lab292 lab=vss}
T {1 fin: dynamic flop, light load} 260 2780 0 0 0.2 0.2 {}
C {pfet.sym} 600 2740 0 0 {name=pga model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 2710 0 0 {name=lab293 lab=gx1}
C {lab_pin.sym} 580 2740 0 0 {name=lab294 lab=hold}
C {lab_pin.sym} 620 2770 0 0 {name=lab295 lab=vdd}
C {lab_pin.sym} 620 2740 0 0 {name=lab296 lab=vdd}
T {1 fin: dynamic flop, light load} 660 2780 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2740 0 0 {name=pgb model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 2710 0 0 {name=lab297 lab=gx}
C {lab_pin.sym} 980 2740 0 0 {name=lab298 lab=mc}
C {lab_pin.sym} 1020 2770 0 0 {name=lab299 lab=gx1}
C {lab_pin.sym} 1020 2740 0 0 {name=lab300 lab=vdd}
T {1 fin: dynamic flop, light load} 1060 2780 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2740 0 0 {name=nga model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2710 0 0 {name=lab301 lab=gx}
C {lab_pin.sym} 1380 2740 0 0 {name=lab302 lab=hold}
C {lab_pin.sym} 1420 2770 0 0 {name=lab303 lab=vss}
C {lab_pin.sym} 1420 2740 0 0 {name=lab304 lab=vss}
T {1 fin: dynamic flop, light load} 1460 2780 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2740 0 0 {name=pgc model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 2710 0 0 {name=lab305 lab=gy}
C {lab_pin.sym} 1780 2740 0 0 {name=lab306 lab=mc}
C {lab_pin.sym} 1820 2770 0 0 {name=lab307 lab=vdd}
C {lab_pin.sym} 1820 2740 0 0 {name=lab308 lab=vdd}
T {1 fin: dynamic flop, light load} 1860 2780 0 0 0.2 0.2 {}
C {nfet.sym} 2200 2740 0 0 {name=ngb model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 2710 0 0 {name=lab309 lab=gy}
C {lab_pin.sym} 2180 2740 0 0 {name=lab310 lab=gx}
C {lab_pin.sym} 2220 2770 0 0 {name=lab311 lab=gx2}
C {lab_pin.sym} 2220 2740 0 0 {name=lab312 lab=vss}
T {1 fin: dynamic flop, light load} 2260 2780 0 0 0.2 0.2 {}
C {nfet.sym} 200 2960 0 0 {name=ngc model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 2930 0 0 {name=lab313 lab=gx2}
C {lab_pin.sym} 180 2960 0 0 {name=lab314 lab=mc}
C {lab_pin.sym} 220 2990 0 0 {name=lab315 lab=vss}
C {lab_pin.sym} 220 2960 0 0 {name=lab316 lab=vss}
T {1 fin: dynamic flop, light load} 260 3000 0 0 0.2 0.2 {}
C {pfet.sym} 600 2960 0 0 {name=pgd model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 2930 0 0 {name=lab317 lab=h1b}
C {lab_pin.sym} 580 2960 0 0 {name=lab318 lab=gy}
C {lab_pin.sym} 620 2990 0 0 {name=lab319 lab=vdd}
C {lab_pin.sym} 620 2960 0 0 {name=lab320 lab=vdd}
T {1 fin: dynamic flop, light load} 660 3000 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2960 0 0 {name=ngd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 2930 0 0 {name=lab321 lab=h1b}
C {lab_pin.sym} 980 2960 0 0 {name=lab322 lab=mc}
C {lab_pin.sym} 1020 2990 0 0 {name=lab323 lab=gx3}
C {lab_pin.sym} 1020 2960 0 0 {name=lab324 lab=vss}
T {1 fin: dynamic flop, light load} 1060 3000 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2960 0 0 {name=nge model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 2930 0 0 {name=lab325 lab=gx3}
C {lab_pin.sym} 1380 2960 0 0 {name=lab326 lab=gy}
C {lab_pin.sym} 1420 2990 0 0 {name=lab327 lab=vss}
C {lab_pin.sym} 1420 2960 0 0 {name=lab328 lab=vss}
T {1 fin: dynamic flop, light load} 1460 3000 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2960 0 0 {name=pka model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 2930 0 0 {name=lab329 lab=kx1}
C {lab_pin.sym} 1780 2960 0 0 {name=lab330 lab=h1b}
C {lab_pin.sym} 1820 2990 0 0 {name=lab331 lab=vdd}
C {lab_pin.sym} 1820 2960 0 0 {name=lab332 lab=vdd}
T {1 fin: dynamic flop, light load} 1860 3000 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2960 0 0 {name=pkb model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 2930 0 0 {name=lab333 lab=kx}
C {lab_pin.sym} 2180 2960 0 0 {name=lab334 lab=mc}
C {lab_pin.sym} 2220 2990 0 0 {name=lab335 lab=kx1}
C {lab_pin.sym} 2220 2960 0 0 {name=lab336 lab=vdd}
T {1 fin: dynamic flop, light load} 2260 3000 0 0 0.2 0.2 {}
C {nfet.sym} 200 3180 0 0 {name=nka model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 3150 0 0 {name=lab337 lab=kx}
C {lab_pin.sym} 180 3180 0 0 {name=lab338 lab=h1b}
C {lab_pin.sym} 220 3210 0 0 {name=lab339 lab=vss}
C {lab_pin.sym} 220 3180 0 0 {name=lab340 lab=vss}
T {1 fin: dynamic flop, light load} 260 3220 0 0 0.2 0.2 {}
C {pfet.sym} 600 3180 0 0 {name=pkc model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 3150 0 0 {name=lab341 lab=ky}
C {lab_pin.sym} 580 3180 0 0 {name=lab342 lab=mc}
C {lab_pin.sym} 620 3210 0 0 {name=lab343 lab=vdd}
C {lab_pin.sym} 620 3180 0 0 {name=lab344 lab=vdd}
T {1 fin: dynamic flop, light load} 660 3220 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3180 0 0 {name=nkb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 3150 0 0 {name=lab345 lab=ky}
C {lab_pin.sym} 980 3180 0 0 {name=lab346 lab=kx}
C {lab_pin.sym} 1020 3210 0 0 {name=lab347 lab=kx2}
C {lab_pin.sym} 1020 3180 0 0 {name=lab348 lab=vss}
T {1 fin: dynamic flop, light load} 1060 3220 0 0 0.2 0.2 {}
C {nfet.sym} 1400 3180 0 0 {name=nkc model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 3150 0 0 {name=lab349 lab=kx2}
C {lab_pin.sym} 1380 3180 0 0 {name=lab350 lab=mc}
C {lab_pin.sym} 1420 3210 0 0 {name=lab351 lab=vss}
C {lab_pin.sym} 1420 3180 0 0 {name=lab352 lab=vss}
T {1 fin: dynamic flop, light load} 1460 3220 0 0 0.2 0.2 {}
C {pfet.sym} 1800 3180 0 0 {name=pkd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 3150 0 0 {name=lab353 lab=open}
C {lab_pin.sym} 1780 3180 0 0 {name=lab354 lab=ky}
C {lab_pin.sym} 1820 3210 0 0 {name=lab355 lab=vdd}
C {lab_pin.sym} 1820 3180 0 0 {name=lab356 lab=vdd}
T {1 fin: dynamic flop, light load} 1860 3220 0 0 0.2 0.2 {}
C {nfet.sym} 2200 3180 0 0 {name=nkd model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 3150 0 0 {name=lab357 lab=open}
C {lab_pin.sym} 2180 3180 0 0 {name=lab358 lab=mc}
C {lab_pin.sym} 2220 3210 0 0 {name=lab359 lab=kx3}
C {lab_pin.sym} 2220 3180 0 0 {name=lab360 lab=vss}
T {1 fin: dynamic flop, light load} 2260 3220 0 0 0.2 0.2 {}
C {nfet.sym} 200 3400 0 0 {name=nke model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 3370 0 0 {name=lab361 lab=kx3}
C {lab_pin.sym} 180 3400 0 0 {name=lab362 lab=ky}
C {lab_pin.sym} 220 3430 0 0 {name=lab363 lab=vss}
C {lab_pin.sym} 220 3400 0 0 {name=lab364 lab=vss}
T {1 fin: dynamic flop, light load} 260 3440 0 0 0.2 0.2 {}
C {capa.sym} 200 3720 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3690 0 0 {name=lab365 lab=ex0}
C {lab_pin.sym} 200 3750 0 0 {name=lab366 lab=vss}
C {capa.sym} 350 3720 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3690 0 0 {name=lab367 lab=e0}
C {lab_pin.sym} 350 3750 0 0 {name=lab368 lab=vss}
C {capa.sym} 500 3720 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3690 0 0 {name=lab369 lab=e0b}
C {lab_pin.sym} 500 3750 0 0 {name=lab370 lab=vss}
C {capa.sym} 650 3720 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3690 0 0 {name=lab371 lab=ex1}
C {lab_pin.sym} 650 3750 0 0 {name=lab372 lab=vss}
C {capa.sym} 800 3720 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3690 0 0 {name=lab373 lab=e1}
C {lab_pin.sym} 800 3750 0 0 {name=lab374 lab=vss}
C {capa.sym} 950 3720 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3690 0 0 {name=lab375 lab=e1b}
C {lab_pin.sym} 950 3750 0 0 {name=lab376 lab=vss}
C {capa.sym} 1100 3720 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3690 0 0 {name=lab377 lab=ex2}
C {lab_pin.sym} 1100 3750 0 0 {name=lab378 lab=vss}
C {capa.sym} 1250 3720 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3690 0 0 {name=lab379 lab=e2}
C {lab_pin.sym} 1250 3750 0 0 {name=lab380 lab=vss}
C {capa.sym} 1400 3720 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 3690 0 0 {name=lab381 lab=e2b}
C {lab_pin.sym} 1400 3750 0 0 {name=lab382 lab=vss}
C {capa.sym} 1550 3720 0 0 {name=C10 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 3690 0 0 {name=lab383 lab=ex3}
C {lab_pin.sym} 1550 3750 0 0 {name=lab384 lab=vss}
C {capa.sym} 200 3870 0 0 {name=C11 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3840 0 0 {name=lab385 lab=e3}
C {lab_pin.sym} 200 3900 0 0 {name=lab386 lab=vss}
C {capa.sym} 350 3870 0 0 {name=C12 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3840 0 0 {name=lab387 lab=e3b}
C {lab_pin.sym} 350 3900 0 0 {name=lab388 lab=vss}
C {capa.sym} 500 3870 0 0 {name=C13 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3840 0 0 {name=lab389 lab=b0p}
C {lab_pin.sym} 500 3900 0 0 {name=lab390 lab=vss}
C {capa.sym} 650 3870 0 0 {name=C14 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3840 0 0 {name=lab391 lab=m}
C {lab_pin.sym} 650 3900 0 0 {name=lab392 lab=vss}
C {capa.sym} 800 3870 0 0 {name=C15 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3840 0 0 {name=lab393 lab=b0n}
C {lab_pin.sym} 800 3900 0 0 {name=lab394 lab=vss}
C {capa.sym} 950 3870 0 0 {name=C16 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3840 0 0 {name=lab395 lab=b1p}
C {lab_pin.sym} 950 3900 0 0 {name=lab396 lab=vss}
C {capa.sym} 1100 3870 0 0 {name=C17 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3840 0 0 {name=lab397 lab=b1n}
C {lab_pin.sym} 1100 3900 0 0 {name=lab398 lab=vss}
C {capa.sym} 1250 3870 0 0 {name=C18 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3840 0 0 {name=lab399 lab=b2p}
C {lab_pin.sym} 1250 3900 0 0 {name=lab400 lab=vss}
C {capa.sym} 1400 3870 0 0 {name=C19 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 3840 0 0 {name=lab401 lab=b2n}
C {lab_pin.sym} 1400 3900 0 0 {name=lab402 lab=vss}
C {capa.sym} 1550 3870 0 0 {name=C20 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 3840 0 0 {name=lab403 lab=b3p}
C {lab_pin.sym} 1550 3900 0 0 {name=lab404 lab=vss}
C {capa.sym} 200 4020 0 0 {name=C21 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3990 0 0 {name=lab405 lab=b3n}
C {lab_pin.sym} 200 4050 0 0 {name=lab406 lab=vss}
C {capa.sym} 350 4020 0 0 {name=C22 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3990 0 0 {name=lab407 lab=out}
C {lab_pin.sym} 350 4050 0 0 {name=lab408 lab=vss}
C {capa.sym} 500 4020 0 0 {name=C23 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3990 0 0 {name=lab409 lab=px}
C {lab_pin.sym} 500 4050 0 0 {name=lab410 lab=vss}
C {capa.sym} 650 4020 0 0 {name=C24 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3990 0 0 {name=lab411 lab=mb}
C {lab_pin.sym} 650 4050 0 0 {name=lab412 lab=vss}
C {capa.sym} 800 4020 0 0 {name=C25 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3990 0 0 {name=lab413 lab=holdb}
C {lab_pin.sym} 800 4050 0 0 {name=lab414 lab=vss}
C {capa.sym} 950 4020 0 0 {name=C26 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3990 0 0 {name=lab415 lab=d0b}
C {lab_pin.sym} 950 4050 0 0 {name=lab416 lab=vss}
C {capa.sym} 1100 4020 0 0 {name=C27 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3990 0 0 {name=lab417 lab=x0}
C {lab_pin.sym} 1100 4050 0 0 {name=lab418 lab=vss}
C {capa.sym} 1250 4020 0 0 {name=C28 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3990 0 0 {name=lab419 lab=d1b}
C {lab_pin.sym} 1250 4050 0 0 {name=lab420 lab=vss}
C {capa.sym} 1400 4020 0 0 {name=C29 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 3990 0 0 {name=lab421 lab=x1}
C {lab_pin.sym} 1400 4050 0 0 {name=lab422 lab=vss}
C {capa.sym} 1550 4020 0 0 {name=C30 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 3990 0 0 {name=lab423 lab=cx}
C {lab_pin.sym} 1550 4050 0 0 {name=lab424 lab=vss}
C {capa.sym} 200 4170 0 0 {name=C31 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 4140 0 0 {name=lab425 lab=same}
C {lab_pin.sym} 200 4200 0 0 {name=lab426 lab=vss}
C {capa.sym} 350 4170 0 0 {name=C32 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 4140 0 0 {name=lab427 lab=hx1}
C {lab_pin.sym} 350 4200 0 0 {name=lab428 lab=vss}
C {capa.sym} 500 4170 0 0 {name=C33 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 4140 0 0 {name=lab429 lab=hx}
C {lab_pin.sym} 500 4200 0 0 {name=lab430 lab=vss}
C {capa.sym} 650 4170 0 0 {name=C34 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 4140 0 0 {name=lab431 lab=hy}
C {lab_pin.sym} 650 4200 0 0 {name=lab432 lab=vss}
C {capa.sym} 800 4170 0 0 {name=C35 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 4140 0 0 {name=lab433 lab=hx2}
C {lab_pin.sym} 800 4200 0 0 {name=lab434 lab=vss}
C {capa.sym} 950 4170 0 0 {name=C36 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 4140 0 0 {name=lab435 lab=hold}
C {lab_pin.sym} 950 4200 0 0 {name=lab436 lab=vss}
C {capa.sym} 1100 4170 0 0 {name=C37 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 4140 0 0 {name=lab437 lab=hx3}
C {lab_pin.sym} 1100 4200 0 0 {name=lab438 lab=vss}
C {capa.sym} 1250 4170 0 0 {name=C38 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 4140 0 0 {name=lab439 lab=gx1}
C {lab_pin.sym} 1250 4200 0 0 {name=lab440 lab=vss}
C {capa.sym} 1400 4170 0 0 {name=C39 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 4140 0 0 {name=lab441 lab=gx}
C {lab_pin.sym} 1400 4200 0 0 {name=lab442 lab=vss}
C {capa.sym} 1550 4170 0 0 {name=C40 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 4140 0 0 {name=lab443 lab=gy}
C {lab_pin.sym} 1550 4200 0 0 {name=lab444 lab=vss}
C {capa.sym} 200 4320 0 0 {name=C41 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 4290 0 0 {name=lab445 lab=gx2}
C {lab_pin.sym} 200 4350 0 0 {name=lab446 lab=vss}
C {capa.sym} 350 4320 0 0 {name=C42 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 4290 0 0 {name=lab447 lab=h1b}
C {lab_pin.sym} 350 4350 0 0 {name=lab448 lab=vss}
C {capa.sym} 500 4320 0 0 {name=C43 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 4290 0 0 {name=lab449 lab=gx3}
C {lab_pin.sym} 500 4350 0 0 {name=lab450 lab=vss}
C {capa.sym} 650 4320 0 0 {name=C44 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 4290 0 0 {name=lab451 lab=kx1}
C {lab_pin.sym} 650 4350 0 0 {name=lab452 lab=vss}
C {capa.sym} 800 4320 0 0 {name=C45 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 4290 0 0 {name=lab453 lab=kx}
C {lab_pin.sym} 800 4350 0 0 {name=lab454 lab=vss}
C {capa.sym} 950 4320 0 0 {name=C46 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 4290 0 0 {name=lab455 lab=ky}
C {lab_pin.sym} 950 4350 0 0 {name=lab456 lab=vss}
C {capa.sym} 1100 4320 0 0 {name=C47 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 4290 0 0 {name=lab457 lab=kx2}
C {lab_pin.sym} 1100 4350 0 0 {name=lab458 lab=vss}
C {capa.sym} 1250 4320 0 0 {name=C48 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 4290 0 0 {name=lab459 lab=open}
C {lab_pin.sym} 1250 4350 0 0 {name=lab460 lab=vss}
C {capa.sym} 1400 4320 0 0 {name=C49 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 4290 0 0 {name=lab461 lab=kx3}
C {lab_pin.sym} 1400 4350 0 0 {name=lab462 lab=vss}
C {pfet.sym} 200 4750 0 0 {name=pc model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 4720 0 0 {name=lab463 lab=mc}
C {lab_pin.sym} 180 4750 0 0 {name=lab464 lab=mb}
C {lab_pin.sym} 220 4780 0 0 {name=lab465 lab=vdd}
C {lab_pin.sym} 220 4750 0 0 {name=lab466 lab=vdd}
T {2 fins: clocks the hold flops on a rising band edge} 260 4790 0 0 0.2 0.2 {}
C {nfet.sym} 200 4970 0 0 {name=nc model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 4940 0 0 {name=lab467 lab=mc}
C {lab_pin.sym} 180 4970 0 0 {name=lab468 lab=mb}
C {lab_pin.sym} 220 5000 0 0 {name=lab469 lab=vss}
C {lab_pin.sym} 220 4970 0 0 {name=lab470 lab=vss}
T {2 fins: clocks the hold flops on a rising band edge} 260 5010 0 0 0.2 0.2 {}
C {capa.sym} 200 5190 0 0 {name=C50 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 5160 0 0 {name=lab471 lab=mc}
C {lab_pin.sym} 200 5220 0 0 {name=lab472 lab=vss}
