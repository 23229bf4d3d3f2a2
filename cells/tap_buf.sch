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
C {pfet.sym} 200 100 0 0 {name=p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=out}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {2 fins: loads a coarse node like the next cell} 260 140 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=n1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=out}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=in}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vss}
T {2 fins: loads a coarse node like the next cell} 660 140 0 0 0.2 0.2 {}
C {capa.sym} 200 420 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 390 0 0 {name=lab9 lab=out}
C {lab_pin.sym} 200 450 0 0 {name=lab10 lab=vss}
