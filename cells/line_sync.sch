v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=pin1 lab=upd}
C {ipin.sym} -200 40 0 0 {name=pin2 lab=lc}
C {ipin.sym} -200 80 0 0 {name=pin3 lab=open}
C {ipin.sym} -200 120 0 0 {name=pin4 lab=holdb}
C {opin.sym} -200 160 0 0 {name=pin5 lab=clkt}
C {opin.sym} -200 200 0 0 {name=pin6 lab=clkf}
C {ipin.sym} -200 240 0 0 {name=pin7 lab=fo}
C {opin.sym} -200 280 0 0 {name=pin8 lab=clkg}
C {opin.sym} -200 320 0 0 {name=pin9 lab=clkr}
C {opin.sym} -200 360 0 0 {name=pin10 lab=clkrb}
C {opin.sym} -200 400 0 0 {name=pin11 lab=clkfb}
C {opin.sym} -200 440 0 0 {name=pin12 lab=clkgb}
C {iopin.sym} -200 480 0 0 {name=pin13 lab=vdd}
C {iopin.sym} -200 520 0 0 {name=pin14 lab=vss}
C {pfet.sym} 200 100 0 0 {name=pc2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=lcd}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=lc}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {3 fins: the only load on the line, clocks the flops, the enable and the row and fine clocks} 260 140 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=nc2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=lcd}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=lc}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vss}
T {3 fins: the only load on the line, clocks the flops, the enable and the row and fine clocks} 660 140 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=pf1a model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=f1x1}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=upd}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vdd}
T {1 fin: dynamic flop, light load} 1060 140 0 0 0.2 0.2 {}
C {pfet.sym} 1400 100 0 0 {name=pf1b model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=f1x}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=lcd}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=f1x1}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vdd}
T {1 fin: dynamic flop, light load} 1460 140 0 0 0.2 0.2 {}
C {nfet.sym} 1800 100 0 0 {name=nf1a model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 70 0 0 {name=lab17 lab=f1x}
C {lab_pin.sym} 1780 100 0 0 {name=lab18 lab=upd}
C {lab_pin.sym} 1820 130 0 0 {name=lab19 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=lab20 lab=vss}
T {1 fin: dynamic flop, light load} 1860 140 0 0 0.2 0.2 {}
C {pfet.sym} 2200 100 0 0 {name=pf1c model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 70 0 0 {name=lab21 lab=f1y}
C {lab_pin.sym} 2180 100 0 0 {name=lab22 lab=lcd}
C {lab_pin.sym} 2220 130 0 0 {name=lab23 lab=vdd}
C {lab_pin.sym} 2220 100 0 0 {name=lab24 lab=vdd}
T {1 fin: dynamic flop, light load} 2260 140 0 0 0.2 0.2 {}
C {nfet.sym} 200 320 0 0 {name=nf1b model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 290 0 0 {name=lab25 lab=f1y}
C {lab_pin.sym} 180 320 0 0 {name=lab26 lab=f1x}
C {lab_pin.sym} 220 350 0 0 {name=lab27 lab=f1x2}
C {lab_pin.sym} 220 320 0 0 {name=lab28 lab=vss}
T {1 fin: dynamic flop, light load} 260 360 0 0 0.2 0.2 {}
C {nfet.sym} 600 320 0 0 {name=nf1c model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 290 0 0 {name=lab29 lab=f1x2}
C {lab_pin.sym} 580 320 0 0 {name=lab30 lab=lcd}
C {lab_pin.sym} 620 350 0 0 {name=lab31 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=lab32 lab=vss}
T {1 fin: dynamic flop, light load} 660 360 0 0 0.2 0.2 {}
C {pfet.sym} 1000 320 0 0 {name=pf1d model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 290 0 0 {name=lab33 lab=s1b}
C {lab_pin.sym} 980 320 0 0 {name=lab34 lab=f1y}
C {lab_pin.sym} 1020 350 0 0 {name=lab35 lab=vdd}
C {lab_pin.sym} 1020 320 0 0 {name=lab36 lab=vdd}
T {1 fin: dynamic flop, light load} 1060 360 0 0 0.2 0.2 {}
C {nfet.sym} 1400 320 0 0 {name=nf1d model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 290 0 0 {name=lab37 lab=s1b}
C {lab_pin.sym} 1380 320 0 0 {name=lab38 lab=lcd}
C {lab_pin.sym} 1420 350 0 0 {name=lab39 lab=f1x3}
C {lab_pin.sym} 1420 320 0 0 {name=lab40 lab=vss}
T {1 fin: dynamic flop, light load} 1460 360 0 0 0.2 0.2 {}
C {nfet.sym} 1800 320 0 0 {name=nf1e model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 290 0 0 {name=lab41 lab=f1x3}
C {lab_pin.sym} 1780 320 0 0 {name=lab42 lab=f1y}
C {lab_pin.sym} 1820 350 0 0 {name=lab43 lab=vss}
C {lab_pin.sym} 1820 320 0 0 {name=lab44 lab=vss}
T {1 fin: dynamic flop, light load} 1860 360 0 0 0.2 0.2 {}
C {pfet.sym} 2200 320 0 0 {name=pf2a model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 290 0 0 {name=lab45 lab=f2x1}
C {lab_pin.sym} 2180 320 0 0 {name=lab46 lab=s1b}
C {lab_pin.sym} 2220 350 0 0 {name=lab47 lab=vdd}
C {lab_pin.sym} 2220 320 0 0 {name=lab48 lab=vdd}
T {1 fin: dynamic flop, light load} 2260 360 0 0 0.2 0.2 {}
C {pfet.sym} 200 540 0 0 {name=pf2b model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 510 0 0 {name=lab49 lab=f2x}
C {lab_pin.sym} 180 540 0 0 {name=lab50 lab=lcd}
C {lab_pin.sym} 220 570 0 0 {name=lab51 lab=f2x1}
C {lab_pin.sym} 220 540 0 0 {name=lab52 lab=vdd}
T {1 fin: dynamic flop, light load} 260 580 0 0 0.2 0.2 {}
C {nfet.sym} 600 540 0 0 {name=nf2a model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 510 0 0 {name=lab53 lab=f2x}
C {lab_pin.sym} 580 540 0 0 {name=lab54 lab=s1b}
C {lab_pin.sym} 620 570 0 0 {name=lab55 lab=vss}
C {lab_pin.sym} 620 540 0 0 {name=lab56 lab=vss}
T {1 fin: dynamic flop, light load} 660 580 0 0 0.2 0.2 {}
C {pfet.sym} 1000 540 0 0 {name=pf2c model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 510 0 0 {name=lab57 lab=f2y}
C {lab_pin.sym} 980 540 0 0 {name=lab58 lab=lcd}
C {lab_pin.sym} 1020 570 0 0 {name=lab59 lab=vdd}
C {lab_pin.sym} 1020 540 0 0 {name=lab60 lab=vdd}
T {1 fin: dynamic flop, light load} 1060 580 0 0 0.2 0.2 {}
C {nfet.sym} 1400 540 0 0 {name=nf2b model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 510 0 0 {name=lab61 lab=f2y}
C {lab_pin.sym} 1380 540 0 0 {name=lab62 lab=f2x}
C {lab_pin.sym} 1420 570 0 0 {name=lab63 lab=f2x2}
C {lab_pin.sym} 1420 540 0 0 {name=lab64 lab=vss}
T {1 fin: dynamic flop, light load} 1460 580 0 0 0.2 0.2 {}
C {nfet.sym} 1800 540 0 0 {name=nf2c model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 510 0 0 {name=lab65 lab=f2x2}
C {lab_pin.sym} 1780 540 0 0 {name=lab66 lab=lcd}
C {lab_pin.sym} 1820 570 0 0 {name=lab67 lab=vss}
C {lab_pin.sym} 1820 540 0 0 {name=lab68 lab=vss}
T {1 fin: dynamic flop, light load} 1860 580 0 0 0.2 0.2 {}
C {pfet.sym} 2200 540 0 0 {name=pf2d model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 510 0 0 {name=lab69 lab=s2}
C {lab_pin.sym} 2180 540 0 0 {name=lab70 lab=f2y}
C {lab_pin.sym} 2220 570 0 0 {name=lab71 lab=vdd}
C {lab_pin.sym} 2220 540 0 0 {name=lab72 lab=vdd}
T {1 fin: dynamic flop, light load} 2260 580 0 0 0.2 0.2 {}
C {nfet.sym} 200 760 0 0 {name=nf2d model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 730 0 0 {name=lab73 lab=s2}
C {lab_pin.sym} 180 760 0 0 {name=lab74 lab=lcd}
C {lab_pin.sym} 220 790 0 0 {name=lab75 lab=f2x3}
C {lab_pin.sym} 220 760 0 0 {name=lab76 lab=vss}
T {1 fin: dynamic flop, light load} 260 800 0 0 0.2 0.2 {}
C {nfet.sym} 600 760 0 0 {name=nf2e model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 730 0 0 {name=lab77 lab=f2x3}
C {lab_pin.sym} 580 760 0 0 {name=lab78 lab=f2y}
C {lab_pin.sym} 620 790 0 0 {name=lab79 lab=vss}
C {lab_pin.sym} 620 760 0 0 {name=lab80 lab=vss}
T {1 fin: dynamic flop, light load} 660 800 0 0 0.2 0.2 {}
C {pfet.sym} 1000 760 0 0 {name=ps2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 730 0 0 {name=lab81 lab=s2b}
C {lab_pin.sym} 980 760 0 0 {name=lab82 lab=s2}
C {lab_pin.sym} 1020 790 0 0 {name=lab83 lab=vdd}
C {lab_pin.sym} 1020 760 0 0 {name=lab84 lab=vdd}
T {1 fin: regenerates the second flop} 1060 800 0 0 0.2 0.2 {}
C {nfet.sym} 1400 760 0 0 {name=ns2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 730 0 0 {name=lab85 lab=s2b}
C {lab_pin.sym} 1380 760 0 0 {name=lab86 lab=s2}
C {lab_pin.sym} 1420 790 0 0 {name=lab87 lab=vss}
C {lab_pin.sym} 1420 760 0 0 {name=lab88 lab=vss}
T {1 fin: regenerates the second flop} 1460 800 0 0 0.2 0.2 {}
C {pfet.sym} 1800 760 0 0 {name=pf3a model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 730 0 0 {name=lab89 lab=f3x1}
C {lab_pin.sym} 1780 760 0 0 {name=lab90 lab=s2b}
C {lab_pin.sym} 1820 790 0 0 {name=lab91 lab=vdd}
C {lab_pin.sym} 1820 760 0 0 {name=lab92 lab=vdd}
T {1 fin: dynamic flop, light load} 1860 800 0 0 0.2 0.2 {}
C {pfet.sym} 2200 760 0 0 {name=pf3b model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 730 0 0 {name=lab93 lab=f3x}
C {lab_pin.sym} 2180 760 0 0 {name=lab94 lab=lcd}
C {lab_pin.sym} 2220 790 0 0 {name=lab95 lab=f3x1}
C {lab_pin.sym} 2220 760 0 0 {name=lab96 lab=vdd}
T {1 fin: dynamic flop, light load} 2260 800 0 0 0.2 0.2 {}
C {nfet.sym} 200 980 0 0 {name=nf3a model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 950 0 0 {name=lab97 lab=f3x}
C {lab_pin.sym} 180 980 0 0 {name=lab98 lab=s2b}
C {lab_pin.sym} 220 1010 0 0 {name=lab99 lab=vss}
C {lab_pin.sym} 220 980 0 0 {name=lab100 lab=vss}
T {1 fin: dynamic flop, light load} 260 1020 0 0 0.2 0.2 {}
C {pfet.sym} 600 980 0 0 {name=pf3c model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 950 0 0 {name=lab101 lab=f3y}
C {lab_pin.sym} 580 980 0 0 {name=lab102 lab=lcd}
C {lab_pin.sym} 620 1010 0 0 {name=lab103 lab=vdd}
C {lab_pin.sym} 620 980 0 0 {name=lab104 lab=vdd}
T {1 fin: dynamic flop, light load} 660 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1000 980 0 0 {name=nf3b model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 950 0 0 {name=lab105 lab=f3y}
C {lab_pin.sym} 980 980 0 0 {name=lab106 lab=f3x}
C {lab_pin.sym} 1020 1010 0 0 {name=lab107 lab=f3x2}
C {lab_pin.sym} 1020 980 0 0 {name=lab108 lab=vss}
T {1 fin: dynamic flop, light load} 1060 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1400 980 0 0 {name=nf3c model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 950 0 0 {name=lab109 lab=f3x2}
C {lab_pin.sym} 1380 980 0 0 {name=lab110 lab=lcd}
C {lab_pin.sym} 1420 1010 0 0 {name=lab111 lab=vss}
C {lab_pin.sym} 1420 980 0 0 {name=lab112 lab=vss}
T {1 fin: dynamic flop, light load} 1460 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1800 980 0 0 {name=pf3d model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 950 0 0 {name=lab113 lab=s3}
C {lab_pin.sym} 1780 980 0 0 {name=lab114 lab=f3y}
C {lab_pin.sym} 1820 1010 0 0 {name=lab115 lab=vdd}
C {lab_pin.sym} 1820 980 0 0 {name=lab116 lab=vdd}
T {1 fin: dynamic flop, light load} 1860 1020 0 0 0.2 0.2 {}
C {nfet.sym} 2200 980 0 0 {name=nf3d model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 950 0 0 {name=lab117 lab=s3}
C {lab_pin.sym} 2180 980 0 0 {name=lab118 lab=lcd}
C {lab_pin.sym} 2220 1010 0 0 {name=lab119 lab=f3x3}
C {lab_pin.sym} 2220 980 0 0 {name=lab120 lab=vss}
T {1 fin: dynamic flop, light load} 2260 1020 0 0 0.2 0.2 {}
C {nfet.sym} 200 1200 0 0 {name=nf3e model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1170 0 0 {name=lab121 lab=f3x3}
C {lab_pin.sym} 180 1200 0 0 {name=lab122 lab=f3y}
C {lab_pin.sym} 220 1230 0 0 {name=lab123 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=lab124 lab=vss}
T {1 fin: dynamic flop, light load} 260 1240 0 0 0.2 0.2 {}
C {pfet.sym} 600 1200 0 0 {name=pe1 model=pmos_lvt nfin=6}
C {lab_pin.sym} 620 1170 0 0 {name=lab125 lab=e1}
C {lab_pin.sym} 580 1200 0 0 {name=lab126 lab=s2b}
C {lab_pin.sym} 620 1230 0 0 {name=lab127 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=lab128 lab=vdd}
T {6 fins: stack of three} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=pe2 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1020 1170 0 0 {name=lab129 lab=e2}
C {lab_pin.sym} 980 1200 0 0 {name=lab130 lab=s3}
C {lab_pin.sym} 1020 1230 0 0 {name=lab131 lab=e1}
C {lab_pin.sym} 1020 1200 0 0 {name=lab132 lab=vdd}
T {6 fins: stack of three} 1060 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1200 0 0 {name=pe3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1420 1170 0 0 {name=lab133 lab=en}
C {lab_pin.sym} 1380 1200 0 0 {name=lab134 lab=lcd}
C {lab_pin.sym} 1420 1230 0 0 {name=lab135 lab=e2}
C {lab_pin.sym} 1420 1200 0 0 {name=lab136 lab=vdd}
T {6 fins: stack of three} 1460 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=ne1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 1170 0 0 {name=lab137 lab=en}
C {lab_pin.sym} 1780 1200 0 0 {name=lab138 lab=s2b}
C {lab_pin.sym} 1820 1230 0 0 {name=lab139 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=lab140 lab=vss}
T {1 fin: pulls the enable low} 1860 1240 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1200 0 0 {name=ne2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 1170 0 0 {name=lab141 lab=en}
C {lab_pin.sym} 2180 1200 0 0 {name=lab142 lab=s3}
C {lab_pin.sym} 2220 1230 0 0 {name=lab143 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=lab144 lab=vss}
T {1 fin: pulls the enable low} 2260 1240 0 0 0.2 0.2 {}
C {nfet.sym} 200 1420 0 0 {name=ne3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1390 0 0 {name=lab145 lab=en}
C {lab_pin.sym} 180 1420 0 0 {name=lab146 lab=lcd}
C {lab_pin.sym} 220 1450 0 0 {name=lab147 lab=vss}
C {lab_pin.sym} 220 1420 0 0 {name=lab148 lab=vss}
T {1 fin: pulls the enable low} 260 1460 0 0 0.2 0.2 {}
C {pfet.sym} 600 1420 0 0 {name=po1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 1390 0 0 {name=lab149 lab=o1}
C {lab_pin.sym} 580 1420 0 0 {name=lab150 lab=en}
C {lab_pin.sym} 620 1450 0 0 {name=lab151 lab=vdd}
C {lab_pin.sym} 620 1420 0 0 {name=lab152 lab=vdd}
T {2 fins: series with the open pull-up} 660 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1420 0 0 {name=po2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1390 0 0 {name=lab153 lab=o1}
C {lab_pin.sym} 980 1420 0 0 {name=lab154 lab=holdb}
C {lab_pin.sym} 1020 1450 0 0 {name=lab155 lab=vdd}
C {lab_pin.sym} 1020 1420 0 0 {name=lab156 lab=vdd}
T {2 fins: parallel pair} 1060 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1420 0 0 {name=po3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 1390 0 0 {name=lab157 lab=ob}
C {lab_pin.sym} 1380 1420 0 0 {name=lab158 lab=open}
C {lab_pin.sym} 1420 1450 0 0 {name=lab159 lab=o1}
C {lab_pin.sym} 1420 1420 0 0 {name=lab160 lab=vdd}
T {2 fins: series pull-up} 1460 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1420 0 0 {name=no1 model=nmos_lvt nfin=5}
C {lab_pin.sym} 1820 1390 0 0 {name=lab161 lab=ob}
C {lab_pin.sym} 1780 1420 0 0 {name=lab162 lab=en}
C {lab_pin.sym} 1820 1450 0 0 {name=lab163 lab=o2}
C {lab_pin.sym} 1820 1420 0 0 {name=lab164 lab=vss}
T {5 fins: series pair, opens clkt early in the window} 1860 1460 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1420 0 0 {name=no2 model=nmos_lvt nfin=5}
C {lab_pin.sym} 2220 1390 0 0 {name=lab165 lab=o2}
C {lab_pin.sym} 2180 1420 0 0 {name=lab166 lab=holdb}
C {lab_pin.sym} 2220 1450 0 0 {name=lab167 lab=vss}
C {lab_pin.sym} 2220 1420 0 0 {name=lab168 lab=vss}
T {5 fins: series pair, opens clkt early in the window} 2260 1460 0 0 0.2 0.2 {}
C {nfet.sym} 200 1640 0 0 {name=no3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1610 0 0 {name=lab169 lab=ob}
C {lab_pin.sym} 180 1640 0 0 {name=lab170 lab=open}
C {lab_pin.sym} 220 1670 0 0 {name=lab171 lab=vss}
C {lab_pin.sym} 220 1640 0 0 {name=lab172 lab=vss}
T {1 fin: parallel pull-down} 260 1680 0 0 0.2 0.2 {}
C {pfet.sym} 600 1640 0 0 {name=po model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 1610 0 0 {name=lab173 lab=clkt}
C {lab_pin.sym} 580 1640 0 0 {name=lab174 lab=ob}
C {lab_pin.sym} 620 1670 0 0 {name=lab175 lab=vdd}
C {lab_pin.sym} 620 1640 0 0 {name=lab176 lab=vdd}
T {8 fins: six latch clocks, opens them early in the window} 660 1680 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1640 0 0 {name=no model=nmos_lvt nfin=8}
C {lab_pin.sym} 1020 1610 0 0 {name=lab177 lab=clkt}
C {lab_pin.sym} 980 1640 0 0 {name=lab178 lab=ob}
C {lab_pin.sym} 1020 1670 0 0 {name=lab179 lab=vss}
C {lab_pin.sym} 1020 1640 0 0 {name=lab180 lab=vss}
T {8 fins: six latch clocks, opens them early in the window} 1060 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1640 0 0 {name=pg3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1420 1610 0 0 {name=lab181 lab=clkg}
C {lab_pin.sym} 1380 1640 0 0 {name=lab182 lab=fo}
C {lab_pin.sym} 1420 1670 0 0 {name=lab183 lab=vdd}
C {lab_pin.sym} 1420 1640 0 0 {name=lab184 lab=vdd}
T {6 fins: four latch clocks, open while the fine stage output is high} 1460 1680 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1640 0 0 {name=ng3 model=nmos_lvt nfin=6}
C {lab_pin.sym} 1820 1610 0 0 {name=lab185 lab=clkg}
C {lab_pin.sym} 1780 1640 0 0 {name=lab186 lab=fo}
C {lab_pin.sym} 1820 1670 0 0 {name=lab187 lab=vss}
C {lab_pin.sym} 1820 1640 0 0 {name=lab188 lab=vss}
T {6 fins: four latch clocks, open while the fine stage output is high} 1860 1680 0 0 0.2 0.2 {}
C {pfet.sym} 2200 1640 0 0 {name=ph model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 1610 0 0 {name=lab189 lab=hold}
C {lab_pin.sym} 2180 1640 0 0 {name=lab190 lab=holdb}
C {lab_pin.sym} 2220 1670 0 0 {name=lab191 lab=vdd}
C {lab_pin.sym} 2220 1640 0 0 {name=lab192 lab=vdd}
T {1 fin: static} 2260 1680 0 0 0.2 0.2 {}
C {nfet.sym} 200 1860 0 0 {name=nh model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1830 0 0 {name=lab193 lab=hold}
C {lab_pin.sym} 180 1860 0 0 {name=lab194 lab=holdb}
C {lab_pin.sym} 220 1890 0 0 {name=lab195 lab=vss}
C {lab_pin.sym} 220 1860 0 0 {name=lab196 lab=vss}
T {1 fin: static} 260 1900 0 0 0.2 0.2 {}
C {pfet.sym} 600 1860 0 0 {name=pw1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 1830 0 0 {name=lab197 lab=w1}
C {lab_pin.sym} 580 1860 0 0 {name=lab198 lab=s2b}
C {lab_pin.sym} 620 1890 0 0 {name=lab199 lab=vdd}
C {lab_pin.sym} 620 1860 0 0 {name=lab200 lab=vdd}
T {2 fins: stack of three, settles while tout is low} 660 1900 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1860 0 0 {name=pw2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1830 0 0 {name=lab201 lab=w2}
C {lab_pin.sym} 980 1860 0 0 {name=lab202 lab=s3}
C {lab_pin.sym} 1020 1890 0 0 {name=lab203 lab=w1}
C {lab_pin.sym} 1020 1860 0 0 {name=lab204 lab=vdd}
T {2 fins: stack of three, settles while tout is low} 1060 1900 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1860 0 0 {name=pw3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 1830 0 0 {name=lab205 lab=wen}
C {lab_pin.sym} 1380 1860 0 0 {name=lab206 lab=hold}
C {lab_pin.sym} 1420 1890 0 0 {name=lab207 lab=w2}
C {lab_pin.sym} 1420 1860 0 0 {name=lab208 lab=vdd}
T {2 fins: stack of three, settles while tout is low} 1460 1900 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1860 0 0 {name=nw1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 1830 0 0 {name=lab209 lab=wen}
C {lab_pin.sym} 1780 1860 0 0 {name=lab210 lab=s2b}
C {lab_pin.sym} 1820 1890 0 0 {name=lab211 lab=vss}
C {lab_pin.sym} 1820 1860 0 0 {name=lab212 lab=vss}
T {1 fin: pulls the row window low} 1860 1900 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1860 0 0 {name=nw2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 1830 0 0 {name=lab213 lab=wen}
C {lab_pin.sym} 2180 1860 0 0 {name=lab214 lab=s3}
C {lab_pin.sym} 2220 1890 0 0 {name=lab215 lab=vss}
C {lab_pin.sym} 2220 1860 0 0 {name=lab216 lab=vss}
T {1 fin: pulls the row window low} 2260 1900 0 0 0.2 0.2 {}
C {nfet.sym} 200 2080 0 0 {name=nw3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 2050 0 0 {name=lab217 lab=wen}
C {lab_pin.sym} 180 2080 0 0 {name=lab218 lab=hold}
C {lab_pin.sym} 220 2110 0 0 {name=lab219 lab=vss}
C {lab_pin.sym} 220 2080 0 0 {name=lab220 lab=vss}
T {1 fin: a band hold blocks the row window} 260 2120 0 0 0.2 0.2 {}
C {pfet.sym} 600 2080 0 0 {name=pwi model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 2050 0 0 {name=lab221 lab=wenb}
C {lab_pin.sym} 580 2080 0 0 {name=lab222 lab=wen}
C {lab_pin.sym} 620 2110 0 0 {name=lab223 lab=vdd}
C {lab_pin.sym} 620 2080 0 0 {name=lab224 lab=vdd}
T {2 fins: static} 660 2120 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2080 0 0 {name=nwi model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 2050 0 0 {name=lab225 lab=wenb}
C {lab_pin.sym} 980 2080 0 0 {name=lab226 lab=wen}
C {lab_pin.sym} 1020 2110 0 0 {name=lab227 lab=vss}
C {lab_pin.sym} 1020 2080 0 0 {name=lab228 lab=vss}
T {2 fins: static} 1060 2120 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2080 0 0 {name=pbi model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2050 0 0 {name=lab229 lab=openb}
C {lab_pin.sym} 1380 2080 0 0 {name=lab230 lab=open}
C {lab_pin.sym} 1420 2110 0 0 {name=lab231 lab=vdd}
C {lab_pin.sym} 1420 2080 0 0 {name=lab232 lab=vdd}
T {1 fin: static} 1460 2120 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2080 0 0 {name=nbi model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 2050 0 0 {name=lab233 lab=openb}
C {lab_pin.sym} 1780 2080 0 0 {name=lab234 lab=open}
C {lab_pin.sym} 1820 2110 0 0 {name=lab235 lab=vss}
C {lab_pin.sym} 1820 2080 0 0 {name=lab236 lab=vss}
T {1 fin: static} 1860 2120 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2080 0 0 {name=pr1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 2220 2050 0 0 {name=lab237 lab=r1}
C {lab_pin.sym} 2180 2080 0 0 {name=lab238 lab=wenb}
C {lab_pin.sym} 2220 2110 0 0 {name=lab239 lab=vdd}
C {lab_pin.sym} 2220 2080 0 0 {name=lab240 lab=vdd}
T {8 fins: series pair, the row clock rises two stages after tout} 2260 2120 0 0 0.2 0.2 {}
C {pfet.sym} 200 2300 0 0 {name=pr2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 220 2270 0 0 {name=lab241 lab=clkr}
C {lab_pin.sym} 180 2300 0 0 {name=lab242 lab=lcd}
C {lab_pin.sym} 220 2330 0 0 {name=lab243 lab=r1}
C {lab_pin.sym} 220 2300 0 0 {name=lab244 lab=vdd}
T {8 fins: series pair, the row clock rises two stages after tout} 260 2340 0 0 0.2 0.2 {}
C {pfet.sym} 600 2300 0 0 {name=pr3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 2270 0 0 {name=lab245 lab=clkr}
C {lab_pin.sym} 580 2300 0 0 {name=lab246 lab=openb}
C {lab_pin.sym} 620 2330 0 0 {name=lab247 lab=vdd}
C {lab_pin.sym} 620 2300 0 0 {name=lab248 lab=vdd}
T {2 fins: a band change loads the rows too} 660 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2300 0 0 {name=nr1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1020 2270 0 0 {name=lab249 lab=clkr}
C {lab_pin.sym} 980 2300 0 0 {name=lab250 lab=lcd}
C {lab_pin.sym} 1020 2330 0 0 {name=lab251 lab=r2}
C {lab_pin.sym} 1020 2300 0 0 {name=lab252 lab=vss}
T {3 fins: closes the row latches as tout falls} 1060 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2300 0 0 {name=nr2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1420 2270 0 0 {name=lab253 lab=clkr}
C {lab_pin.sym} 1380 2300 0 0 {name=lab254 lab=wenb}
C {lab_pin.sym} 1420 2330 0 0 {name=lab255 lab=r2}
C {lab_pin.sym} 1420 2300 0 0 {name=lab256 lab=vss}
T {3 fins: parallel pair} 1460 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2300 0 0 {name=nr3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 2270 0 0 {name=lab257 lab=r2}
C {lab_pin.sym} 1780 2300 0 0 {name=lab258 lab=openb}
C {lab_pin.sym} 1820 2330 0 0 {name=lab259 lab=vss}
C {lab_pin.sym} 1820 2300 0 0 {name=lab260 lab=vss}
T {3 fins: series with the pair} 1860 2340 0 0 0.2 0.2 {}
C {pfet.sym} 2200 2300 0 0 {name=prb model=pmos_lvt nfin=4}
C {lab_pin.sym} 2220 2270 0 0 {name=lab261 lab=clkrb}
C {lab_pin.sym} 2180 2300 0 0 {name=lab262 lab=clkr}
C {lab_pin.sym} 2220 2330 0 0 {name=lab263 lab=vdd}
C {lab_pin.sym} 2220 2300 0 0 {name=lab264 lab=vdd}
T {4 fins: four pass gates} 2260 2340 0 0 0.2 0.2 {}
C {nfet.sym} 200 2520 0 0 {name=nrb model=nmos_lvt nfin=4}
C {lab_pin.sym} 220 2490 0 0 {name=lab265 lab=clkrb}
C {lab_pin.sym} 180 2520 0 0 {name=lab266 lab=clkr}
C {lab_pin.sym} 220 2550 0 0 {name=lab267 lab=vss}
C {lab_pin.sym} 220 2520 0 0 {name=lab268 lab=vss}
T {4 fins: four pass gates} 260 2560 0 0 0.2 0.2 {}
C {pfet.sym} 600 2520 0 0 {name=pq1 model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 2490 0 0 {name=lab269 lab=q1}
C {lab_pin.sym} 580 2520 0 0 {name=lab270 lab=wenb}
C {lab_pin.sym} 620 2550 0 0 {name=lab271 lab=vdd}
C {lab_pin.sym} 620 2520 0 0 {name=lab272 lab=vdd}
T {8 fins: series pair, ten latch clocks two stages after tout} 660 2560 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2520 0 0 {name=pq2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1020 2490 0 0 {name=lab273 lab=clkf}
C {lab_pin.sym} 980 2520 0 0 {name=lab274 lab=lcd}
C {lab_pin.sym} 1020 2550 0 0 {name=lab275 lab=q1}
C {lab_pin.sym} 1020 2520 0 0 {name=lab276 lab=vdd}
T {8 fins: series pair, ten latch clocks two stages after tout} 1060 2560 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2520 0 0 {name=pq3 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 2490 0 0 {name=lab277 lab=clkf}
C {lab_pin.sym} 1380 2520 0 0 {name=lab278 lab=openb}
C {lab_pin.sym} 1420 2550 0 0 {name=lab279 lab=vdd}
C {lab_pin.sym} 1420 2520 0 0 {name=lab280 lab=vdd}
T {3 fins: a band change loads the fine code too} 1460 2560 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2520 0 0 {name=nq1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1820 2490 0 0 {name=lab281 lab=clkf}
C {lab_pin.sym} 1780 2520 0 0 {name=lab282 lab=lcd}
C {lab_pin.sym} 1820 2550 0 0 {name=lab283 lab=q2}
C {lab_pin.sym} 1820 2520 0 0 {name=lab284 lab=vss}
T {3 fins: closes the fine latches as tout falls} 1860 2560 0 0 0.2 0.2 {}
C {nfet.sym} 2200 2520 0 0 {name=nq2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 2220 2490 0 0 {name=lab285 lab=clkf}
C {lab_pin.sym} 2180 2520 0 0 {name=lab286 lab=wenb}
C {lab_pin.sym} 2220 2550 0 0 {name=lab287 lab=q2}
C {lab_pin.sym} 2220 2520 0 0 {name=lab288 lab=vss}
T {3 fins: parallel pair} 2260 2560 0 0 0.2 0.2 {}
C {nfet.sym} 200 2740 0 0 {name=nq3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 220 2710 0 0 {name=lab289 lab=q2}
C {lab_pin.sym} 180 2740 0 0 {name=lab290 lab=openb}
C {lab_pin.sym} 220 2770 0 0 {name=lab291 lab=vss}
C {lab_pin.sym} 220 2740 0 0 {name=lab292 lab=vss}
T {3 fins: series with the pair} 260 2780 0 0 0.2 0.2 {}
C {pfet.sym} 600 2740 0 0 {name=pfb model=pmos_lvt nfin=6}
C {lab_pin.sym} 620 2710 0 0 {name=lab293 lab=clkfb}
C {lab_pin.sym} 580 2740 0 0 {name=lab294 lab=clkf}
C {lab_pin.sym} 620 2770 0 0 {name=lab295 lab=vdd}
C {lab_pin.sym} 620 2740 0 0 {name=lab296 lab=vdd}
T {6 fins: pmos side of ten early latches} 660 2780 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2740 0 0 {name=nfb model=nmos_lvt nfin=6}
C {lab_pin.sym} 1020 2710 0 0 {name=lab297 lab=clkfb}
C {lab_pin.sym} 980 2740 0 0 {name=lab298 lab=clkf}
C {lab_pin.sym} 1020 2770 0 0 {name=lab299 lab=vss}
C {lab_pin.sym} 1020 2740 0 0 {name=lab300 lab=vss}
T {6 fins: pmos side of ten early latches} 1060 2780 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2740 0 0 {name=pgb model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 2710 0 0 {name=lab301 lab=clkgb}
C {lab_pin.sym} 1380 2740 0 0 {name=lab302 lab=clkg}
C {lab_pin.sym} 1420 2770 0 0 {name=lab303 lab=vdd}
C {lab_pin.sym} 1420 2740 0 0 {name=lab304 lab=vdd}
T {4 fins: pmos side of eight late latches} 1460 2780 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2740 0 0 {name=ngb model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 2710 0 0 {name=lab305 lab=clkgb}
C {lab_pin.sym} 1780 2740 0 0 {name=lab306 lab=clkg}
C {lab_pin.sym} 1820 2770 0 0 {name=lab307 lab=vss}
C {lab_pin.sym} 1820 2740 0 0 {name=lab308 lab=vss}
T {4 fins: pmos side of eight late latches} 1860 2780 0 0 0.2 0.2 {}
C {capa.sym} 200 3060 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3030 0 0 {name=lab309 lab=lcd}
C {lab_pin.sym} 200 3090 0 0 {name=lab310 lab=vss}
C {capa.sym} 350 3060 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3030 0 0 {name=lab311 lab=f1x1}
C {lab_pin.sym} 350 3090 0 0 {name=lab312 lab=vss}
C {capa.sym} 500 3060 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3030 0 0 {name=lab313 lab=f1x}
C {lab_pin.sym} 500 3090 0 0 {name=lab314 lab=vss}
C {capa.sym} 650 3060 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3030 0 0 {name=lab315 lab=f1y}
C {lab_pin.sym} 650 3090 0 0 {name=lab316 lab=vss}
C {capa.sym} 800 3060 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3030 0 0 {name=lab317 lab=f1x2}
C {lab_pin.sym} 800 3090 0 0 {name=lab318 lab=vss}
C {capa.sym} 950 3060 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3030 0 0 {name=lab319 lab=s1b}
C {lab_pin.sym} 950 3090 0 0 {name=lab320 lab=vss}
C {capa.sym} 1100 3060 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3030 0 0 {name=lab321 lab=f1x3}
C {lab_pin.sym} 1100 3090 0 0 {name=lab322 lab=vss}
C {capa.sym} 1250 3060 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3030 0 0 {name=lab323 lab=f2x1}
C {lab_pin.sym} 1250 3090 0 0 {name=lab324 lab=vss}
C {capa.sym} 1400 3060 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 3030 0 0 {name=lab325 lab=f2x}
C {lab_pin.sym} 1400 3090 0 0 {name=lab326 lab=vss}
C {capa.sym} 1550 3060 0 0 {name=C10 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 3030 0 0 {name=lab327 lab=f2y}
C {lab_pin.sym} 1550 3090 0 0 {name=lab328 lab=vss}
C {capa.sym} 1700 3060 0 0 {name=C11 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1700 3030 0 0 {name=lab329 lab=f2x2}
C {lab_pin.sym} 1700 3090 0 0 {name=lab330 lab=vss}
C {capa.sym} 1850 3060 0 0 {name=C12 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1850 3030 0 0 {name=lab331 lab=s2}
C {lab_pin.sym} 1850 3090 0 0 {name=lab332 lab=vss}
C {capa.sym} 200 3210 0 0 {name=C13 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3180 0 0 {name=lab333 lab=f2x3}
C {lab_pin.sym} 200 3240 0 0 {name=lab334 lab=vss}
C {capa.sym} 350 3210 0 0 {name=C14 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3180 0 0 {name=lab335 lab=e1}
C {lab_pin.sym} 350 3240 0 0 {name=lab336 lab=vss}
C {capa.sym} 500 3210 0 0 {name=C15 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3180 0 0 {name=lab337 lab=e2}
C {lab_pin.sym} 500 3240 0 0 {name=lab338 lab=vss}
C {capa.sym} 650 3210 0 0 {name=C16 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3180 0 0 {name=lab339 lab=en}
C {lab_pin.sym} 650 3240 0 0 {name=lab340 lab=vss}
C {capa.sym} 800 3210 0 0 {name=C17 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3180 0 0 {name=lab341 lab=clkf}
C {lab_pin.sym} 800 3240 0 0 {name=lab342 lab=vss}
C {capa.sym} 950 3210 0 0 {name=C18 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3180 0 0 {name=lab343 lab=o1}
C {lab_pin.sym} 950 3240 0 0 {name=lab344 lab=vss}
C {capa.sym} 1100 3210 0 0 {name=C19 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3180 0 0 {name=lab345 lab=ob}
C {lab_pin.sym} 1100 3240 0 0 {name=lab346 lab=vss}
C {capa.sym} 1250 3210 0 0 {name=C20 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3180 0 0 {name=lab347 lab=o2}
C {lab_pin.sym} 1250 3240 0 0 {name=lab348 lab=vss}
C {capa.sym} 1400 3210 0 0 {name=C21 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 3180 0 0 {name=lab349 lab=clkt}
C {lab_pin.sym} 1400 3240 0 0 {name=lab350 lab=vss}
C {capa.sym} 1550 3210 0 0 {name=C22 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 3180 0 0 {name=lab351 lab=clkg}
C {lab_pin.sym} 1550 3240 0 0 {name=lab352 lab=vss}
C {capa.sym} 1700 3210 0 0 {name=C23 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1700 3180 0 0 {name=lab353 lab=s2b}
C {lab_pin.sym} 1700 3240 0 0 {name=lab354 lab=vss}
C {capa.sym} 1850 3210 0 0 {name=C24 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1850 3180 0 0 {name=lab355 lab=f3x1}
C {lab_pin.sym} 1850 3240 0 0 {name=lab356 lab=vss}
C {capa.sym} 200 3360 0 0 {name=C25 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3330 0 0 {name=lab357 lab=f3x}
C {lab_pin.sym} 200 3390 0 0 {name=lab358 lab=vss}
C {capa.sym} 350 3360 0 0 {name=C26 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3330 0 0 {name=lab359 lab=f3y}
C {lab_pin.sym} 350 3390 0 0 {name=lab360 lab=vss}
C {capa.sym} 500 3360 0 0 {name=C27 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3330 0 0 {name=lab361 lab=f3x2}
C {lab_pin.sym} 500 3390 0 0 {name=lab362 lab=vss}
C {capa.sym} 650 3360 0 0 {name=C28 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3330 0 0 {name=lab363 lab=s3}
C {lab_pin.sym} 650 3390 0 0 {name=lab364 lab=vss}
C {capa.sym} 800 3360 0 0 {name=C29 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3330 0 0 {name=lab365 lab=f3x3}
C {lab_pin.sym} 800 3390 0 0 {name=lab366 lab=vss}
C {capa.sym} 950 3360 0 0 {name=C30 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3330 0 0 {name=lab367 lab=hold}
C {lab_pin.sym} 950 3390 0 0 {name=lab368 lab=vss}
C {capa.sym} 1100 3360 0 0 {name=C31 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3330 0 0 {name=lab369 lab=w1}
C {lab_pin.sym} 1100 3390 0 0 {name=lab370 lab=vss}
C {capa.sym} 1250 3360 0 0 {name=C32 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 3330 0 0 {name=lab371 lab=w2}
C {lab_pin.sym} 1250 3390 0 0 {name=lab372 lab=vss}
C {capa.sym} 1400 3360 0 0 {name=C33 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 3330 0 0 {name=lab373 lab=wen}
C {lab_pin.sym} 1400 3390 0 0 {name=lab374 lab=vss}
C {capa.sym} 1550 3360 0 0 {name=C34 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 3330 0 0 {name=lab375 lab=wenb}
C {lab_pin.sym} 1550 3390 0 0 {name=lab376 lab=vss}
C {capa.sym} 1700 3360 0 0 {name=C35 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1700 3330 0 0 {name=lab377 lab=openb}
C {lab_pin.sym} 1700 3390 0 0 {name=lab378 lab=vss}
C {capa.sym} 1850 3360 0 0 {name=C36 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1850 3330 0 0 {name=lab379 lab=r1}
C {lab_pin.sym} 1850 3390 0 0 {name=lab380 lab=vss}
C {capa.sym} 200 3510 0 0 {name=C37 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3480 0 0 {name=lab381 lab=r2}
C {lab_pin.sym} 200 3540 0 0 {name=lab382 lab=vss}
C {capa.sym} 350 3510 0 0 {name=C38 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 3480 0 0 {name=lab383 lab=clkr}
C {lab_pin.sym} 350 3540 0 0 {name=lab384 lab=vss}
C {capa.sym} 500 3510 0 0 {name=C39 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 3480 0 0 {name=lab385 lab=clkrb}
C {lab_pin.sym} 500 3540 0 0 {name=lab386 lab=vss}
C {capa.sym} 650 3510 0 0 {name=C40 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 3480 0 0 {name=lab387 lab=q1}
C {lab_pin.sym} 650 3540 0 0 {name=lab388 lab=vss}
C {capa.sym} 800 3510 0 0 {name=C41 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 3480 0 0 {name=lab389 lab=q2}
C {lab_pin.sym} 800 3540 0 0 {name=lab390 lab=vss}
C {capa.sym} 950 3510 0 0 {name=C42 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 3480 0 0 {name=lab391 lab=clkfb}
C {lab_pin.sym} 950 3540 0 0 {name=lab392 lab=vss}
C {capa.sym} 1100 3510 0 0 {name=C43 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 3480 0 0 {name=lab393 lab=clkgb}
C {lab_pin.sym} 1100 3540 0 0 {name=lab394 lab=vss}
