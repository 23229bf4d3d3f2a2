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
C {ipin.sym} -200 320 0 0 {name=pin9 lab=fo}
C {opin.sym} -200 360 0 0 {name=pin10 lab=clkg}
C {iopin.sym} -200 240 0 0 {name=pin7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=pin8 lab=vss}
C {pfet.sym} 200 100 0 0 {name=pc2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=lcd}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=lc}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {2 fins: the only load on the line, clocks both flops and the enable} 260 140 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=nc2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=lcd}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=lc}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vss}
T {2 fins: the only load on the line, clocks both flops and the enable} 660 140 0 0 0.2 0.2 {}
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
C {pfet.sym} 1000 760 0 0 {name=pe1 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1020 730 0 0 {name=lab81 lab=e1}
C {lab_pin.sym} 980 760 0 0 {name=lab82 lab=s1b}
C {lab_pin.sym} 1020 790 0 0 {name=lab83 lab=vdd}
C {lab_pin.sym} 1020 760 0 0 {name=lab84 lab=vdd}
T {6 fins: stack of three} 1060 800 0 0 0.2 0.2 {}
C {pfet.sym} 1400 760 0 0 {name=pe2 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1420 730 0 0 {name=lab85 lab=e2}
C {lab_pin.sym} 1380 760 0 0 {name=lab86 lab=s2}
C {lab_pin.sym} 1420 790 0 0 {name=lab87 lab=e1}
C {lab_pin.sym} 1420 760 0 0 {name=lab88 lab=vdd}
T {6 fins: stack of three} 1460 800 0 0 0.2 0.2 {}
C {pfet.sym} 1800 760 0 0 {name=pe3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1820 730 0 0 {name=lab89 lab=en}
C {lab_pin.sym} 1780 760 0 0 {name=lab90 lab=lcd}
C {lab_pin.sym} 1820 790 0 0 {name=lab91 lab=e2}
C {lab_pin.sym} 1820 760 0 0 {name=lab92 lab=vdd}
T {6 fins: stack of three} 1860 800 0 0 0.2 0.2 {}
C {nfet.sym} 2200 760 0 0 {name=ne1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 730 0 0 {name=lab93 lab=en}
C {lab_pin.sym} 2180 760 0 0 {name=lab94 lab=s1b}
C {lab_pin.sym} 2220 790 0 0 {name=lab95 lab=vss}
C {lab_pin.sym} 2220 760 0 0 {name=lab96 lab=vss}
T {1 fin: pulls the enable low} 2260 800 0 0 0.2 0.2 {}
C {nfet.sym} 200 980 0 0 {name=ne2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 950 0 0 {name=lab97 lab=en}
C {lab_pin.sym} 180 980 0 0 {name=lab98 lab=s2}
C {lab_pin.sym} 220 1010 0 0 {name=lab99 lab=vss}
C {lab_pin.sym} 220 980 0 0 {name=lab100 lab=vss}
T {1 fin: pulls the enable low} 260 1020 0 0 0.2 0.2 {}
C {nfet.sym} 600 980 0 0 {name=ne3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 950 0 0 {name=lab101 lab=en}
C {lab_pin.sym} 580 980 0 0 {name=lab102 lab=lcd}
C {lab_pin.sym} 620 1010 0 0 {name=lab103 lab=vss}
C {lab_pin.sym} 620 980 0 0 {name=lab104 lab=vss}
T {1 fin: pulls the enable low} 660 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1000 980 0 0 {name=pf1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 950 0 0 {name=lab105 lab=fx}
C {lab_pin.sym} 980 980 0 0 {name=lab106 lab=en}
C {lab_pin.sym} 1020 1010 0 0 {name=lab107 lab=vdd}
C {lab_pin.sym} 1020 980 0 0 {name=lab108 lab=vdd}
T {3 fins: series pair, clkf follows en or open} 1060 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1400 980 0 0 {name=pk1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1420 950 0 0 {name=lab109 lab=enb}
C {lab_pin.sym} 1380 980 0 0 {name=lab110 lab=open}
C {lab_pin.sym} 1420 1010 0 0 {name=lab111 lab=fx}
C {lab_pin.sym} 1420 980 0 0 {name=lab112 lab=vdd}
T {3 fins: series pair, clkf follows en or open} 1460 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1800 980 0 0 {name=nf1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1820 950 0 0 {name=lab113 lab=enb}
C {lab_pin.sym} 1780 980 0 0 {name=lab114 lab=en}
C {lab_pin.sym} 1820 1010 0 0 {name=lab115 lab=vss}
C {lab_pin.sym} 1820 980 0 0 {name=lab116 lab=vss}
T {4 fins: clkf follows en or open} 1860 1020 0 0 0.2 0.2 {}
C {nfet.sym} 2200 980 0 0 {name=nk1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 950 0 0 {name=lab117 lab=enb}
C {lab_pin.sym} 2180 980 0 0 {name=lab118 lab=open}
C {lab_pin.sym} 2220 1010 0 0 {name=lab119 lab=vss}
C {lab_pin.sym} 2220 980 0 0 {name=lab120 lab=vss}
T {4 fins: a band change loads the fine code too} 2260 1020 0 0 0.2 0.2 {}
C {pfet.sym} 200 1200 0 0 {name=pf2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 220 1170 0 0 {name=lab121 lab=clkf}
C {lab_pin.sym} 180 1200 0 0 {name=lab122 lab=enb}
C {lab_pin.sym} 220 1230 0 0 {name=lab123 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=lab124 lab=vdd}
T {8 fins: six latch clocks, opens them early in the window} 260 1240 0 0 0.2 0.2 {}
C {nfet.sym} 600 1200 0 0 {name=nf2 model=nmos_lvt nfin=8}
C {lab_pin.sym} 620 1170 0 0 {name=lab125 lab=clkf}
C {lab_pin.sym} 580 1200 0 0 {name=lab126 lab=enb}
C {lab_pin.sym} 620 1230 0 0 {name=lab127 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=lab128 lab=vss}
T {8 fins: six latch clocks, opens them early in the window} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=po1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1170 0 0 {name=lab129 lab=o1}
C {lab_pin.sym} 980 1200 0 0 {name=lab130 lab=en}
C {lab_pin.sym} 1020 1230 0 0 {name=lab131 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=lab132 lab=vdd}
T {2 fins: series with the open pull-up} 1060 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1200 0 0 {name=po2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 1170 0 0 {name=lab133 lab=o1}
C {lab_pin.sym} 1380 1200 0 0 {name=lab134 lab=holdb}
C {lab_pin.sym} 1420 1230 0 0 {name=lab135 lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=lab136 lab=vdd}
T {2 fins: parallel pair} 1460 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1200 0 0 {name=po3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1820 1170 0 0 {name=lab137 lab=ob}
C {lab_pin.sym} 1780 1200 0 0 {name=lab138 lab=open}
C {lab_pin.sym} 1820 1230 0 0 {name=lab139 lab=o1}
C {lab_pin.sym} 1820 1200 0 0 {name=lab140 lab=vdd}
T {2 fins: series pull-up} 1860 1240 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1200 0 0 {name=no1 model=nmos_lvt nfin=5}
C {lab_pin.sym} 2220 1170 0 0 {name=lab141 lab=ob}
C {lab_pin.sym} 2180 1200 0 0 {name=lab142 lab=en}
C {lab_pin.sym} 2220 1230 0 0 {name=lab143 lab=o2}
C {lab_pin.sym} 2220 1200 0 0 {name=lab144 lab=vss}
T {5 fins: series pair, opens clkt early in the window} 2260 1240 0 0 0.2 0.2 {}
C {nfet.sym} 200 1420 0 0 {name=no2 model=nmos_lvt nfin=5}
C {lab_pin.sym} 220 1390 0 0 {name=lab145 lab=o2}
C {lab_pin.sym} 180 1420 0 0 {name=lab146 lab=holdb}
C {lab_pin.sym} 220 1450 0 0 {name=lab147 lab=vss}
C {lab_pin.sym} 220 1420 0 0 {name=lab148 lab=vss}
T {5 fins: series pair, opens clkt early in the window} 260 1460 0 0 0.2 0.2 {}
C {nfet.sym} 600 1420 0 0 {name=no3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1390 0 0 {name=lab149 lab=ob}
C {lab_pin.sym} 580 1420 0 0 {name=lab150 lab=open}
C {lab_pin.sym} 620 1450 0 0 {name=lab151 lab=vss}
C {lab_pin.sym} 620 1420 0 0 {name=lab152 lab=vss}
T {1 fin: parallel pull-down} 660 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1420 0 0 {name=po model=pmos_lvt nfin=8}
C {lab_pin.sym} 1020 1390 0 0 {name=lab153 lab=clkt}
C {lab_pin.sym} 980 1420 0 0 {name=lab154 lab=ob}
C {lab_pin.sym} 1020 1450 0 0 {name=lab155 lab=vdd}
C {lab_pin.sym} 1020 1420 0 0 {name=lab156 lab=vdd}
T {8 fins: six latch clocks, opens them early in the window} 1060 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1420 0 0 {name=no model=nmos_lvt nfin=8}
C {lab_pin.sym} 1420 1390 0 0 {name=lab157 lab=clkt}
C {lab_pin.sym} 1380 1420 0 0 {name=lab158 lab=ob}
C {lab_pin.sym} 1420 1450 0 0 {name=lab159 lab=vss}
C {lab_pin.sym} 1420 1420 0 0 {name=lab160 lab=vss}
T {8 fins: six latch clocks, opens them early in the window} 1460 1460 0 0 0.2 0.2 {}
C {capa.sym} 200 1740 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 1710 0 0 {name=lab161 lab=lcd}
C {lab_pin.sym} 200 1770 0 0 {name=lab162 lab=vss}
C {capa.sym} 350 1740 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 1710 0 0 {name=lab163 lab=f1x1}
C {lab_pin.sym} 350 1770 0 0 {name=lab164 lab=vss}
C {capa.sym} 500 1740 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 1710 0 0 {name=lab165 lab=f1x}
C {lab_pin.sym} 500 1770 0 0 {name=lab166 lab=vss}
C {capa.sym} 650 1740 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 1710 0 0 {name=lab167 lab=f1y}
C {lab_pin.sym} 650 1770 0 0 {name=lab168 lab=vss}
C {capa.sym} 800 1740 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 1710 0 0 {name=lab169 lab=f1x2}
C {lab_pin.sym} 800 1770 0 0 {name=lab170 lab=vss}
C {capa.sym} 950 1740 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 1710 0 0 {name=lab171 lab=s1b}
C {lab_pin.sym} 950 1770 0 0 {name=lab172 lab=vss}
C {capa.sym} 1100 1740 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 1710 0 0 {name=lab173 lab=f1x3}
C {lab_pin.sym} 1100 1770 0 0 {name=lab174 lab=vss}
C {capa.sym} 1250 1740 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 1710 0 0 {name=lab175 lab=f2x1}
C {lab_pin.sym} 1250 1770 0 0 {name=lab176 lab=vss}
C {capa.sym} 1400 1740 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 1710 0 0 {name=lab177 lab=f2x}
C {lab_pin.sym} 1400 1770 0 0 {name=lab178 lab=vss}
C {capa.sym} 1550 1740 0 0 {name=C10 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 1710 0 0 {name=lab179 lab=f2y}
C {lab_pin.sym} 1550 1770 0 0 {name=lab180 lab=vss}
C {capa.sym} 200 1890 0 0 {name=C11 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 1860 0 0 {name=lab181 lab=f2x2}
C {lab_pin.sym} 200 1920 0 0 {name=lab182 lab=vss}
C {capa.sym} 350 1890 0 0 {name=C12 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 1860 0 0 {name=lab183 lab=s2}
C {lab_pin.sym} 350 1920 0 0 {name=lab184 lab=vss}
C {capa.sym} 500 1890 0 0 {name=C13 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 1860 0 0 {name=lab185 lab=f2x3}
C {lab_pin.sym} 500 1920 0 0 {name=lab186 lab=vss}
C {capa.sym} 650 1890 0 0 {name=C14 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 1860 0 0 {name=lab187 lab=e1}
C {lab_pin.sym} 650 1920 0 0 {name=lab188 lab=vss}
C {capa.sym} 800 1890 0 0 {name=C15 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 1860 0 0 {name=lab189 lab=e2}
C {lab_pin.sym} 800 1920 0 0 {name=lab190 lab=vss}
C {capa.sym} 950 1890 0 0 {name=C16 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 1860 0 0 {name=lab191 lab=en}
C {lab_pin.sym} 950 1920 0 0 {name=lab192 lab=vss}
C {capa.sym} 1100 1890 0 0 {name=C17 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 1860 0 0 {name=lab193 lab=fx}
C {lab_pin.sym} 1100 1920 0 0 {name=lab194 lab=vss}
C {capa.sym} 1250 1890 0 0 {name=C18 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 1860 0 0 {name=lab195 lab=enb}
C {lab_pin.sym} 1250 1920 0 0 {name=lab196 lab=vss}
C {capa.sym} 1400 1890 0 0 {name=C19 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 1860 0 0 {name=lab197 lab=clkf}
C {lab_pin.sym} 1400 1920 0 0 {name=lab198 lab=vss}
C {capa.sym} 1550 1890 0 0 {name=C20 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 1860 0 0 {name=lab199 lab=o1}
C {lab_pin.sym} 1550 1920 0 0 {name=lab200 lab=vss}
C {capa.sym} 200 2040 0 0 {name=C21 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 2010 0 0 {name=lab201 lab=ob}
C {lab_pin.sym} 200 2070 0 0 {name=lab202 lab=vss}
C {capa.sym} 350 2040 0 0 {name=C22 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 2010 0 0 {name=lab203 lab=o2}
C {lab_pin.sym} 350 2070 0 0 {name=lab204 lab=vss}
C {capa.sym} 500 2040 0 0 {name=C23 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 2010 0 0 {name=lab205 lab=clkt}
C {lab_pin.sym} 500 2070 0 0 {name=lab206 lab=vss}
C {pfet.sym} 200 2470 0 0 {name=pg3 model=pmos_lvt nfin=6}
C {lab_pin.sym} 220 2440 0 0 {name=lab207 lab=clkg}
C {lab_pin.sym} 180 2470 0 0 {name=lab208 lab=fo}
C {lab_pin.sym} 220 2500 0 0 {name=lab209 lab=vdd}
C {lab_pin.sym} 220 2470 0 0 {name=lab210 lab=vdd}
T {6 fins: four latch clocks, open while the fine stage output is high} 260 2510 0 0 0.2 0.2 {}
C {nfet.sym} 200 2690 0 0 {name=ng3 model=nmos_lvt nfin=6}
C {lab_pin.sym} 220 2660 0 0 {name=lab211 lab=clkg}
C {lab_pin.sym} 180 2690 0 0 {name=lab212 lab=fo}
C {lab_pin.sym} 220 2720 0 0 {name=lab213 lab=vss}
C {lab_pin.sym} 220 2690 0 0 {name=lab214 lab=vss}
T {6 fins: four latch clocks, open while the fine stage output is high} 260 2730 0 0 0.2 0.2 {}
C {capa.sym} 200 2910 0 0 {name=C24 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 2880 0 0 {name=lab215 lab=clkg}
C {lab_pin.sym} 200 2940 0 0 {name=lab216 lab=vss}
