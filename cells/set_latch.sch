v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=pin1 lab=d}
C {ipin.sym} -200 40 0 0 {name=pin2 lab=clk}
C {ipin.sym} -200 80 0 0 {name=pin3 lab=clkb}
C {ipin.sym} -200 120 0 0 {name=pin4 lab=rstb}
C {opin.sym} -200 160 0 0 {name=pin5 lab=q}
C {opin.sym} -200 200 0 0 {name=pin6 lab=qb}
C {iopin.sym} -200 240 0 0 {name=pin7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=pin8 lab=vss}
C {nfet.sym} 200 100 0 0 {name=n1 model=nmos_lvt nfin=3}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=s}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=clk}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=d}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vss}
T {3 fins: overdrives the keeper early in the window} 260 140 0 0 0.2 0.2 {}
C {pfet.sym} 600 100 0 0 {name=p1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=s}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=clkb}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=d}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vdd}
T {3 fins: overdrives the keeper early in the window} 660 140 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=p2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=qb}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=s}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vdd}
T {4 fins: drives a row enable} 1060 140 0 0 0.2 0.2 {}
C {nfet.sym} 1400 100 0 0 {name=n2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=qb}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=s}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vss}
T {4 fins: drives a row enable} 1460 140 0 0 0.2 0.2 {}
C {pfet.sym} 1800 100 0 0 {name=p3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1820 70 0 0 {name=lab17 lab=q}
C {lab_pin.sym} 1780 100 0 0 {name=lab18 lab=qb}
C {lab_pin.sym} 1820 130 0 0 {name=lab19 lab=vdd}
C {lab_pin.sym} 1820 100 0 0 {name=lab20 lab=vdd}
T {4 fins: drives a row enable and a column latch clock} 1860 140 0 0 0.2 0.2 {}
C {nfet.sym} 2200 100 0 0 {name=n3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 70 0 0 {name=lab21 lab=q}
C {lab_pin.sym} 2180 100 0 0 {name=lab22 lab=qb}
C {lab_pin.sym} 2220 130 0 0 {name=lab23 lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=lab24 lab=vss}
T {4 fins: drives a row enable and a column latch clock} 2260 140 0 0 0.2 0.2 {}
C {pfet.sym} 200 320 0 0 {name=p4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 290 0 0 {name=lab25 lab=s}
C {lab_pin.sym} 180 320 0 0 {name=lab26 lab=qb}
C {lab_pin.sym} 220 350 0 0 {name=lab27 lab=vdd}
C {lab_pin.sym} 220 320 0 0 {name=lab28 lab=vdd}
T {1 fin: weak keeper} 260 360 0 0 0.2 0.2 {}
C {pfet.sym} 600 320 0 0 {name=p5 model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 290 0 0 {name=lab29 lab=s}
C {lab_pin.sym} 580 320 0 0 {name=lab30 lab=rstb}
C {lab_pin.sym} 620 350 0 0 {name=lab31 lab=vdd}
C {lab_pin.sym} 620 320 0 0 {name=lab32 lab=vdd}
T {2 fins: reset sets the storage node without a clock} 660 360 0 0 0.2 0.2 {}
C {nfet.sym} 1000 320 0 0 {name=n4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 290 0 0 {name=lab33 lab=s}
C {lab_pin.sym} 980 320 0 0 {name=lab34 lab=qb}
C {lab_pin.sym} 1020 350 0 0 {name=lab35 lab=x}
C {lab_pin.sym} 1020 320 0 0 {name=lab36 lab=vss}
T {1 fin: weak keeper, cut off in reset} 1060 360 0 0 0.2 0.2 {}
C {nfet.sym} 1400 320 0 0 {name=n5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 290 0 0 {name=lab37 lab=x}
C {lab_pin.sym} 1380 320 0 0 {name=lab38 lab=rstb}
C {lab_pin.sym} 1420 350 0 0 {name=lab39 lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=lab40 lab=vss}
T {1 fin: weak keeper, cut off in reset} 1460 360 0 0 0.2 0.2 {}
C {capa.sym} 200 640 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 610 0 0 {name=lab41 lab=s}
C {lab_pin.sym} 200 670 0 0 {name=lab42 lab=vss}
C {capa.sym} 350 640 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 610 0 0 {name=lab43 lab=x}
C {lab_pin.sym} 350 670 0 0 {name=lab44 lab=vss}
C {capa.sym} 500 640 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 610 0 0 {name=lab45 lab=qb}
C {lab_pin.sym} 500 670 0 0 {name=lab46 lab=vss}
C {capa.sym} 650 640 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 610 0 0 {name=lab47 lab=q}
C {lab_pin.sym} 650 670 0 0 {name=lab48 lab=vss}
