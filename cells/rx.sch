v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=pin1 lab=in}
C {opin.sym} -200 40 0 0 {name=pin2 lab=out}
C {iopin.sym} -200 80 0 0 {name=pin3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=pin4 lab=vss}
C {pfet.sym} 200 100 0 0 {name=p1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=x}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {4 fins: sharpens the source edge, 3.5 ps off the fixed path at ss} 260 140 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=n1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=x}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=in}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vss}
T {4 fins: sharpens the source edge, 3.5 ps off the fixed path at ss} 660 140 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=p2 model=pmos_lvt nfin=8}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=out}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=x}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vdd}
T {8 fins: drives the first coarse cell and band buffer 0} 1060 140 0 0 0.2 0.2 {}
C {nfet.sym} 1400 100 0 0 {name=n2 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=out}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=x}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vss}
T {8 fins: drives the first coarse cell and band buffer 0} 1460 140 0 0 0.2 0.2 {}
C {capa.sym} 200 420 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 390 0 0 {name=lab17 lab=x}
C {lab_pin.sym} 200 450 0 0 {name=lab18 lab=vss}
C {capa.sym} 350 420 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 390 0 0 {name=lab19 lab=out}
C {lab_pin.sym} 350 450 0 0 {name=lab20 lab=vss}
