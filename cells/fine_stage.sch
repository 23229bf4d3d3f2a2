v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=pin1 lab=in}
C {opin.sym} -200 40 0 0 {name=pin2 lab=out}
C {ipin.sym} -200 80 0 0 {name=pin3 lab=t0}
C {ipin.sym} -200 120 0 0 {name=pin4 lab=t1}
C {ipin.sym} -200 160 0 0 {name=pin5 lab=t2}
C {ipin.sym} -200 200 0 0 {name=pin6 lab=t3}
C {ipin.sym} -200 240 0 0 {name=pin7 lab=t4}
C {ipin.sym} -200 280 0 0 {name=pin8 lab=t5}
C {ipin.sym} -200 320 0 0 {name=pin9 lab=t6}
C {ipin.sym} -200 360 0 0 {name=pin10 lab=b0}
C {ipin.sym} -200 400 0 0 {name=pin11 lab=b1}
C {ipin.sym} -200 440 0 0 {name=pin12 lab=b2}
C {iopin.sym} -200 480 0 0 {name=pin13 lab=vdd}
C {iopin.sym} -200 520 0 0 {name=pin14 lab=vss}
C {pfet.sym} 200 100 0 0 {name=p1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=n1}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {3 fins: sets the step on n1} 260 140 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=n1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=n1}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=in}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vss}
T {2 fins: sets the step on n1} 660 140 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=p2 model=pmos_lvt nfin=3}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=out}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=n1}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vdd}
T {3 fins: sets the step on out} 1060 140 0 0 0.2 0.2 {}
C {nfet.sym} 1400 100 0 0 {name=n2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=out}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=n1}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vss}
T {2 fins: sets the step on out} 1460 140 0 0 0.2 0.2 {}
C {pfet.sym} 1800 100 0 0 {name=lt01 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1820 70 0 0 {name=lab17 lab=t0}
C {lab_pin.sym} 1780 100 0 0 {name=lab18 lab=n1}
C {lab_pin.sym} 1820 130 0 0 {name=lab19 lab=t0}
C {lab_pin.sym} 1820 100 0 0 {name=lab20 lab=vdd}
T {8 fins: thermometer segment} 1860 140 0 0 0.2 0.2 {}
C {pfet.sym} 2200 100 0 0 {name=lt02 model=pmos_slvt nfin=8}
C {lab_pin.sym} 2220 70 0 0 {name=lab21 lab=t0}
C {lab_pin.sym} 2180 100 0 0 {name=lab22 lab=out}
C {lab_pin.sym} 2220 130 0 0 {name=lab23 lab=t0}
C {lab_pin.sym} 2220 100 0 0 {name=lab24 lab=vdd}
T {8 fins: thermometer segment} 2260 140 0 0 0.2 0.2 {}
C {pfet.sym} 200 320 0 0 {name=lt11 model=pmos_slvt nfin=8}
C {lab_pin.sym} 220 290 0 0 {name=lab25 lab=t1}
C {lab_pin.sym} 180 320 0 0 {name=lab26 lab=n1}
C {lab_pin.sym} 220 350 0 0 {name=lab27 lab=t1}
C {lab_pin.sym} 220 320 0 0 {name=lab28 lab=vdd}
T {8 fins: thermometer segment} 260 360 0 0 0.2 0.2 {}
C {pfet.sym} 600 320 0 0 {name=lt12 model=pmos_slvt nfin=8}
C {lab_pin.sym} 620 290 0 0 {name=lab29 lab=t1}
C {lab_pin.sym} 580 320 0 0 {name=lab30 lab=out}
C {lab_pin.sym} 620 350 0 0 {name=lab31 lab=t1}
C {lab_pin.sym} 620 320 0 0 {name=lab32 lab=vdd}
T {8 fins: thermometer segment} 660 360 0 0 0.2 0.2 {}
C {pfet.sym} 1000 320 0 0 {name=lt21 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1020 290 0 0 {name=lab33 lab=t2}
C {lab_pin.sym} 980 320 0 0 {name=lab34 lab=n1}
C {lab_pin.sym} 1020 350 0 0 {name=lab35 lab=t2}
C {lab_pin.sym} 1020 320 0 0 {name=lab36 lab=vdd}
T {8 fins: thermometer segment} 1060 360 0 0 0.2 0.2 {}
C {pfet.sym} 1400 320 0 0 {name=lt22 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1420 290 0 0 {name=lab37 lab=t2}
C {lab_pin.sym} 1380 320 0 0 {name=lab38 lab=out}
C {lab_pin.sym} 1420 350 0 0 {name=lab39 lab=t2}
C {lab_pin.sym} 1420 320 0 0 {name=lab40 lab=vdd}
T {8 fins: thermometer segment} 1460 360 0 0 0.2 0.2 {}
C {pfet.sym} 1800 320 0 0 {name=lt31 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1820 290 0 0 {name=lab41 lab=t3}
C {lab_pin.sym} 1780 320 0 0 {name=lab42 lab=n1}
C {lab_pin.sym} 1820 350 0 0 {name=lab43 lab=t3}
C {lab_pin.sym} 1820 320 0 0 {name=lab44 lab=vdd}
T {8 fins: thermometer segment} 1860 360 0 0 0.2 0.2 {}
C {pfet.sym} 2200 320 0 0 {name=lt32 model=pmos_slvt nfin=8}
C {lab_pin.sym} 2220 290 0 0 {name=lab45 lab=t3}
C {lab_pin.sym} 2180 320 0 0 {name=lab46 lab=out}
C {lab_pin.sym} 2220 350 0 0 {name=lab47 lab=t3}
C {lab_pin.sym} 2220 320 0 0 {name=lab48 lab=vdd}
T {8 fins: thermometer segment} 2260 360 0 0 0.2 0.2 {}
C {pfet.sym} 200 540 0 0 {name=lt41 model=pmos_slvt nfin=8}
C {lab_pin.sym} 220 510 0 0 {name=lab49 lab=t4}
C {lab_pin.sym} 180 540 0 0 {name=lab50 lab=n1}
C {lab_pin.sym} 220 570 0 0 {name=lab51 lab=t4}
C {lab_pin.sym} 220 540 0 0 {name=lab52 lab=vdd}
T {8 fins: thermometer segment} 260 580 0 0 0.2 0.2 {}
C {pfet.sym} 600 540 0 0 {name=lt42 model=pmos_slvt nfin=8}
C {lab_pin.sym} 620 510 0 0 {name=lab53 lab=t4}
C {lab_pin.sym} 580 540 0 0 {name=lab54 lab=out}
C {lab_pin.sym} 620 570 0 0 {name=lab55 lab=t4}
C {lab_pin.sym} 620 540 0 0 {name=lab56 lab=vdd}
T {8 fins: thermometer segment} 660 580 0 0 0.2 0.2 {}
C {pfet.sym} 1000 540 0 0 {name=lt51 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1020 510 0 0 {name=lab57 lab=t5}
C {lab_pin.sym} 980 540 0 0 {name=lab58 lab=n1}
C {lab_pin.sym} 1020 570 0 0 {name=lab59 lab=t5}
C {lab_pin.sym} 1020 540 0 0 {name=lab60 lab=vdd}
T {8 fins: thermometer segment} 1060 580 0 0 0.2 0.2 {}
C {pfet.sym} 1400 540 0 0 {name=lt52 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1420 510 0 0 {name=lab61 lab=t5}
C {lab_pin.sym} 1380 540 0 0 {name=lab62 lab=out}
C {lab_pin.sym} 1420 570 0 0 {name=lab63 lab=t5}
C {lab_pin.sym} 1420 540 0 0 {name=lab64 lab=vdd}
T {8 fins: thermometer segment} 1460 580 0 0 0.2 0.2 {}
C {pfet.sym} 1800 540 0 0 {name=lt61 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1820 510 0 0 {name=lab65 lab=t6}
C {lab_pin.sym} 1780 540 0 0 {name=lab66 lab=n1}
C {lab_pin.sym} 1820 570 0 0 {name=lab67 lab=t6}
C {lab_pin.sym} 1820 540 0 0 {name=lab68 lab=vdd}
T {8 fins: thermometer segment} 1860 580 0 0 0.2 0.2 {}
C {pfet.sym} 2200 540 0 0 {name=lt62 model=pmos_slvt nfin=8}
C {lab_pin.sym} 2220 510 0 0 {name=lab69 lab=t6}
C {lab_pin.sym} 2180 540 0 0 {name=lab70 lab=out}
C {lab_pin.sym} 2220 570 0 0 {name=lab71 lab=t6}
C {lab_pin.sym} 2220 540 0 0 {name=lab72 lab=vdd}
T {8 fins: thermometer segment} 2260 580 0 0 0.2 0.2 {}
C {pfet.sym} 200 760 0 0 {name=lb01 model=pmos_slvt nfin=1}
C {lab_pin.sym} 220 730 0 0 {name=lab73 lab=b0}
C {lab_pin.sym} 180 760 0 0 {name=lab74 lab=n1}
C {lab_pin.sym} 220 790 0 0 {name=lab75 lab=b0}
C {lab_pin.sym} 220 760 0 0 {name=lab76 lab=vdd}
T {1 fin: binary weight 1} 260 800 0 0 0.2 0.2 {}
C {pfet.sym} 600 760 0 0 {name=lb02 model=pmos_slvt nfin=1}
C {lab_pin.sym} 620 730 0 0 {name=lab77 lab=b0}
C {lab_pin.sym} 580 760 0 0 {name=lab78 lab=out}
C {lab_pin.sym} 620 790 0 0 {name=lab79 lab=b0}
C {lab_pin.sym} 620 760 0 0 {name=lab80 lab=vdd}
T {1 fin: binary weight 1} 660 800 0 0 0.2 0.2 {}
C {pfet.sym} 1000 760 0 0 {name=lb11 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1020 730 0 0 {name=lab81 lab=b1}
C {lab_pin.sym} 980 760 0 0 {name=lab82 lab=n1}
C {lab_pin.sym} 1020 790 0 0 {name=lab83 lab=b1}
C {lab_pin.sym} 1020 760 0 0 {name=lab84 lab=vdd}
T {2 fins: binary weight 2} 1060 800 0 0 0.2 0.2 {}
C {pfet.sym} 1400 760 0 0 {name=lb12 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1420 730 0 0 {name=lab85 lab=b1}
C {lab_pin.sym} 1380 760 0 0 {name=lab86 lab=out}
C {lab_pin.sym} 1420 790 0 0 {name=lab87 lab=b1}
C {lab_pin.sym} 1420 760 0 0 {name=lab88 lab=vdd}
T {2 fins: binary weight 2} 1460 800 0 0 0.2 0.2 {}
C {pfet.sym} 1800 760 0 0 {name=lb21 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1820 730 0 0 {name=lab89 lab=b2}
C {lab_pin.sym} 1780 760 0 0 {name=lab90 lab=n1}
C {lab_pin.sym} 1820 790 0 0 {name=lab91 lab=b2}
C {lab_pin.sym} 1820 760 0 0 {name=lab92 lab=vdd}
T {4 fins: binary weight 4} 1860 800 0 0 0.2 0.2 {}
C {pfet.sym} 2200 760 0 0 {name=lb22 model=pmos_slvt nfin=4}
C {lab_pin.sym} 2220 730 0 0 {name=lab93 lab=b2}
C {lab_pin.sym} 2180 760 0 0 {name=lab94 lab=out}
C {lab_pin.sym} 2220 790 0 0 {name=lab95 lab=b2}
C {lab_pin.sym} 2220 760 0 0 {name=lab96 lab=vdd}
T {4 fins: binary weight 4} 2260 800 0 0 0.2 0.2 {}
C {capa.sym} 200 1080 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 1050 0 0 {name=lab97 lab=n1}
C {lab_pin.sym} 200 1110 0 0 {name=lab98 lab=vss}
C {capa.sym} 350 1080 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 1050 0 0 {name=lab99 lab=out}
C {lab_pin.sym} 350 1110 0 0 {name=lab100 lab=vss}
