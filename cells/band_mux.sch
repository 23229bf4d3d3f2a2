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
C {nfet.sym} 200 100 0 0 {name=n0 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=a}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=s0b}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=in0}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vss}
T {2 fins: same as every path} 260 140 0 0 0.2 0.2 {}
C {pfet.sym} 600 100 0 0 {name=p0 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=a}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=s0}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=in0}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vdd}
T {2 fins: same as every path} 660 140 0 0 0.2 0.2 {}
C {nfet.sym} 1000 100 0 0 {name=n1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=a}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=s0}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=in1}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vss}
T {2 fins: same as every path} 1060 140 0 0 0.2 0.2 {}
C {pfet.sym} 1400 100 0 0 {name=p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=a}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=s0b}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=in1}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vdd}
T {2 fins: same as every path} 1460 140 0 0 0.2 0.2 {}
C {nfet.sym} 1800 100 0 0 {name=n2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1820 70 0 0 {name=lab17 lab=b}
C {lab_pin.sym} 1780 100 0 0 {name=lab18 lab=s0b}
C {lab_pin.sym} 1820 130 0 0 {name=lab19 lab=in2}
C {lab_pin.sym} 1820 100 0 0 {name=lab20 lab=vss}
T {2 fins: same as every path} 1860 140 0 0 0.2 0.2 {}
C {pfet.sym} 2200 100 0 0 {name=p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2220 70 0 0 {name=lab21 lab=b}
C {lab_pin.sym} 2180 100 0 0 {name=lab22 lab=s0}
C {lab_pin.sym} 2220 130 0 0 {name=lab23 lab=in2}
C {lab_pin.sym} 2220 100 0 0 {name=lab24 lab=vdd}
T {2 fins: same as every path} 2260 140 0 0 0.2 0.2 {}
C {nfet.sym} 200 320 0 0 {name=n3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 220 290 0 0 {name=lab25 lab=b}
C {lab_pin.sym} 180 320 0 0 {name=lab26 lab=s0}
C {lab_pin.sym} 220 350 0 0 {name=lab27 lab=in3}
C {lab_pin.sym} 220 320 0 0 {name=lab28 lab=vss}
T {2 fins: same as every path} 260 360 0 0 0.2 0.2 {}
C {pfet.sym} 600 320 0 0 {name=p3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 290 0 0 {name=lab29 lab=b}
C {lab_pin.sym} 580 320 0 0 {name=lab30 lab=s0b}
C {lab_pin.sym} 620 350 0 0 {name=lab31 lab=in3}
C {lab_pin.sym} 620 320 0 0 {name=lab32 lab=vdd}
T {2 fins: same as every path} 660 360 0 0 0.2 0.2 {}
C {nfet.sym} 1000 320 0 0 {name=n4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 290 0 0 {name=lab33 lab=m}
C {lab_pin.sym} 980 320 0 0 {name=lab34 lab=s1b}
C {lab_pin.sym} 1020 350 0 0 {name=lab35 lab=a}
C {lab_pin.sym} 1020 320 0 0 {name=lab36 lab=vss}
T {2 fins: second level} 1060 360 0 0 0.2 0.2 {}
C {pfet.sym} 1400 320 0 0 {name=p4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 290 0 0 {name=lab37 lab=m}
C {lab_pin.sym} 1380 320 0 0 {name=lab38 lab=s1}
C {lab_pin.sym} 1420 350 0 0 {name=lab39 lab=a}
C {lab_pin.sym} 1420 320 0 0 {name=lab40 lab=vdd}
T {2 fins: second level} 1460 360 0 0 0.2 0.2 {}
C {nfet.sym} 1800 320 0 0 {name=n5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1820 290 0 0 {name=lab41 lab=m}
C {lab_pin.sym} 1780 320 0 0 {name=lab42 lab=s1}
C {lab_pin.sym} 1820 350 0 0 {name=lab43 lab=b}
C {lab_pin.sym} 1820 320 0 0 {name=lab44 lab=vss}
T {2 fins: second level} 1860 360 0 0 0.2 0.2 {}
C {pfet.sym} 2200 320 0 0 {name=p5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2220 290 0 0 {name=lab45 lab=m}
C {lab_pin.sym} 2180 320 0 0 {name=lab46 lab=s1b}
C {lab_pin.sym} 2220 350 0 0 {name=lab47 lab=b}
C {lab_pin.sym} 2220 320 0 0 {name=lab48 lab=vdd}
T {2 fins: second level} 2260 360 0 0 0.2 0.2 {}
C {pfet.sym} 200 540 0 0 {name=pg1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 510 0 0 {name=lab49 lab=out}
C {lab_pin.sym} 180 540 0 0 {name=lab50 lab=m}
C {lab_pin.sym} 220 570 0 0 {name=lab51 lab=vdd}
C {lab_pin.sym} 220 540 0 0 {name=lab52 lab=vdd}
T {2 fins: drives tap 0 and the section} 260 580 0 0 0.2 0.2 {}
C {pfet.sym} 600 540 0 0 {name=pg2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 510 0 0 {name=lab53 lab=out}
C {lab_pin.sym} 580 540 0 0 {name=lab54 lab=holdb}
C {lab_pin.sym} 620 570 0 0 {name=lab55 lab=vdd}
C {lab_pin.sym} 620 540 0 0 {name=lab56 lab=vdd}
T {2 fins: matches the other pull-up} 660 580 0 0 0.2 0.2 {}
C {nfet.sym} 1000 540 0 0 {name=ng1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1020 510 0 0 {name=lab57 lab=out}
C {lab_pin.sym} 980 540 0 0 {name=lab58 lab=m}
C {lab_pin.sym} 1020 570 0 0 {name=lab59 lab=ng}
C {lab_pin.sym} 1020 540 0 0 {name=lab60 lab=vss}
T {3 fins: series pair, falls like the pull-up} 1060 580 0 0 0.2 0.2 {}
C {nfet.sym} 1400 540 0 0 {name=ng2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1420 510 0 0 {name=lab61 lab=ng}
C {lab_pin.sym} 1380 540 0 0 {name=lab62 lab=holdb}
C {lab_pin.sym} 1420 570 0 0 {name=lab63 lab=vss}
C {lab_pin.sym} 1420 540 0 0 {name=lab64 lab=vss}
T {3 fins: series pair} 1460 580 0 0 0.2 0.2 {}
C {pfet.sym} 1800 540 0 0 {name=pm model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 510 0 0 {name=lab65 lab=mb}
C {lab_pin.sym} 1780 540 0 0 {name=lab66 lab=m}
C {lab_pin.sym} 1820 570 0 0 {name=lab67 lab=vdd}
C {lab_pin.sym} 1820 540 0 0 {name=lab68 lab=vdd}
T {1 fin: clocks the hold flops on a falling band edge} 1860 580 0 0 0.2 0.2 {}
C {nfet.sym} 2200 540 0 0 {name=nm model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 510 0 0 {name=lab69 lab=mb}
C {lab_pin.sym} 2180 540 0 0 {name=lab70 lab=m}
C {lab_pin.sym} 2220 570 0 0 {name=lab71 lab=vss}
C {lab_pin.sym} 2220 540 0 0 {name=lab72 lab=vss}
T {1 fin: clocks the hold flops on a falling band edge} 2260 580 0 0 0.2 0.2 {}
C {pfet.sym} 200 760 0 0 {name=ph model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 730 0 0 {name=lab73 lab=holdb}
C {lab_pin.sym} 180 760 0 0 {name=lab74 lab=hold}
C {lab_pin.sym} 220 790 0 0 {name=lab75 lab=vdd}
C {lab_pin.sym} 220 760 0 0 {name=lab76 lab=vdd}
T {1 fin: gate input only} 260 800 0 0 0.2 0.2 {}
C {nfet.sym} 600 760 0 0 {name=nh model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 730 0 0 {name=lab77 lab=holdb}
C {lab_pin.sym} 580 760 0 0 {name=lab78 lab=hold}
C {lab_pin.sym} 620 790 0 0 {name=lab79 lab=vss}
C {lab_pin.sym} 620 760 0 0 {name=lab80 lab=vss}
T {1 fin: gate input only} 660 800 0 0 0.2 0.2 {}
C {pfet.sym} 1000 760 0 0 {name=pd0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 730 0 0 {name=lab81 lab=d0b}
C {lab_pin.sym} 980 760 0 0 {name=lab82 lab=d0}
C {lab_pin.sym} 1020 790 0 0 {name=lab83 lab=vdd}
C {lab_pin.sym} 1020 760 0 0 {name=lab84 lab=vdd}
T {1 fin: gate input only} 1060 800 0 0 0.2 0.2 {}
C {nfet.sym} 1400 760 0 0 {name=nd0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 730 0 0 {name=lab85 lab=d0b}
C {lab_pin.sym} 1380 760 0 0 {name=lab86 lab=d0}
C {lab_pin.sym} 1420 790 0 0 {name=lab87 lab=vss}
C {lab_pin.sym} 1420 760 0 0 {name=lab88 lab=vss}
T {1 fin: gate input only} 1460 800 0 0 0.2 0.2 {}
C {nfet.sym} 1800 760 0 0 {name=nx0a model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 730 0 0 {name=lab89 lab=x0}
C {lab_pin.sym} 1780 760 0 0 {name=lab90 lab=d0}
C {lab_pin.sym} 1820 790 0 0 {name=lab91 lab=s0b}
C {lab_pin.sym} 1820 760 0 0 {name=lab92 lab=vss}
T {1 fin: compare pass gate} 1860 800 0 0 0.2 0.2 {}
C {pfet.sym} 2200 760 0 0 {name=px0a model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 730 0 0 {name=lab93 lab=x0}
C {lab_pin.sym} 2180 760 0 0 {name=lab94 lab=d0b}
C {lab_pin.sym} 2220 790 0 0 {name=lab95 lab=s0b}
C {lab_pin.sym} 2220 760 0 0 {name=lab96 lab=vdd}
T {1 fin: compare pass gate} 2260 800 0 0 0.2 0.2 {}
C {nfet.sym} 200 980 0 0 {name=nx0b model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 950 0 0 {name=lab97 lab=x0}
C {lab_pin.sym} 180 980 0 0 {name=lab98 lab=d0b}
C {lab_pin.sym} 220 1010 0 0 {name=lab99 lab=s0}
C {lab_pin.sym} 220 980 0 0 {name=lab100 lab=vss}
T {1 fin: compare pass gate} 260 1020 0 0 0.2 0.2 {}
C {pfet.sym} 600 980 0 0 {name=px0b model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 950 0 0 {name=lab101 lab=x0}
C {lab_pin.sym} 580 980 0 0 {name=lab102 lab=d0}
C {lab_pin.sym} 620 1010 0 0 {name=lab103 lab=s0}
C {lab_pin.sym} 620 980 0 0 {name=lab104 lab=vdd}
T {1 fin: compare pass gate} 660 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1000 980 0 0 {name=pd1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 950 0 0 {name=lab105 lab=d1b}
C {lab_pin.sym} 980 980 0 0 {name=lab106 lab=d1}
C {lab_pin.sym} 1020 1010 0 0 {name=lab107 lab=vdd}
C {lab_pin.sym} 1020 980 0 0 {name=lab108 lab=vdd}
T {1 fin: gate input only} 1060 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1400 980 0 0 {name=nd1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 950 0 0 {name=lab109 lab=d1b}
C {lab_pin.sym} 1380 980 0 0 {name=lab110 lab=d1}
C {lab_pin.sym} 1420 1010 0 0 {name=lab111 lab=vss}
C {lab_pin.sym} 1420 980 0 0 {name=lab112 lab=vss}
T {1 fin: gate input only} 1460 1020 0 0 0.2 0.2 {}
C {nfet.sym} 1800 980 0 0 {name=nx1a model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 950 0 0 {name=lab113 lab=x1}
C {lab_pin.sym} 1780 980 0 0 {name=lab114 lab=d1}
C {lab_pin.sym} 1820 1010 0 0 {name=lab115 lab=s1b}
C {lab_pin.sym} 1820 980 0 0 {name=lab116 lab=vss}
T {1 fin: compare pass gate} 1860 1020 0 0 0.2 0.2 {}
C {pfet.sym} 2200 980 0 0 {name=px1a model=pmos_lvt nfin=1}
C {lab_pin.sym} 2220 950 0 0 {name=lab117 lab=x1}
C {lab_pin.sym} 2180 980 0 0 {name=lab118 lab=d1b}
C {lab_pin.sym} 2220 1010 0 0 {name=lab119 lab=s1b}
C {lab_pin.sym} 2220 980 0 0 {name=lab120 lab=vdd}
T {1 fin: compare pass gate} 2260 1020 0 0 0.2 0.2 {}
C {nfet.sym} 200 1200 0 0 {name=nx1b model=nmos_lvt nfin=1}
C {lab_pin.sym} 220 1170 0 0 {name=lab121 lab=x1}
C {lab_pin.sym} 180 1200 0 0 {name=lab122 lab=d1b}
C {lab_pin.sym} 220 1230 0 0 {name=lab123 lab=s1}
C {lab_pin.sym} 220 1200 0 0 {name=lab124 lab=vss}
T {1 fin: compare pass gate} 260 1240 0 0 0.2 0.2 {}
C {pfet.sym} 600 1200 0 0 {name=px1b model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 1170 0 0 {name=lab125 lab=x1}
C {lab_pin.sym} 580 1200 0 0 {name=lab126 lab=d1}
C {lab_pin.sym} 620 1230 0 0 {name=lab127 lab=s1}
C {lab_pin.sym} 620 1200 0 0 {name=lab128 lab=vdd}
T {1 fin: compare pass gate} 660 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=pc1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 1170 0 0 {name=lab129 lab=cx}
C {lab_pin.sym} 980 1200 0 0 {name=lab130 lab=x0}
C {lab_pin.sym} 1020 1230 0 0 {name=lab131 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=lab132 lab=vdd}
T {2 fins: series pair} 1060 1240 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1200 0 0 {name=pc2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 1170 0 0 {name=lab133 lab=same}
C {lab_pin.sym} 1380 1200 0 0 {name=lab134 lab=x1}
C {lab_pin.sym} 1420 1230 0 0 {name=lab135 lab=cx}
C {lab_pin.sym} 1420 1200 0 0 {name=lab136 lab=vdd}
T {2 fins: series pair} 1460 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1200 0 0 {name=nc1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 1170 0 0 {name=lab137 lab=same}
C {lab_pin.sym} 1780 1200 0 0 {name=lab138 lab=x0}
C {lab_pin.sym} 1820 1230 0 0 {name=lab139 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=lab140 lab=vss}
T {1 fin: flop input only} 1860 1240 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1200 0 0 {name=nc2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 1170 0 0 {name=lab141 lab=same}
C {lab_pin.sym} 2180 1200 0 0 {name=lab142 lab=x1}
C {lab_pin.sym} 2220 1230 0 0 {name=lab143 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=lab144 lab=vss}
T {1 fin: flop input only} 2260 1240 0 0 0.2 0.2 {}
C {pfet.sym} 200 1420 0 0 {name=pha model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1390 0 0 {name=lab145 lab=hx1}
C {lab_pin.sym} 180 1420 0 0 {name=lab146 lab=same}
C {lab_pin.sym} 220 1450 0 0 {name=lab147 lab=vdd}
C {lab_pin.sym} 220 1420 0 0 {name=lab148 lab=vdd}
T {1 fin: dynamic flop, light load} 260 1460 0 0 0.2 0.2 {}
C {pfet.sym} 600 1420 0 0 {name=phb model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 1390 0 0 {name=lab149 lab=hx}
C {lab_pin.sym} 580 1420 0 0 {name=lab150 lab=mb}
C {lab_pin.sym} 620 1450 0 0 {name=lab151 lab=hx1}
C {lab_pin.sym} 620 1420 0 0 {name=lab152 lab=vdd}
T {1 fin: dynamic flop, light load} 660 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1420 0 0 {name=nha model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 1390 0 0 {name=lab153 lab=hx}
C {lab_pin.sym} 980 1420 0 0 {name=lab154 lab=same}
C {lab_pin.sym} 1020 1450 0 0 {name=lab155 lab=vss}
C {lab_pin.sym} 1020 1420 0 0 {name=lab156 lab=vss}
T {1 fin: dynamic flop, light load} 1060 1460 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1420 0 0 {name=phc model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1390 0 0 {name=lab157 lab=hy}
C {lab_pin.sym} 1380 1420 0 0 {name=lab158 lab=mb}
C {lab_pin.sym} 1420 1450 0 0 {name=lab159 lab=vdd}
C {lab_pin.sym} 1420 1420 0 0 {name=lab160 lab=vdd}
T {1 fin: dynamic flop, light load} 1460 1460 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1420 0 0 {name=nhb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 1390 0 0 {name=lab161 lab=hy}
C {lab_pin.sym} 1780 1420 0 0 {name=lab162 lab=hx}
C {lab_pin.sym} 1820 1450 0 0 {name=lab163 lab=hx2}
C {lab_pin.sym} 1820 1420 0 0 {name=lab164 lab=vss}
T {1 fin: dynamic flop, light load} 1860 1460 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1420 0 0 {name=nhc model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 1390 0 0 {name=lab165 lab=hx2}
C {lab_pin.sym} 2180 1420 0 0 {name=lab166 lab=mb}
C {lab_pin.sym} 2220 1450 0 0 {name=lab167 lab=vss}
C {lab_pin.sym} 2220 1420 0 0 {name=lab168 lab=vss}
T {1 fin: dynamic flop, light load} 2260 1460 0 0 0.2 0.2 {}
C {pfet.sym} 200 1640 0 0 {name=phd model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1610 0 0 {name=lab169 lab=hold}
C {lab_pin.sym} 180 1640 0 0 {name=lab170 lab=hy}
C {lab_pin.sym} 220 1670 0 0 {name=lab171 lab=vdd}
C {lab_pin.sym} 220 1640 0 0 {name=lab172 lab=vdd}
T {1 fin: dynamic flop, light load} 260 1680 0 0 0.2 0.2 {}
C {nfet.sym} 600 1640 0 0 {name=nhd model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1610 0 0 {name=lab173 lab=hold}
C {lab_pin.sym} 580 1640 0 0 {name=lab174 lab=mb}
C {lab_pin.sym} 620 1670 0 0 {name=lab175 lab=hx3}
C {lab_pin.sym} 620 1640 0 0 {name=lab176 lab=vss}
T {1 fin: dynamic flop, light load} 660 1680 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1640 0 0 {name=nhe model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 1610 0 0 {name=lab177 lab=hx3}
C {lab_pin.sym} 980 1640 0 0 {name=lab178 lab=hy}
C {lab_pin.sym} 1020 1670 0 0 {name=lab179 lab=vss}
C {lab_pin.sym} 1020 1640 0 0 {name=lab180 lab=vss}
T {1 fin: dynamic flop, light load} 1060 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1640 0 0 {name=pga model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1610 0 0 {name=lab181 lab=gx1}
C {lab_pin.sym} 1380 1640 0 0 {name=lab182 lab=hold}
C {lab_pin.sym} 1420 1670 0 0 {name=lab183 lab=vdd}
C {lab_pin.sym} 1420 1640 0 0 {name=lab184 lab=vdd}
T {1 fin: dynamic flop, light load} 1460 1680 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1640 0 0 {name=pgb model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 1610 0 0 {name=lab185 lab=gx}
C {lab_pin.sym} 1780 1640 0 0 {name=lab186 lab=mb}
C {lab_pin.sym} 1820 1670 0 0 {name=lab187 lab=gx1}
C {lab_pin.sym} 1820 1640 0 0 {name=lab188 lab=vdd}
T {1 fin: dynamic flop, light load} 1860 1680 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1640 0 0 {name=nga model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 1610 0 0 {name=lab189 lab=gx}
C {lab_pin.sym} 2180 1640 0 0 {name=lab190 lab=hold}
C {lab_pin.sym} 2220 1670 0 0 {name=lab191 lab=vss}
C {lab_pin.sym} 2220 1640 0 0 {name=lab192 lab=vss}
T {1 fin: dynamic flop, light load} 2260 1680 0 0 0.2 0.2 {}
C {pfet.sym} 200 1860 0 0 {name=pgc model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1830 0 0 {name=lab193 lab=gy}
C {lab_pin.sym} 180 1860 0 0 {name=lab194 lab=mb}
C {lab_pin.sym} 220 1890 0 0 {name=lab195 lab=vdd}
C {lab_pin.sym} 220 1860 0 0 {name=lab196 lab=vdd}
T {1 fin: dynamic flop, light load} 260 1900 0 0 0.2 0.2 {}
C {nfet.sym} 600 1860 0 0 {name=ngb model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1830 0 0 {name=lab197 lab=gy}
C {lab_pin.sym} 580 1860 0 0 {name=lab198 lab=gx}
C {lab_pin.sym} 620 1890 0 0 {name=lab199 lab=gx2}
C {lab_pin.sym} 620 1860 0 0 {name=lab200 lab=vss}
T {1 fin: dynamic flop, light load} 660 1900 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1860 0 0 {name=ngc model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 1830 0 0 {name=lab201 lab=gx2}
C {lab_pin.sym} 980 1860 0 0 {name=lab202 lab=mb}
C {lab_pin.sym} 1020 1890 0 0 {name=lab203 lab=vss}
C {lab_pin.sym} 1020 1860 0 0 {name=lab204 lab=vss}
T {1 fin: dynamic flop, light load} 1060 1900 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1860 0 0 {name=pgd model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 1830 0 0 {name=lab205 lab=h1b}
C {lab_pin.sym} 1380 1860 0 0 {name=lab206 lab=gy}
C {lab_pin.sym} 1420 1890 0 0 {name=lab207 lab=vdd}
C {lab_pin.sym} 1420 1860 0 0 {name=lab208 lab=vdd}
T {1 fin: dynamic flop, light load} 1460 1900 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1860 0 0 {name=ngd model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 1830 0 0 {name=lab209 lab=h1b}
C {lab_pin.sym} 1780 1860 0 0 {name=lab210 lab=mb}
C {lab_pin.sym} 1820 1890 0 0 {name=lab211 lab=gx3}
C {lab_pin.sym} 1820 1860 0 0 {name=lab212 lab=vss}
T {1 fin: dynamic flop, light load} 1860 1900 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1860 0 0 {name=nge model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 1830 0 0 {name=lab213 lab=gx3}
C {lab_pin.sym} 2180 1860 0 0 {name=lab214 lab=gy}
C {lab_pin.sym} 2220 1890 0 0 {name=lab215 lab=vss}
C {lab_pin.sym} 2220 1860 0 0 {name=lab216 lab=vss}
T {1 fin: dynamic flop, light load} 2260 1900 0 0 0.2 0.2 {}
C {pfet.sym} 200 2080 0 0 {name=pka model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 2050 0 0 {name=lab217 lab=kx1}
C {lab_pin.sym} 180 2080 0 0 {name=lab218 lab=h1b}
C {lab_pin.sym} 220 2110 0 0 {name=lab219 lab=vdd}
C {lab_pin.sym} 220 2080 0 0 {name=lab220 lab=vdd}
T {1 fin: dynamic flop, light load} 260 2120 0 0 0.2 0.2 {}
C {pfet.sym} 600 2080 0 0 {name=pkb model=pmos_lvt nfin=1}
C {lab_pin.sym} 620 2050 0 0 {name=lab221 lab=kx}
C {lab_pin.sym} 580 2080 0 0 {name=lab222 lab=mb}
C {lab_pin.sym} 620 2110 0 0 {name=lab223 lab=kx1}
C {lab_pin.sym} 620 2080 0 0 {name=lab224 lab=vdd}
T {1 fin: dynamic flop, light load} 660 2120 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2080 0 0 {name=nka model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 2050 0 0 {name=lab225 lab=kx}
C {lab_pin.sym} 980 2080 0 0 {name=lab226 lab=h1b}
C {lab_pin.sym} 1020 2110 0 0 {name=lab227 lab=vss}
C {lab_pin.sym} 1020 2080 0 0 {name=lab228 lab=vss}
T {1 fin: dynamic flop, light load} 1060 2120 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2080 0 0 {name=pkc model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 2050 0 0 {name=lab229 lab=ky}
C {lab_pin.sym} 1380 2080 0 0 {name=lab230 lab=mb}
C {lab_pin.sym} 1420 2110 0 0 {name=lab231 lab=vdd}
C {lab_pin.sym} 1420 2080 0 0 {name=lab232 lab=vdd}
T {1 fin: dynamic flop, light load} 1460 2120 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2080 0 0 {name=nkb model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 2050 0 0 {name=lab233 lab=ky}
C {lab_pin.sym} 1780 2080 0 0 {name=lab234 lab=kx}
C {lab_pin.sym} 1820 2110 0 0 {name=lab235 lab=kx2}
C {lab_pin.sym} 1820 2080 0 0 {name=lab236 lab=vss}
T {1 fin: dynamic flop, light load} 1860 2120 0 0 0.2 0.2 {}
C {nfet.sym} 2200 2080 0 0 {name=nkc model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 2050 0 0 {name=lab237 lab=kx2}
C {lab_pin.sym} 2180 2080 0 0 {name=lab238 lab=mb}
C {lab_pin.sym} 2220 2110 0 0 {name=lab239 lab=vss}
C {lab_pin.sym} 2220 2080 0 0 {name=lab240 lab=vss}
T {1 fin: dynamic flop, light load} 2260 2120 0 0 0.2 0.2 {}
C {pfet.sym} 200 2300 0 0 {name=pkd model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 2270 0 0 {name=lab241 lab=open}
C {lab_pin.sym} 180 2300 0 0 {name=lab242 lab=ky}
C {lab_pin.sym} 220 2330 0 0 {name=lab243 lab=vdd}
C {lab_pin.sym} 220 2300 0 0 {name=lab244 lab=vdd}
T {1 fin: dynamic flop, light load} 260 2340 0 0 0.2 0.2 {}
C {nfet.sym} 600 2300 0 0 {name=nkd model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 2270 0 0 {name=lab245 lab=open}
C {lab_pin.sym} 580 2300 0 0 {name=lab246 lab=mb}
C {lab_pin.sym} 620 2330 0 0 {name=lab247 lab=kx3}
C {lab_pin.sym} 620 2300 0 0 {name=lab248 lab=vss}
T {1 fin: dynamic flop, light load} 660 2340 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2300 0 0 {name=nke model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 2270 0 0 {name=lab249 lab=kx3}
C {lab_pin.sym} 980 2300 0 0 {name=lab250 lab=ky}
C {lab_pin.sym} 1020 2330 0 0 {name=lab251 lab=vss}
C {lab_pin.sym} 1020 2300 0 0 {name=lab252 lab=vss}
T {1 fin: dynamic flop, light load} 1060 2340 0 0 0.2 0.2 {}
C {capa.sym} 200 2620 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 2590 0 0 {name=lab253 lab=hx1}
C {lab_pin.sym} 200 2650 0 0 {name=lab254 lab=vss}
C {capa.sym} 350 2620 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 2590 0 0 {name=lab255 lab=hx}
C {lab_pin.sym} 350 2650 0 0 {name=lab256 lab=vss}
C {capa.sym} 500 2620 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 2590 0 0 {name=lab257 lab=hy}
C {lab_pin.sym} 500 2650 0 0 {name=lab258 lab=vss}
C {capa.sym} 650 2620 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 2590 0 0 {name=lab259 lab=hx2}
C {lab_pin.sym} 650 2650 0 0 {name=lab260 lab=vss}
C {capa.sym} 800 2620 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 2590 0 0 {name=lab261 lab=hx3}
C {lab_pin.sym} 800 2650 0 0 {name=lab262 lab=vss}
C {capa.sym} 950 2620 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 2590 0 0 {name=lab263 lab=hold}
C {lab_pin.sym} 950 2650 0 0 {name=lab264 lab=vss}
C {capa.sym} 1100 2620 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 2590 0 0 {name=lab265 lab=gx1}
C {lab_pin.sym} 1100 2650 0 0 {name=lab266 lab=vss}
C {capa.sym} 1250 2620 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 2590 0 0 {name=lab267 lab=gx}
C {lab_pin.sym} 1250 2650 0 0 {name=lab268 lab=vss}
C {capa.sym} 1400 2620 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 2590 0 0 {name=lab269 lab=gy}
C {lab_pin.sym} 1400 2650 0 0 {name=lab270 lab=vss}
C {capa.sym} 1550 2620 0 0 {name=C10 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 2590 0 0 {name=lab271 lab=gx2}
C {lab_pin.sym} 1550 2650 0 0 {name=lab272 lab=vss}
C {capa.sym} 200 2770 0 0 {name=C11 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 2740 0 0 {name=lab273 lab=gx3}
C {lab_pin.sym} 200 2800 0 0 {name=lab274 lab=vss}
C {capa.sym} 350 2770 0 0 {name=C12 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 2740 0 0 {name=lab275 lab=h1b}
C {lab_pin.sym} 350 2800 0 0 {name=lab276 lab=vss}
C {capa.sym} 500 2770 0 0 {name=C13 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 2740 0 0 {name=lab277 lab=kx1}
C {lab_pin.sym} 500 2800 0 0 {name=lab278 lab=vss}
C {capa.sym} 650 2770 0 0 {name=C14 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 2740 0 0 {name=lab279 lab=kx}
C {lab_pin.sym} 650 2800 0 0 {name=lab280 lab=vss}
C {capa.sym} 800 2770 0 0 {name=C15 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 2740 0 0 {name=lab281 lab=ky}
C {lab_pin.sym} 800 2800 0 0 {name=lab282 lab=vss}
C {capa.sym} 950 2770 0 0 {name=C16 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 2740 0 0 {name=lab283 lab=kx2}
C {lab_pin.sym} 950 2800 0 0 {name=lab284 lab=vss}
C {capa.sym} 1100 2770 0 0 {name=C17 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 2740 0 0 {name=lab285 lab=kx3}
C {lab_pin.sym} 1100 2800 0 0 {name=lab286 lab=vss}
C {capa.sym} 1250 2770 0 0 {name=C18 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 2740 0 0 {name=lab287 lab=open}
C {lab_pin.sym} 1250 2800 0 0 {name=lab288 lab=vss}
C {capa.sym} 1400 2770 0 0 {name=C19 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 2740 0 0 {name=lab289 lab=a}
C {lab_pin.sym} 1400 2800 0 0 {name=lab290 lab=vss}
C {capa.sym} 1550 2770 0 0 {name=C20 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 2740 0 0 {name=lab291 lab=b}
C {lab_pin.sym} 1550 2800 0 0 {name=lab292 lab=vss}
C {capa.sym} 200 2920 0 0 {name=C21 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 2890 0 0 {name=lab293 lab=m}
C {lab_pin.sym} 200 2950 0 0 {name=lab294 lab=vss}
C {capa.sym} 350 2920 0 0 {name=C22 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 2890 0 0 {name=lab295 lab=mb}
C {lab_pin.sym} 350 2950 0 0 {name=lab296 lab=vss}
C {capa.sym} 500 2920 0 0 {name=C23 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 2890 0 0 {name=lab297 lab=out}
C {lab_pin.sym} 500 2950 0 0 {name=lab298 lab=vss}
C {capa.sym} 650 2920 0 0 {name=C24 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 2890 0 0 {name=lab299 lab=ng}
C {lab_pin.sym} 650 2950 0 0 {name=lab300 lab=vss}
C {capa.sym} 800 2920 0 0 {name=C25 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 2890 0 0 {name=lab301 lab=holdb}
C {lab_pin.sym} 800 2950 0 0 {name=lab302 lab=vss}
C {capa.sym} 950 2920 0 0 {name=C26 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 2890 0 0 {name=lab303 lab=d0b}
C {lab_pin.sym} 950 2950 0 0 {name=lab304 lab=vss}
C {capa.sym} 1100 2920 0 0 {name=C27 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 2890 0 0 {name=lab305 lab=d1b}
C {lab_pin.sym} 1100 2950 0 0 {name=lab306 lab=vss}
C {capa.sym} 1250 2920 0 0 {name=C28 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 2890 0 0 {name=lab307 lab=x0}
C {lab_pin.sym} 1250 2950 0 0 {name=lab308 lab=vss}
C {capa.sym} 1400 2920 0 0 {name=C29 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 2890 0 0 {name=lab309 lab=x1}
C {lab_pin.sym} 1400 2950 0 0 {name=lab310 lab=vss}
C {capa.sym} 1550 2920 0 0 {name=C30 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1550 2890 0 0 {name=lab311 lab=cx}
C {lab_pin.sym} 1550 2950 0 0 {name=lab312 lab=vss}
C {capa.sym} 200 3070 0 0 {name=C31 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 3040 0 0 {name=lab313 lab=same}
C {lab_pin.sym} 200 3100 0 0 {name=lab314 lab=vss}
