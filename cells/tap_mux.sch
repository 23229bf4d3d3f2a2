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
C {ipin.sym} -200 160 0 0 {name=pin5 lab=in4}
C {ipin.sym} -200 200 0 0 {name=pin6 lab=in5}
C {ipin.sym} -200 240 0 0 {name=pin7 lab=in6}
C {ipin.sym} -200 280 0 0 {name=pin8 lab=in7}
C {ipin.sym} -200 320 0 0 {name=pin9 lab=in8}
C {ipin.sym} -200 360 0 0 {name=pin10 lab=in9}
C {ipin.sym} -200 400 0 0 {name=pin11 lab=in10}
C {ipin.sym} -200 440 0 0 {name=pin12 lab=in11}
C {ipin.sym} -200 480 0 0 {name=pin13 lab=in12}
C {ipin.sym} -200 520 0 0 {name=pin14 lab=in13}
C {ipin.sym} -200 560 0 0 {name=pin15 lab=in14}
C {ipin.sym} -200 600 0 0 {name=pin16 lab=in15}
C {ipin.sym} -200 640 0 0 {name=pin17 lab=en0}
C {ipin.sym} -200 680 0 0 {name=pin18 lab=en1}
C {ipin.sym} -200 720 0 0 {name=pin19 lab=en2}
C {ipin.sym} -200 760 0 0 {name=pin20 lab=en3}
C {ipin.sym} -200 800 0 0 {name=pin21 lab=en0b}
C {ipin.sym} -200 840 0 0 {name=pin22 lab=en1b}
C {ipin.sym} -200 880 0 0 {name=pin23 lab=en2b}
C {ipin.sym} -200 920 0 0 {name=pin24 lab=en3b}
C {ipin.sym} -200 960 0 0 {name=pin25 lab=k00}
C {ipin.sym} -200 1000 0 0 {name=pin26 lab=k01}
C {ipin.sym} -200 1040 0 0 {name=pin27 lab=k02}
C {ipin.sym} -200 1080 0 0 {name=pin28 lab=k03}
C {ipin.sym} -200 1120 0 0 {name=pin29 lab=k10}
C {ipin.sym} -200 1160 0 0 {name=pin30 lab=k11}
C {ipin.sym} -200 1200 0 0 {name=pin31 lab=k12}
C {ipin.sym} -200 1240 0 0 {name=pin32 lab=k13}
C {ipin.sym} -200 1280 0 0 {name=pin33 lab=k20}
C {ipin.sym} -200 1320 0 0 {name=pin34 lab=k21}
C {ipin.sym} -200 1360 0 0 {name=pin35 lab=k22}
C {ipin.sym} -200 1400 0 0 {name=pin36 lab=k23}
C {ipin.sym} -200 1440 0 0 {name=pin37 lab=k30}
C {ipin.sym} -200 1480 0 0 {name=pin38 lab=k31}
C {ipin.sym} -200 1520 0 0 {name=pin39 lab=k32}
C {ipin.sym} -200 1560 0 0 {name=pin40 lab=k33}
C {ipin.sym} -200 1600 0 0 {name=pin41 lab=k00b}
C {ipin.sym} -200 1640 0 0 {name=pin42 lab=k01b}
C {ipin.sym} -200 1680 0 0 {name=pin43 lab=k02b}
C {ipin.sym} -200 1720 0 0 {name=pin44 lab=k03b}
C {ipin.sym} -200 1760 0 0 {name=pin45 lab=k10b}
C {ipin.sym} -200 1800 0 0 {name=pin46 lab=k11b}
C {ipin.sym} -200 1840 0 0 {name=pin47 lab=k12b}
C {ipin.sym} -200 1880 0 0 {name=pin48 lab=k13b}
C {ipin.sym} -200 1920 0 0 {name=pin49 lab=k20b}
C {ipin.sym} -200 1960 0 0 {name=pin50 lab=k21b}
C {ipin.sym} -200 2000 0 0 {name=pin51 lab=k22b}
C {ipin.sym} -200 2040 0 0 {name=pin52 lab=k23b}
C {ipin.sym} -200 2080 0 0 {name=pin53 lab=k30b}
C {ipin.sym} -200 2120 0 0 {name=pin54 lab=k31b}
C {ipin.sym} -200 2160 0 0 {name=pin55 lab=k32b}
C {ipin.sym} -200 2200 0 0 {name=pin56 lab=k33b}
C {opin.sym} -200 2240 0 0 {name=pin57 lab=out}
C {iopin.sym} -200 2280 0 0 {name=pin58 lab=vdd}
C {iopin.sym} -200 2320 0 0 {name=pin59 lab=vss}
C {pfet.sym} 200 100 0 0 {name=pt0i model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=tp0}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=in0}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {4 fins: tap tristate, every path alike} 260 140 0 0 0.2 0.2 {}
C {pfet.sym} 600 100 0 0 {name=pt0e model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=row0}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=k00b}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=tp0}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vdd}
T {4 fins: tap tristate, every path alike} 660 140 0 0 0.2 0.2 {}
C {nfet.sym} 1000 100 0 0 {name=nt0e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=row0}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=k00}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=tn0}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vss}
T {4 fins: tap tristate, every path alike} 1060 140 0 0 0.2 0.2 {}
C {nfet.sym} 1400 100 0 0 {name=nt0i model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=tn0}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=in0}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vss}
T {4 fins: tap tristate, every path alike} 1460 140 0 0 0.2 0.2 {}
C {pfet.sym} 1800 100 0 0 {name=pt4i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 70 0 0 {name=lab17 lab=tp4}
C {lab_pin.sym} 1780 100 0 0 {name=lab18 lab=in4}
C {lab_pin.sym} 1820 130 0 0 {name=lab19 lab=vdd}
C {lab_pin.sym} 1820 100 0 0 {name=lab20 lab=vdd}
T {4 fins: tap tristate, every path alike} 1860 140 0 0 0.2 0.2 {}
C {pfet.sym} 2200 100 0 0 {name=pt4e model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 70 0 0 {name=lab21 lab=row0}
C {lab_pin.sym} 2180 100 0 0 {name=lab22 lab=k01b}
C {lab_pin.sym} 2220 130 0 0 {name=lab23 lab=tp4}
C {lab_pin.sym} 2220 100 0 0 {name=lab24 lab=vdd}
T {4 fins: tap tristate, every path alike} 2260 140 0 0 0.2 0.2 {}
C {nfet.sym} 200 320 0 0 {name=nt4e model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 290 0 0 {name=lab25 lab=row0}
C {lab_pin.sym} 180 320 0 0 {name=lab26 lab=k01}
C {lab_pin.sym} 220 350 0 0 {name=lab27 lab=tn4}
C {lab_pin.sym} 220 320 0 0 {name=lab28 lab=vss}
T {4 fins: tap tristate, every path alike} 260 360 0 0 0.2 0.2 {}
C {nfet.sym} 600 320 0 0 {name=nt4i model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 290 0 0 {name=lab29 lab=tn4}
C {lab_pin.sym} 580 320 0 0 {name=lab30 lab=in4}
C {lab_pin.sym} 620 350 0 0 {name=lab31 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=lab32 lab=vss}
T {4 fins: tap tristate, every path alike} 660 360 0 0 0.2 0.2 {}
C {pfet.sym} 1000 320 0 0 {name=pt8i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 290 0 0 {name=lab33 lab=tp8}
C {lab_pin.sym} 980 320 0 0 {name=lab34 lab=in8}
C {lab_pin.sym} 1020 350 0 0 {name=lab35 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=lab36 lab=vdd}
T {4 fins: tap tristate, every path alike} 1060 360 0 0 0.2 0.2 {}
C {pfet.sym} 1400 320 0 0 {name=pt8e model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 290 0 0 {name=lab37 lab=row0}
C {lab_pin.sym} 1380 320 0 0 {name=lab38 lab=k02b}
C {lab_pin.sym} 1420 350 0 0 {name=lab39 lab=tp8}
C {lab_pin.sym} 1420 320 0 0 {name=lab40 lab=vdd}
T {4 fins: tap tristate, every path alike} 1460 360 0 0 0.2 0.2 {}
C {nfet.sym} 1800 320 0 0 {name=nt8e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 290 0 0 {name=lab41 lab=row0}
C {lab_pin.sym} 1780 320 0 0 {name=lab42 lab=k02}
C {lab_pin.sym} 1820 350 0 0 {name=lab43 lab=tn8}
C {lab_pin.sym} 1820 320 0 0 {name=lab44 lab=vss}
T {4 fins: tap tristate, every path alike} 1860 360 0 0 0.2 0.2 {}
C {nfet.sym} 2200 320 0 0 {name=nt8i model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 290 0 0 {name=lab45 lab=tn8}
C {lab_pin.sym} 2180 320 0 0 {name=lab46 lab=in8}
C {lab_pin.sym} 2220 350 0 0 {name=lab47 lab=vss}
C {lab_pin.sym} 2220 320 0 0 {name=lab48 lab=vss}
T {4 fins: tap tristate, every path alike} 2260 360 0 0 0.2 0.2 {}
C {pfet.sym} 200 540 0 0 {name=pt12i model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 510 0 0 {name=lab49 lab=tp12}
C {lab_pin.sym} 180 540 0 0 {name=lab50 lab=in12}
C {lab_pin.sym} 220 570 0 0 {name=lab51 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=lab52 lab=vdd}
T {4 fins: tap tristate, every path alike} 260 580 0 0 0.2 0.2 {}
C {pfet.sym} 600 540 0 0 {name=pt12e model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 510 0 0 {name=lab53 lab=row0}
C {lab_pin.sym} 580 540 0 0 {name=lab54 lab=k03b}
C {lab_pin.sym} 620 570 0 0 {name=lab55 lab=tp12}
C {lab_pin.sym} 620 540 0 0 {name=lab56 lab=vdd}
T {4 fins: tap tristate, every path alike} 660 580 0 0 0.2 0.2 {}
C {nfet.sym} 1000 540 0 0 {name=nt12e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 510 0 0 {name=lab57 lab=row0}
C {lab_pin.sym} 980 540 0 0 {name=lab58 lab=k03}
C {lab_pin.sym} 1020 570 0 0 {name=lab59 lab=tn12}
C {lab_pin.sym} 1020 540 0 0 {name=lab60 lab=vss}
T {4 fins: tap tristate, every path alike} 1060 580 0 0 0.2 0.2 {}
C {nfet.sym} 1400 540 0 0 {name=nt12i model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 510 0 0 {name=lab61 lab=tn12}
C {lab_pin.sym} 1380 540 0 0 {name=lab62 lab=in12}
C {lab_pin.sym} 1420 570 0 0 {name=lab63 lab=vss}
C {lab_pin.sym} 1420 540 0 0 {name=lab64 lab=vss}
T {4 fins: tap tristate, every path alike} 1460 580 0 0 0.2 0.2 {}
C {pfet.sym} 1800 540 0 0 {name=pt1i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 510 0 0 {name=lab65 lab=tp1}
C {lab_pin.sym} 1780 540 0 0 {name=lab66 lab=in1}
C {lab_pin.sym} 1820 570 0 0 {name=lab67 lab=vdd}
C {lab_pin.sym} 1820 540 0 0 {name=lab68 lab=vdd}
T {4 fins: tap tristate, every path alike} 1860 580 0 0 0.2 0.2 {}
C {pfet.sym} 2200 540 0 0 {name=pt1e model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 510 0 0 {name=lab69 lab=row1}
C {lab_pin.sym} 2180 540 0 0 {name=lab70 lab=k10b}
C {lab_pin.sym} 2220 570 0 0 {name=lab71 lab=tp1}
C {lab_pin.sym} 2220 540 0 0 {name=lab72 lab=vdd}
T {4 fins: tap tristate, every path alike} 2260 580 0 0 0.2 0.2 {}
C {nfet.sym} 200 760 0 0 {name=nt1e model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 730 0 0 {name=lab73 lab=row1}
C {lab_pin.sym} 180 760 0 0 {name=lab74 lab=k10}
C {lab_pin.sym} 220 790 0 0 {name=lab75 lab=tn1}
C {lab_pin.sym} 220 760 0 0 {name=lab76 lab=vss}
T {4 fins: tap tristate, every path alike} 260 800 0 0 0.2 0.2 {}
C {nfet.sym} 600 760 0 0 {name=nt1i model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 730 0 0 {name=lab77 lab=tn1}
C {lab_pin.sym} 580 760 0 0 {name=lab78 lab=in1}
C {lab_pin.sym} 620 790 0 0 {name=lab79 lab=vss}
C {lab_pin.sym} 620 760 0 0 {name=lab80 lab=vss}
T {4 fins: tap tristate, every path alike} 660 800 0 0 0.2 0.2 {}
C {pfet.sym} 1000 760 0 0 {name=pt5i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 730 0 0 {name=lab81 lab=tp5}
C {lab_pin.sym} 980 760 0 0 {name=lab82 lab=in5}
C {lab_pin.sym} 1020 790 0 0 {name=lab83 lab=vdd}
C {lab_pin.sym} 1020 760 0 0 {name=lab84 lab=vdd}
T {4 fins: tap tristate, every path alike} 1060 800 0 0 0.2 0.2 {}
C {pfet.sym} 1400 760 0 0 {name=pt5e model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 730 0 0 {name=lab85 lab=row1}
C {lab_pin.sym} 1380 760 0 0 {name=lab86 lab=k11b}
C {lab_pin.sym} 1420 790 0 0 {name=lab87 lab=tp5}
C {lab_pin.sym} 1420 760 0 0 {name=lab88 lab=vdd}
T {4 fins: tap tristate, every path alike} 1460 800 0 0 0.2 0.2 {}
C {nfet.sym} 1800 760 0 0 {name=nt5e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 730 0 0 {name=lab89 lab=row1}
C {lab_pin.sym} 1780 760 0 0 {name=lab90 lab=k11}
C {lab_pin.sym} 1820 790 0 0 {name=lab91 lab=tn5}
C {lab_pin.sym} 1820 760 0 0 {name=lab92 lab=vss}
T {4 fins: tap tristate, every path alike} 1860 800 0 0 0.2 0.2 {}
C {nfet.sym} 2200 760 0 0 {name=nt5i model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 730 0 0 {name=lab93 lab=tn5}
C {lab_pin.sym} 2180 760 0 0 {name=lab94 lab=in5}
C {lab_pin.sym} 2220 790 0 0 {name=lab95 lab=vss}
C {lab_pin.sym} 2220 760 0 0 {name=lab96 lab=vss}
T {4 fins: tap tristate, every path alike} 2260 800 0 0 0.2 0.2 {}
C {pfet.sym} 200 980 0 0 {name=pt9i model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 950 0 0 {name=lab97 lab=tp9}
C {lab_pin.sym} 180 980 0 0 {name=lab98 lab=in9}
C {lab_pin.sym} 220 1010 0 0 {name=lab99 lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=lab100 lab=vdd}
T {4 fins: tap tristate, every path alike} 260 1020 0 0 0.2 0.2 {}
C {pfet.sym} 600 980 0 0 {name=pt9e model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 950 0 0 {name=lab101 lab=row1}
C {lab_pin.sym} 580 980 0 0 {name=lab102 lab=k12b}
C {lab_pin.sym} 620 1010 0 0 {name=lab103 lab=tp9}
C {lab_pin.sym} 620 980 0 0 {name=lab104 lab=vdd}
T {4 fins: tap tristate, every path alike} 660 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1000 980 0 0 {name=nt9e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 950 0 0 {name=lab105 lab=row1}
C {lab_pin.sym} 980 980 0 0 {name=lab106 lab=k12}
C {lab_pin.sym} 1020 1010 0 0 {name=lab107 lab=tn9}
C {lab_pin.sym} 1020 980 0 0 {name=lab108 lab=vss}
T {4 fins: tap tristate, every path alike} 1060 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1400 980 0 0 {name=nt9i model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 950 0 0 {name=lab109 lab=tn9}
C {lab_pin.sym} 1380 980 0 0 {name=lab110 lab=in9}
C {lab_pin.sym} 1420 1010 0 0 {name=lab111 lab=vss}
C {lab_pin.sym} 1420 980 0 0 {name=lab112 lab=vss}
T {4 fins: tap tristate, every path alike} 1460 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1800 980 0 0 {name=pt13i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 950 0 0 {name=lab113 lab=tp13}
C {lab_pin.sym} 1780 980 0 0 {name=lab114 lab=in13}
C {lab_pin.sym} 1820 1010 0 0 {name=lab115 lab=vdd}
C {lab_pin.sym} 1820 980 0 0 {name=lab116 lab=vdd}
T {4 fins: tap tristate, every path alike} 1860 1020 0 0 0.2 0.2 {}
C {pfet.sym} 2200 980 0 0 {name=pt13e model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 950 0 0 {name=lab117 lab=row1}
C {lab_pin.sym} 2180 980 0 0 {name=lab118 lab=k13b}
C {lab_pin.sym} 2220 1010 0 0 {name=lab119 lab=tp13}
C {lab_pin.sym} 2220 980 0 0 {name=lab120 lab=vdd}
T {4 fins: tap tristate, every path alike} 2260 1020 0 0 0.2 0.2 {}
C {nfet.sym} 200 1200 0 0 {name=nt13e model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 1170 0 0 {name=lab121 lab=row1}
C {lab_pin.sym} 180 1200 0 0 {name=lab122 lab=k13}
C {lab_pin.sym} 220 1230 0 0 {name=lab123 lab=tn13}
C {lab_pin.sym} 220 1200 0 0 {name=lab124 lab=vss}
T {4 fins: tap tristate, every path alike} 260 1240 0 0 0.2 0.2 {}
C {nfet.sym} 600 1200 0 0 {name=nt13i model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 1170 0 0 {name=lab125 lab=tn13}
C {lab_pin.sym} 580 1200 0 0 {name=lab126 lab=in13}
C {lab_pin.sym} 620 1230 0 0 {name=lab127 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=lab128 lab=vss}
T {4 fins: tap tristate, every path alike} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=pt2i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 1170 0 0 {name=lab129 lab=tp2}
C {lab_pin.sym} 980 1200 0 0 {name=lab130 lab=in2}
C {lab_pin.sym} 1020 1230 0 0 {name=lab131 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=lab132 lab=vdd}
T {4 fins: tap tristate, every path alike} 1060 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1200 0 0 {name=pt2e model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 1170 0 0 {name=lab133 lab=row2}
C {lab_pin.sym} 1380 1200 0 0 {name=lab134 lab=k20b}
C {lab_pin.sym} 1420 1230 0 0 {name=lab135 lab=tp2}
C {lab_pin.sym} 1420 1200 0 0 {name=lab136 lab=vdd}
T {4 fins: tap tristate, every path alike} 1460 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=nt2e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 1170 0 0 {name=lab137 lab=row2}
C {lab_pin.sym} 1780 1200 0 0 {name=lab138 lab=k20}
C {lab_pin.sym} 1820 1230 0 0 {name=lab139 lab=tn2}
C {lab_pin.sym} 1820 1200 0 0 {name=lab140 lab=vss}
T {4 fins: tap tristate, every path alike} 1860 1240 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1200 0 0 {name=nt2i model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 1170 0 0 {name=lab141 lab=tn2}
C {lab_pin.sym} 2180 1200 0 0 {name=lab142 lab=in2}
C {lab_pin.sym} 2220 1230 0 0 {name=lab143 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=lab144 lab=vss}
T {4 fins: tap tristate, every path alike} 2260 1240 0 0 0.2 0.2 {}
C {pfet.sym} 200 1420 0 0 {name=pt6i model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 1390 0 0 {name=lab145 lab=tp6}
C {lab_pin.sym} 180 1420 0 0 {name=lab146 lab=in6}
C {lab_pin.sym} 220 1450 0 0 {name=lab147 lab=vdd}
C {lab_pin.sym} 220 1420 0 0 {name=lab148 lab=vdd}
T {4 fins: tap tristate, every path alike} 260 1460 0 0 0.2 0.2 {}
C {pfet.sym} 600 1420 0 0 {name=pt6e model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 1390 0 0 {name=lab149 lab=row2}
C {lab_pin.sym} 580 1420 0 0 {name=lab150 lab=k21b}
C {lab_pin.sym} 620 1450 0 0 {name=lab151 lab=tp6}
C {lab_pin.sym} 620 1420 0 0 {name=lab152 lab=vdd}
T {4 fins: tap tristate, every path alike} 660 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1420 0 0 {name=nt6e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 1390 0 0 {name=lab153 lab=row2}
C {lab_pin.sym} 980 1420 0 0 {name=lab154 lab=k21}
C {lab_pin.sym} 1020 1450 0 0 {name=lab155 lab=tn6}
C {lab_pin.sym} 1020 1420 0 0 {name=lab156 lab=vss}
T {4 fins: tap tristate, every path alike} 1060 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1420 0 0 {name=nt6i model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 1390 0 0 {name=lab157 lab=tn6}
C {lab_pin.sym} 1380 1420 0 0 {name=lab158 lab=in6}
C {lab_pin.sym} 1420 1450 0 0 {name=lab159 lab=vss}
C {lab_pin.sym} 1420 1420 0 0 {name=lab160 lab=vss}
T {4 fins: tap tristate, every path alike} 1460 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1420 0 0 {name=pt10i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 1390 0 0 {name=lab161 lab=tp10}
C {lab_pin.sym} 1780 1420 0 0 {name=lab162 lab=in10}
C {lab_pin.sym} 1820 1450 0 0 {name=lab163 lab=vdd}
C {lab_pin.sym} 1820 1420 0 0 {name=lab164 lab=vdd}
T {4 fins: tap tristate, every path alike} 1860 1460 0 0 0.2 0.2 {}
C {pfet.sym} 2200 1420 0 0 {name=pt10e model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 1390 0 0 {name=lab165 lab=row2}
C {lab_pin.sym} 2180 1420 0 0 {name=lab166 lab=k22b}
C {lab_pin.sym} 2220 1450 0 0 {name=lab167 lab=tp10}
C {lab_pin.sym} 2220 1420 0 0 {name=lab168 lab=vdd}
T {4 fins: tap tristate, every path alike} 2260 1460 0 0 0.2 0.2 {}
C {nfet.sym} 200 1640 0 0 {name=nt10e model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 1610 0 0 {name=lab169 lab=row2}
C {lab_pin.sym} 180 1640 0 0 {name=lab170 lab=k22}
C {lab_pin.sym} 220 1670 0 0 {name=lab171 lab=tn10}
C {lab_pin.sym} 220 1640 0 0 {name=lab172 lab=vss}
T {4 fins: tap tristate, every path alike} 260 1680 0 0 0.2 0.2 {}
C {nfet.sym} 600 1640 0 0 {name=nt10i model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 1610 0 0 {name=lab173 lab=tn10}
C {lab_pin.sym} 580 1640 0 0 {name=lab174 lab=in10}
C {lab_pin.sym} 620 1670 0 0 {name=lab175 lab=vss}
C {lab_pin.sym} 620 1640 0 0 {name=lab176 lab=vss}
T {4 fins: tap tristate, every path alike} 660 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1640 0 0 {name=pt14i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 1610 0 0 {name=lab177 lab=tp14}
C {lab_pin.sym} 980 1640 0 0 {name=lab178 lab=in14}
C {lab_pin.sym} 1020 1670 0 0 {name=lab179 lab=vdd}
C {lab_pin.sym} 1020 1640 0 0 {name=lab180 lab=vdd}
T {4 fins: tap tristate, every path alike} 1060 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1640 0 0 {name=pt14e model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 1610 0 0 {name=lab181 lab=row2}
C {lab_pin.sym} 1380 1640 0 0 {name=lab182 lab=k23b}
C {lab_pin.sym} 1420 1670 0 0 {name=lab183 lab=tp14}
C {lab_pin.sym} 1420 1640 0 0 {name=lab184 lab=vdd}
T {4 fins: tap tristate, every path alike} 1460 1680 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1640 0 0 {name=nt14e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 1610 0 0 {name=lab185 lab=row2}
C {lab_pin.sym} 1780 1640 0 0 {name=lab186 lab=k23}
C {lab_pin.sym} 1820 1670 0 0 {name=lab187 lab=tn14}
C {lab_pin.sym} 1820 1640 0 0 {name=lab188 lab=vss}
T {4 fins: tap tristate, every path alike} 1860 1680 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1640 0 0 {name=nt14i model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 1610 0 0 {name=lab189 lab=tn14}
C {lab_pin.sym} 2180 1640 0 0 {name=lab190 lab=in14}
C {lab_pin.sym} 2220 1670 0 0 {name=lab191 lab=vss}
C {lab_pin.sym} 2220 1640 0 0 {name=lab192 lab=vss}
T {4 fins: tap tristate, every path alike} 2260 1680 0 0 0.2 0.2 {}
C {pfet.sym} 200 1860 0 0 {name=pt3i model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 1830 0 0 {name=lab193 lab=tp3}
C {lab_pin.sym} 180 1860 0 0 {name=lab194 lab=in3}
C {lab_pin.sym} 220 1890 0 0 {name=lab195 lab=vdd}
C {lab_pin.sym} 220 1860 0 0 {name=lab196 lab=vdd}
T {4 fins: tap tristate, every path alike} 260 1900 0 0 0.2 0.2 {}
C {pfet.sym} 600 1860 0 0 {name=pt3e model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 1830 0 0 {name=lab197 lab=row3}
C {lab_pin.sym} 580 1860 0 0 {name=lab198 lab=k30b}
C {lab_pin.sym} 620 1890 0 0 {name=lab199 lab=tp3}
C {lab_pin.sym} 620 1860 0 0 {name=lab200 lab=vdd}
T {4 fins: tap tristate, every path alike} 660 1900 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1860 0 0 {name=nt3e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 1830 0 0 {name=lab201 lab=row3}
C {lab_pin.sym} 980 1860 0 0 {name=lab202 lab=k30}
C {lab_pin.sym} 1020 1890 0 0 {name=lab203 lab=tn3}
C {lab_pin.sym} 1020 1860 0 0 {name=lab204 lab=vss}
T {4 fins: tap tristate, every path alike} 1060 1900 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1860 0 0 {name=nt3i model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 1830 0 0 {name=lab205 lab=tn3}
C {lab_pin.sym} 1380 1860 0 0 {name=lab206 lab=in3}
C {lab_pin.sym} 1420 1890 0 0 {name=lab207 lab=vss}
C {lab_pin.sym} 1420 1860 0 0 {name=lab208 lab=vss}
T {4 fins: tap tristate, every path alike} 1460 1900 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1860 0 0 {name=pt7i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 1830 0 0 {name=lab209 lab=tp7}
C {lab_pin.sym} 1780 1860 0 0 {name=lab210 lab=in7}
C {lab_pin.sym} 1820 1890 0 0 {name=lab211 lab=vdd}
C {lab_pin.sym} 1820 1860 0 0 {name=lab212 lab=vdd}
T {4 fins: tap tristate, every path alike} 1860 1900 0 0 0.2 0.2 {}
C {pfet.sym} 2200 1860 0 0 {name=pt7e model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 1830 0 0 {name=lab213 lab=row3}
C {lab_pin.sym} 2180 1860 0 0 {name=lab214 lab=k31b}
C {lab_pin.sym} 2220 1890 0 0 {name=lab215 lab=tp7}
C {lab_pin.sym} 2220 1860 0 0 {name=lab216 lab=vdd}
T {4 fins: tap tristate, every path alike} 2260 1900 0 0 0.2 0.2 {}
C {nfet.sym} 200 2080 0 0 {name=nt7e model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 2050 0 0 {name=lab217 lab=row3}
C {lab_pin.sym} 180 2080 0 0 {name=lab218 lab=k31}
C {lab_pin.sym} 220 2110 0 0 {name=lab219 lab=tn7}
C {lab_pin.sym} 220 2080 0 0 {name=lab220 lab=vss}
T {4 fins: tap tristate, every path alike} 260 2120 0 0 0.2 0.2 {}
C {nfet.sym} 600 2080 0 0 {name=nt7i model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 2050 0 0 {name=lab221 lab=tn7}
C {lab_pin.sym} 580 2080 0 0 {name=lab222 lab=in7}
C {lab_pin.sym} 620 2110 0 0 {name=lab223 lab=vss}
C {lab_pin.sym} 620 2080 0 0 {name=lab224 lab=vss}
T {4 fins: tap tristate, every path alike} 660 2120 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2080 0 0 {name=pt11i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 2050 0 0 {name=lab225 lab=tp11}
C {lab_pin.sym} 980 2080 0 0 {name=lab226 lab=in11}
C {lab_pin.sym} 1020 2110 0 0 {name=lab227 lab=vdd}
C {lab_pin.sym} 1020 2080 0 0 {name=lab228 lab=vdd}
T {4 fins: tap tristate, every path alike} 1060 2120 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2080 0 0 {name=pt11e model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 2050 0 0 {name=lab229 lab=row3}
C {lab_pin.sym} 1380 2080 0 0 {name=lab230 lab=k32b}
C {lab_pin.sym} 1420 2110 0 0 {name=lab231 lab=tp11}
C {lab_pin.sym} 1420 2080 0 0 {name=lab232 lab=vdd}
T {4 fins: tap tristate, every path alike} 1460 2120 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2080 0 0 {name=nt11e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 2050 0 0 {name=lab233 lab=row3}
C {lab_pin.sym} 1780 2080 0 0 {name=lab234 lab=k32}
C {lab_pin.sym} 1820 2110 0 0 {name=lab235 lab=tn11}
C {lab_pin.sym} 1820 2080 0 0 {name=lab236 lab=vss}
T {4 fins: tap tristate, every path alike} 1860 2120 0 0 0.2 0.2 {}
C {nfet.sym} 2200 2080 0 0 {name=nt11i model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 2050 0 0 {name=lab237 lab=tn11}
C {lab_pin.sym} 2180 2080 0 0 {name=lab238 lab=in11}
C {lab_pin.sym} 2220 2110 0 0 {name=lab239 lab=vss}
C {lab_pin.sym} 2220 2080 0 0 {name=lab240 lab=vss}
T {4 fins: tap tristate, every path alike} 2260 2120 0 0 0.2 0.2 {}
C {pfet.sym} 200 2300 0 0 {name=pt15i model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 2270 0 0 {name=lab241 lab=tp15}
C {lab_pin.sym} 180 2300 0 0 {name=lab242 lab=in15}
C {lab_pin.sym} 220 2330 0 0 {name=lab243 lab=vdd}
C {lab_pin.sym} 220 2300 0 0 {name=lab244 lab=vdd}
T {4 fins: tap tristate, every path alike} 260 2340 0 0 0.2 0.2 {}
C {pfet.sym} 600 2300 0 0 {name=pt15e model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 2270 0 0 {name=lab245 lab=row3}
C {lab_pin.sym} 580 2300 0 0 {name=lab246 lab=k33b}
C {lab_pin.sym} 620 2330 0 0 {name=lab247 lab=tp15}
C {lab_pin.sym} 620 2300 0 0 {name=lab248 lab=vdd}
T {4 fins: tap tristate, every path alike} 660 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2300 0 0 {name=nt15e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 2270 0 0 {name=lab249 lab=row3}
C {lab_pin.sym} 980 2300 0 0 {name=lab250 lab=k33}
C {lab_pin.sym} 1020 2330 0 0 {name=lab251 lab=tn15}
C {lab_pin.sym} 1020 2300 0 0 {name=lab252 lab=vss}
T {4 fins: tap tristate, every path alike} 1060 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2300 0 0 {name=nt15i model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 2270 0 0 {name=lab253 lab=tn15}
C {lab_pin.sym} 1380 2300 0 0 {name=lab254 lab=in15}
C {lab_pin.sym} 1420 2330 0 0 {name=lab255 lab=vss}
C {lab_pin.sym} 1420 2300 0 0 {name=lab256 lab=vss}
T {4 fins: tap tristate, every path alike} 1460 2340 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2300 0 0 {name=py0i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 2270 0 0 {name=lab257 lab=yp0}
C {lab_pin.sym} 1780 2300 0 0 {name=lab258 lab=row0}
C {lab_pin.sym} 1820 2330 0 0 {name=lab259 lab=vdd}
C {lab_pin.sym} 1820 2300 0 0 {name=lab260 lab=vdd}
T {4 fins: row tristate onto tout} 1860 2340 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2300 0 0 {name=py0e model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 2270 0 0 {name=lab261 lab=out}
C {lab_pin.sym} 2180 2300 0 0 {name=lab262 lab=en0b}
C {lab_pin.sym} 2220 2330 0 0 {name=lab263 lab=yp0}
C {lab_pin.sym} 2220 2300 0 0 {name=lab264 lab=vdd}
T {4 fins: row tristate onto tout} 2260 2340 0 0 0.2 0.2 {}
C {nfet.sym} 200 2520 0 0 {name=ny0e model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 2490 0 0 {name=lab265 lab=out}
C {lab_pin.sym} 180 2520 0 0 {name=lab266 lab=en0}
C {lab_pin.sym} 220 2550 0 0 {name=lab267 lab=yn0}
C {lab_pin.sym} 220 2520 0 0 {name=lab268 lab=vss}
T {4 fins: row tristate onto tout} 260 2560 0 0 0.2 0.2 {}
C {nfet.sym} 600 2520 0 0 {name=ny0i model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 2490 0 0 {name=lab269 lab=yn0}
C {lab_pin.sym} 580 2520 0 0 {name=lab270 lab=row0}
C {lab_pin.sym} 620 2550 0 0 {name=lab271 lab=vss}
C {lab_pin.sym} 620 2520 0 0 {name=lab272 lab=vss}
T {4 fins: row tristate onto tout} 660 2560 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2520 0 0 {name=py1i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 2490 0 0 {name=lab273 lab=yp1}
C {lab_pin.sym} 980 2520 0 0 {name=lab274 lab=row1}
C {lab_pin.sym} 1020 2550 0 0 {name=lab275 lab=vdd}
C {lab_pin.sym} 1020 2520 0 0 {name=lab276 lab=vdd}
T {4 fins: row tristate onto tout} 1060 2560 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2520 0 0 {name=py1e model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 2490 0 0 {name=lab277 lab=out}
C {lab_pin.sym} 1380 2520 0 0 {name=lab278 lab=en1b}
C {lab_pin.sym} 1420 2550 0 0 {name=lab279 lab=yp1}
C {lab_pin.sym} 1420 2520 0 0 {name=lab280 lab=vdd}
T {4 fins: row tristate onto tout} 1460 2560 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2520 0 0 {name=ny1e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 2490 0 0 {name=lab281 lab=out}
C {lab_pin.sym} 1780 2520 0 0 {name=lab282 lab=en1}
C {lab_pin.sym} 1820 2550 0 0 {name=lab283 lab=yn1}
C {lab_pin.sym} 1820 2520 0 0 {name=lab284 lab=vss}
T {4 fins: row tristate onto tout} 1860 2560 0 0 0.2 0.2 {}
C {nfet.sym} 2200 2520 0 0 {name=ny1i model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 2490 0 0 {name=lab285 lab=yn1}
C {lab_pin.sym} 2180 2520 0 0 {name=lab286 lab=row1}
C {lab_pin.sym} 2220 2550 0 0 {name=lab287 lab=vss}
C {lab_pin.sym} 2220 2520 0 0 {name=lab288 lab=vss}
T {4 fins: row tristate onto tout} 2260 2560 0 0 0.2 0.2 {}
C {pfet.sym} 200 2740 0 0 {name=py2i model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 2710 0 0 {name=lab289 lab=yp2}
C {lab_pin.sym} 180 2740 0 0 {name=lab290 lab=row2}
C {lab_pin.sym} 220 2770 0 0 {name=lab291 lab=vdd}
C {lab_pin.sym} 220 2740 0 0 {name=lab292 lab=vdd}
T {4 fins: row tristate onto tout} 260 2780 0 0 0.2 0.2 {}
C {pfet.sym} 600 2740 0 0 {name=py2e model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 2710 0 0 {name=lab293 lab=out}
C {lab_pin.sym} 580 2740 0 0 {name=lab294 lab=en2b}
C {lab_pin.sym} 620 2770 0 0 {name=lab295 lab=yp2}
C {lab_pin.sym} 620 2740 0 0 {name=lab296 lab=vdd}
T {4 fins: row tristate onto tout} 660 2780 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2740 0 0 {name=ny2e model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 2710 0 0 {name=lab297 lab=out}
C {lab_pin.sym} 980 2740 0 0 {name=lab298 lab=en2}
C {lab_pin.sym} 1020 2770 0 0 {name=lab299 lab=yn2}
C {lab_pin.sym} 1020 2740 0 0 {name=lab300 lab=vss}
T {4 fins: row tristate onto tout} 1060 2780 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2740 0 0 {name=ny2i model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 2710 0 0 {name=lab301 lab=yn2}
C {lab_pin.sym} 1380 2740 0 0 {name=lab302 lab=row2}
C {lab_pin.sym} 1420 2770 0 0 {name=lab303 lab=vss}
C {lab_pin.sym} 1420 2740 0 0 {name=lab304 lab=vss}
T {4 fins: row tristate onto tout} 1460 2780 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2740 0 0 {name=py3i model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 2710 0 0 {name=lab305 lab=yp3}
C {lab_pin.sym} 1780 2740 0 0 {name=lab306 lab=row3}
C {lab_pin.sym} 1820 2770 0 0 {name=lab307 lab=vdd}
C {lab_pin.sym} 1820 2740 0 0 {name=lab308 lab=vdd}
T {4 fins: row tristate onto tout} 1860 2780 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2740 0 0 {name=py3e model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 2710 0 0 {name=lab309 lab=out}
C {lab_pin.sym} 2180 2740 0 0 {name=lab310 lab=en3b}
C {lab_pin.sym} 2220 2770 0 0 {name=lab311 lab=yp3}
C {lab_pin.sym} 2220 2740 0 0 {name=lab312 lab=vdd}
T {4 fins: row tristate onto tout} 2260 2780 0 0 0.2 0.2 {}
C {nfet.sym} 200 2960 0 0 {name=ny3e model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 2930 0 0 {name=lab313 lab=out}
C {lab_pin.sym} 180 2960 0 0 {name=lab314 lab=en3}
C {lab_pin.sym} 220 2990 0 0 {name=lab315 lab=yn3}
C {lab_pin.sym} 220 2960 0 0 {name=lab316 lab=vss}
T {4 fins: row tristate onto tout} 260 3000 0 0 0.2 0.2 {}
C {nfet.sym} 600 2960 0 0 {name=ny3i model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 2930 0 0 {name=lab317 lab=yn3}
C {lab_pin.sym} 580 2960 0 0 {name=lab318 lab=row3}
C {lab_pin.sym} 620 2990 0 0 {name=lab319 lab=vss}
C {lab_pin.sym} 620 2960 0 0 {name=lab320 lab=vss}
T {4 fins: row tristate onto tout} 660 3000 0 0 0.2 0.2 {}
C {capa.sym} 200 3280 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3250 0 0 {name=lab321 lab=tp0}
C {lab_pin.sym} 200 3310 0 0 {name=lab322 lab=vss}
C {capa.sym} 350 3280 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3250 0 0 {name=lab323 lab=tn0}
C {lab_pin.sym} 350 3310 0 0 {name=lab324 lab=vss}
C {capa.sym} 500 3280 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3250 0 0 {name=lab325 lab=tp4}
C {lab_pin.sym} 500 3310 0 0 {name=lab326 lab=vss}
C {capa.sym} 650 3280 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3250 0 0 {name=lab327 lab=tn4}
C {lab_pin.sym} 650 3310 0 0 {name=lab328 lab=vss}
C {capa.sym} 800 3280 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3250 0 0 {name=lab329 lab=tp8}
C {lab_pin.sym} 800 3310 0 0 {name=lab330 lab=vss}
C {capa.sym} 950 3280 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3250 0 0 {name=lab331 lab=tn8}
C {lab_pin.sym} 950 3310 0 0 {name=lab332 lab=vss}
C {capa.sym} 1100 3280 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3250 0 0 {name=lab333 lab=tp12}
C {lab_pin.sym} 1100 3310 0 0 {name=lab334 lab=vss}
C {capa.sym} 1250 3280 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3250 0 0 {name=lab335 lab=tn12}
C {lab_pin.sym} 1250 3310 0 0 {name=lab336 lab=vss}
C {capa.sym} 1400 3280 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 3250 0 0 {name=lab337 lab=row0}
C {lab_pin.sym} 1400 3310 0 0 {name=lab338 lab=vss}
C {capa.sym} 1550 3280 0 0 {name=C10 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 3250 0 0 {name=lab339 lab=tp1}
C {lab_pin.sym} 1550 3310 0 0 {name=lab340 lab=vss}
C {capa.sym} 1700 3280 0 0 {name=C11 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1700 3250 0 0 {name=lab341 lab=tn1}
C {lab_pin.sym} 1700 3310 0 0 {name=lab342 lab=vss}
C {capa.sym} 1850 3280 0 0 {name=C12 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1850 3250 0 0 {name=lab343 lab=tp5}
C {lab_pin.sym} 1850 3310 0 0 {name=lab344 lab=vss}
C {capa.sym} 200 3430 0 0 {name=C13 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3400 0 0 {name=lab345 lab=tn5}
C {lab_pin.sym} 200 3460 0 0 {name=lab346 lab=vss}
C {capa.sym} 350 3430 0 0 {name=C14 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3400 0 0 {name=lab347 lab=tp9}
C {lab_pin.sym} 350 3460 0 0 {name=lab348 lab=vss}
C {capa.sym} 500 3430 0 0 {name=C15 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3400 0 0 {name=lab349 lab=tn9}
C {lab_pin.sym} 500 3460 0 0 {name=lab350 lab=vss}
C {capa.sym} 650 3430 0 0 {name=C16 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3400 0 0 {name=lab351 lab=tp13}
C {lab_pin.sym} 650 3460 0 0 {name=lab352 lab=vss}
C {capa.sym} 800 3430 0 0 {name=C17 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3400 0 0 {name=lab353 lab=tn13}
C {lab_pin.sym} 800 3460 0 0 {name=lab354 lab=vss}
C {capa.sym} 950 3430 0 0 {name=C18 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3400 0 0 {name=lab355 lab=row1}
C {lab_pin.sym} 950 3460 0 0 {name=lab356 lab=vss}
C {capa.sym} 1100 3430 0 0 {name=C19 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3400 0 0 {name=lab357 lab=tp2}
C {lab_pin.sym} 1100 3460 0 0 {name=lab358 lab=vss}
C {capa.sym} 1250 3430 0 0 {name=C20 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3400 0 0 {name=lab359 lab=tn2}
C {lab_pin.sym} 1250 3460 0 0 {name=lab360 lab=vss}
C {capa.sym} 1400 3430 0 0 {name=C21 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 3400 0 0 {name=lab361 lab=tp6}
C {lab_pin.sym} 1400 3460 0 0 {name=lab362 lab=vss}
C {capa.sym} 1550 3430 0 0 {name=C22 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 3400 0 0 {name=lab363 lab=tn6}
C {lab_pin.sym} 1550 3460 0 0 {name=lab364 lab=vss}
C {capa.sym} 1700 3430 0 0 {name=C23 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1700 3400 0 0 {name=lab365 lab=tp10}
C {lab_pin.sym} 1700 3460 0 0 {name=lab366 lab=vss}
C {capa.sym} 1850 3430 0 0 {name=C24 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1850 3400 0 0 {name=lab367 lab=tn10}
C {lab_pin.sym} 1850 3460 0 0 {name=lab368 lab=vss}
C {capa.sym} 200 3580 0 0 {name=C25 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3550 0 0 {name=lab369 lab=tp14}
C {lab_pin.sym} 200 3610 0 0 {name=lab370 lab=vss}
C {capa.sym} 350 3580 0 0 {name=C26 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3550 0 0 {name=lab371 lab=tn14}
C {lab_pin.sym} 350 3610 0 0 {name=lab372 lab=vss}
C {capa.sym} 500 3580 0 0 {name=C27 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3550 0 0 {name=lab373 lab=row2}
C {lab_pin.sym} 500 3610 0 0 {name=lab374 lab=vss}
C {capa.sym} 650 3580 0 0 {name=C28 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3550 0 0 {name=lab375 lab=tp3}
C {lab_pin.sym} 650 3610 0 0 {name=lab376 lab=vss}
C {capa.sym} 800 3580 0 0 {name=C29 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3550 0 0 {name=lab377 lab=tn3}
C {lab_pin.sym} 800 3610 0 0 {name=lab378 lab=vss}
C {capa.sym} 950 3580 0 0 {name=C30 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3550 0 0 {name=lab379 lab=tp7}
C {lab_pin.sym} 950 3610 0 0 {name=lab380 lab=vss}
C {capa.sym} 1100 3580 0 0 {name=C31 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3550 0 0 {name=lab381 lab=tn7}
C {lab_pin.sym} 1100 3610 0 0 {name=lab382 lab=vss}
C {capa.sym} 1250 3580 0 0 {name=C32 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3550 0 0 {name=lab383 lab=tp11}
C {lab_pin.sym} 1250 3610 0 0 {name=lab384 lab=vss}
C {capa.sym} 1400 3580 0 0 {name=C33 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 3550 0 0 {name=lab385 lab=tn11}
C {lab_pin.sym} 1400 3610 0 0 {name=lab386 lab=vss}
C {capa.sym} 1550 3580 0 0 {name=C34 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 3550 0 0 {name=lab387 lab=tp15}
C {lab_pin.sym} 1550 3610 0 0 {name=lab388 lab=vss}
C {capa.sym} 1700 3580 0 0 {name=C35 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1700 3550 0 0 {name=lab389 lab=tn15}
C {lab_pin.sym} 1700 3610 0 0 {name=lab390 lab=vss}
C {capa.sym} 1850 3580 0 0 {name=C36 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1850 3550 0 0 {name=lab391 lab=row3}
C {lab_pin.sym} 1850 3610 0 0 {name=lab392 lab=vss}
C {capa.sym} 200 3730 0 0 {name=C37 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3700 0 0 {name=lab393 lab=yp0}
C {lab_pin.sym} 200 3760 0 0 {name=lab394 lab=vss}
C {capa.sym} 350 3730 0 0 {name=C38 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3700 0 0 {name=lab395 lab=yn0}
C {lab_pin.sym} 350 3760 0 0 {name=lab396 lab=vss}
C {capa.sym} 500 3730 0 0 {name=C39 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3700 0 0 {name=lab397 lab=yp1}
C {lab_pin.sym} 500 3760 0 0 {name=lab398 lab=vss}
C {capa.sym} 650 3730 0 0 {name=C40 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3700 0 0 {name=lab399 lab=yn1}
C {lab_pin.sym} 650 3760 0 0 {name=lab400 lab=vss}
C {capa.sym} 800 3730 0 0 {name=C41 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3700 0 0 {name=lab401 lab=yp2}
C {lab_pin.sym} 800 3760 0 0 {name=lab402 lab=vss}
C {capa.sym} 950 3730 0 0 {name=C42 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3700 0 0 {name=lab403 lab=yn2}
C {lab_pin.sym} 950 3760 0 0 {name=lab404 lab=vss}
C {capa.sym} 1100 3730 0 0 {name=C43 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3700 0 0 {name=lab405 lab=yp3}
C {lab_pin.sym} 1100 3760 0 0 {name=lab406 lab=vss}
C {capa.sym} 1250 3730 0 0 {name=C44 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3700 0 0 {name=lab407 lab=yn3}
C {lab_pin.sym} 1250 3760 0 0 {name=lab408 lab=vss}
