v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 50 0 0 {name=p2 lab=clk}
C {opin.sym} -200 100 0 0 {name=p3 lab=q}
C {iopin.sym} -200 150 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
C {pfet.sym} 100 100 0 0 {name=1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=s1}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {2 fins: short aperture at the line edges} 40 160 0 0 0.2 0.2 {}
C {pfet.sym} 400 100 0 0 {name=2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=x}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vdd}
T {2 fins: short aperture at the line edges} 340 160 0 0 0.2 0.2 {}
C {nfet.sym} 700 100 0 0 {name=3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=x}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 720 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l12 lab=vss}
T {2 fins: short aperture at the line edges} 640 160 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=y}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1020 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=l16 lab=vdd}
T {2 fins: short aperture at the line edges} 940 160 0 0 0.2 0.2 {}
C {nfet.sym} 1300 100 0 0 {name=5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 70 0 0 {name=l17 lab=y}
C {lab_pin.sym} 1280 100 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1320 130 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 1320 100 0 0 {name=l20 lab=vss}
T {2 fins: short aperture at the line edges} 1240 160 0 0 0.2 0.2 {}
C {nfet.sym} 1600 100 0 0 {name=6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 70 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 1580 100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1620 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l24 lab=vss}
T {2 fins: short aperture at the line edges} 1540 160 0 0 0.2 0.2 {}
C {pfet.sym} 1900 100 0 0 {name=7 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1920 70 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 1880 100 0 0 {name=l26 lab=y}
C {lab_pin.sym} 1920 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1920 100 0 0 {name=l28 lab=vdd}
T {2 fins: short aperture at the line edges} 1840 160 0 0 0.2 0.2 {}
C {nfet.sym} 2200 100 0 0 {name=8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 2220 70 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 2180 100 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2220 130 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 2220 100 0 0 {name=l32 lab=vss}
T {2 fins: clk device next to qb, so qb is cut from s3 while clk is low} 2140 160 0 0 0.2 0.2 {}
C {nfet.sym} 100 400 0 0 {name=9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 120 370 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=y}
C {lab_pin.sym} 120 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l36 lab=vss}
T {2 fins: short aperture at the line edges, and it holds s3 low while clk is low} 40 460 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=10 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=q}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
T {1 fin: drives one logic input} 340 460 0 0 0.2 0.2 {}
C {nfet.sym} 700 400 0 0 {name=11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 720 370 0 0 {name=l41 lab=q}
C {lab_pin.sym} 680 400 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 720 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l44 lab=vss}
T {1 fin: drives one logic input} 640 460 0 0 0.2 0.2 {}
C {capa.sym} 100 800 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 100 770 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 100 830 0 0 {name=l46 lab=vss}
C {capa.sym} 250 800 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 250 770 0 0 {name=l47 lab=x}
C {lab_pin.sym} 250 830 0 0 {name=l48 lab=vss}
C {capa.sym} 400 800 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 400 770 0 0 {name=l49 lab=y}
C {lab_pin.sym} 400 830 0 0 {name=l50 lab=vss}
C {capa.sym} 550 800 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 550 770 0 0 {name=l51 lab=s2}
C {lab_pin.sym} 550 830 0 0 {name=l52 lab=vss}
C {capa.sym} 700 800 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 700 770 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 700 830 0 0 {name=l54 lab=vss}
C {capa.sym} 850 800 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 850 770 0 0 {name=l55 lab=s3}
C {lab_pin.sym} 850 830 0 0 {name=l56 lab=vss}
C {capa.sym} 1000 800 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1000 770 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1000 830 0 0 {name=l58 lab=vss}
C {pfet.sym} 1000 400 0 0 {name=12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 370 0 0 {name=l59 lab=ckb}
C {lab_pin.sym} 980 400 0 0 {name=l60 lab=clk}
C {lab_pin.sym} 1020 430 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l62 lab=vdd}
T {1 fin: local clk inverter for the keeper, its load matched by the mirror flop} 940 460 0 0 0.2 0.2 {}
C {nfet.sym} 1300 400 0 0 {name=13 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1320 370 0 0 {name=l63 lab=ckb}
C {lab_pin.sym} 1280 400 0 0 {name=l64 lab=clk}
C {lab_pin.sym} 1320 430 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l66 lab=vss}
T {1 fin: local clk inverter for the keeper, its load matched by the mirror flop} 1240 460 0 0 0.2 0.2 {}
C {pfet.sym} 1600 400 0 0 {name=14 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 370 0 0 {name=l67 lab=k1}
C {lab_pin.sym} 1580 400 0 0 {name=l68 lab=q}
C {lab_pin.sym} 1620 430 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l70 lab=vdd}
T {1 fin: keeper, off while clk is high so the decision never fights it} 1540 460 0 0 0.2 0.2 {}
C {pfet.sym} 1900 400 0 0 {name=15 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1920 370 0 0 {name=l71 lab=qb}
C {lab_pin.sym} 1880 400 0 0 {name=l72 lab=clk}
C {lab_pin.sym} 1920 430 0 0 {name=l73 lab=k1}
C {lab_pin.sym} 1920 400 0 0 {name=l74 lab=vdd}
T {1 fin: keeper, off while clk is high so the decision never fights it} 1840 460 0 0 0.2 0.2 {}
C {nfet.sym} 2200 400 0 0 {name=16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 370 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 2180 400 0 0 {name=l76 lab=ckb}
C {lab_pin.sym} 2220 430 0 0 {name=l77 lab=k2}
C {lab_pin.sym} 2220 400 0 0 {name=l78 lab=vss}
T {1 fin: keeper, off while clk is high so the decision never fights it} 2140 460 0 0 0.2 0.2 {}
C {nfet.sym} 100 600 0 0 {name=17 model=nmos_lvt nfin=1}
C {lab_pin.sym} 120 570 0 0 {name=l79 lab=k2}
C {lab_pin.sym} 80 600 0 0 {name=l80 lab=q}
C {lab_pin.sym} 120 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l82 lab=vss}
T {1 fin: keeper, off while clk is high so the decision never fights it} 40 660 0 0 0.2 0.2 {}
C {capa.sym} 1150 800 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1150 770 0 0 {name=l83 lab=k1}
C {lab_pin.sym} 1150 830 0 0 {name=l84 lab=vss}
C {capa.sym} 1300 800 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1300 770 0 0 {name=l85 lab=k2}
C {lab_pin.sym} 1300 830 0 0 {name=l86 lab=vss}
C {capa.sym} 1450 800 0 0 {name=C10 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1450 770 0 0 {name=l87 lab=ckb}
C {lab_pin.sym} 1450 830 0 0 {name=l88 lab=vss}
