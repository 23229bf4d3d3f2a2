v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=pin1 lab=in}
C {opin.sym} -200 40 0 0 {name=pin2 lab=ref_alive}
C {iopin.sym} -200 80 0 0 {name=pin3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=pin4 lab=vss}
C {pfet.sym} 200 100 0 0 {name=pi model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 70 0 0 {name=lab1 lab=refb}
C {lab_pin.sym} 180 100 0 0 {name=lab2 lab=in}
C {lab_pin.sym} 220 130 0 0 {name=lab3 lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=lab4 lab=vdd}
T {1 fin: the least load on rx's output} 260 140 0 0 0.2 0.2 {}
C {nfet.sym} 600 100 0 0 {name=ni model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 70 0 0 {name=lab5 lab=refb}
C {lab_pin.sym} 580 100 0 0 {name=lab6 lab=in}
C {lab_pin.sym} 620 130 0 0 {name=lab7 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=lab8 lab=vss}
T {1 fin: the least load on rx's output} 660 140 0 0 0.2 0.2 {}
C {pfet.sym} 1000 100 0 0 {name=pd1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 70 0 0 {name=lab9 lab=d1}
C {lab_pin.sym} 980 100 0 0 {name=lab10 lab=refb}
C {lab_pin.sym} 1020 130 0 0 {name=lab11 lab=vdd}
C {lab_pin.sym} 1020 100 0 0 {name=lab12 lab=vdd}
T {1 fin: three stages set the reset pulse} 1060 140 0 0 0.2 0.2 {}
C {nfet.sym} 1400 100 0 0 {name=nd1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 70 0 0 {name=lab13 lab=d1}
C {lab_pin.sym} 1380 100 0 0 {name=lab14 lab=refb}
C {lab_pin.sym} 1420 130 0 0 {name=lab15 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=lab16 lab=vss}
T {1 fin: three stages set the reset pulse} 1460 140 0 0 0.2 0.2 {}
C {pfet.sym} 1800 100 0 0 {name=pd2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 70 0 0 {name=lab17 lab=d2}
C {lab_pin.sym} 1780 100 0 0 {name=lab18 lab=d1}
C {lab_pin.sym} 1820 130 0 0 {name=lab19 lab=vdd}
C {lab_pin.sym} 1820 100 0 0 {name=lab20 lab=vdd}
T {1 fin: three stages set the reset pulse} 1860 140 0 0 0.2 0.2 {}
C {nfet.sym} 2200 100 0 0 {name=nd2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 70 0 0 {name=lab21 lab=d2}
C {lab_pin.sym} 2180 100 0 0 {name=lab22 lab=d1}
C {lab_pin.sym} 2220 130 0 0 {name=lab23 lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=lab24 lab=vss}
T {1 fin: three stages set the reset pulse} 2260 140 0 0 0.2 0.2 {}
C {pfet.sym} 200 340 0 0 {name=pd3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 310 0 0 {name=lab25 lab=d3}
C {lab_pin.sym} 180 340 0 0 {name=lab26 lab=d2}
C {lab_pin.sym} 220 370 0 0 {name=lab27 lab=vdd}
C {lab_pin.sym} 220 340 0 0 {name=lab28 lab=vdd}
T {1 fin: three stages set the reset pulse} 260 380 0 0 0.2 0.2 {}
C {nfet.sym} 600 340 0 0 {name=nd3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 310 0 0 {name=lab29 lab=d3}
C {lab_pin.sym} 580 340 0 0 {name=lab30 lab=d2}
C {lab_pin.sym} 620 370 0 0 {name=lab31 lab=vss}
C {lab_pin.sym} 620 340 0 0 {name=lab32 lab=vss}
T {1 fin: three stages set the reset pulse} 660 380 0 0 0.2 0.2 {}
C {nfet.sym} 1000 340 0 0 {name=nr1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 310 0 0 {name=lab33 lab=hold}
C {lab_pin.sym} 980 340 0 0 {name=lab34 lab=refb}
C {lab_pin.sym} 1020 370 0 0 {name=lab35 lab=r}
C {lab_pin.sym} 1020 340 0 0 {name=lab36 lab=vss}
T {4 fins: empties hold within two reference cycles of a restart} 1060 380 0 0 0.2 0.2 {}
C {nfet.sym} 1400 340 0 0 {name=nr2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 310 0 0 {name=lab37 lab=r}
C {lab_pin.sym} 1380 340 0 0 {name=lab38 lab=d3}
C {lab_pin.sym} 1420 370 0 0 {name=lab39 lab=vss}
C {lab_pin.sym} 1420 340 0 0 {name=lab40 lab=vss}
T {4 fins: empties hold within two reference cycles of a restart} 1460 380 0 0 0.2 0.2 {}
C {pfet.sym} 1800 340 0 0 {name=pb model=pmos_sram nfin=16}
C {lab_pin.sym} 1820 310 0 0 {name=lab41 lab=bias}
C {lab_pin.sym} 1780 340 0 0 {name=lab42 lab=bias}
C {lab_pin.sym} 1820 370 0 0 {name=lab43 lab=vdd}
C {lab_pin.sym} 1820 340 0 0 {name=lab44 lab=vdd}
T {16 fins, sram: holds the bias just above threshold} 1860 380 0 0 0.2 0.2 {}
C {nfet.sym} 2200 340 0 0 {name=nb1 model=nmos_sram nfin=1}
C {lab_pin.sym} 2220 310 0 0 {name=lab45 lab=bias}
C {lab_pin.sym} 2180 340 0 0 {name=lab46 lab=vdd}
C {lab_pin.sym} 2220 370 0 0 {name=lab47 lab=m1}
C {lab_pin.sym} 2220 340 0 0 {name=lab48 lab=vss}
T {5 in series, sram: bias current of a few uA} 2260 380 0 0 0.2 0.2 {}
C {nfet.sym} 200 580 0 0 {name=nb2 model=nmos_sram nfin=1}
C {lab_pin.sym} 220 550 0 0 {name=lab49 lab=m1}
C {lab_pin.sym} 180 580 0 0 {name=lab50 lab=vdd}
C {lab_pin.sym} 220 610 0 0 {name=lab51 lab=m2}
C {lab_pin.sym} 220 580 0 0 {name=lab52 lab=vss}
T {5 in series, sram: bias current of a few uA} 260 620 0 0 0.2 0.2 {}
C {nfet.sym} 600 580 0 0 {name=nb3 model=nmos_sram nfin=1}
C {lab_pin.sym} 620 550 0 0 {name=lab53 lab=m2}
C {lab_pin.sym} 580 580 0 0 {name=lab54 lab=vdd}
C {lab_pin.sym} 620 610 0 0 {name=lab55 lab=m3}
C {lab_pin.sym} 620 580 0 0 {name=lab56 lab=vss}
T {5 in series, sram: bias current of a few uA} 660 620 0 0 0.2 0.2 {}
C {nfet.sym} 1000 580 0 0 {name=nb4 model=nmos_sram nfin=1}
C {lab_pin.sym} 1020 550 0 0 {name=lab57 lab=m3}
C {lab_pin.sym} 980 580 0 0 {name=lab58 lab=vdd}
C {lab_pin.sym} 1020 610 0 0 {name=lab59 lab=m4}
C {lab_pin.sym} 1020 580 0 0 {name=lab60 lab=vss}
T {5 in series, sram: bias current of a few uA} 1060 620 0 0 0.2 0.2 {}
C {nfet.sym} 1400 580 0 0 {name=nb5 model=nmos_sram nfin=1}
C {lab_pin.sym} 1420 550 0 0 {name=lab61 lab=m4}
C {lab_pin.sym} 1380 580 0 0 {name=lab62 lab=vdd}
C {lab_pin.sym} 1420 610 0 0 {name=lab63 lab=vss}
C {lab_pin.sym} 1420 580 0 0 {name=lab64 lab=vss}
T {5 in series, sram: bias current of a few uA} 1460 620 0 0 0.2 0.2 {}
C {pfet.sym} 1800 580 0 0 {name=pl1 model=pmos_sram nfin=1}
C {lab_pin.sym} 1820 550 0 0 {name=lab65 lab=l1}
C {lab_pin.sym} 1780 580 0 0 {name=lab66 lab=bias}
C {lab_pin.sym} 1820 610 0 0 {name=lab67 lab=vdd}
C {lab_pin.sym} 1820 580 0 0 {name=lab68 lab=vdd}
T {3 in series against 16: leak near 0.1 uA} 1860 620 0 0 0.2 0.2 {}
C {pfet.sym} 2200 580 0 0 {name=pl2 model=pmos_sram nfin=1}
C {lab_pin.sym} 2220 550 0 0 {name=lab69 lab=l2}
C {lab_pin.sym} 2180 580 0 0 {name=lab70 lab=bias}
C {lab_pin.sym} 2220 610 0 0 {name=lab71 lab=l1}
C {lab_pin.sym} 2220 580 0 0 {name=lab72 lab=vdd}
T {3 in series against 16: leak near 0.1 uA} 2260 620 0 0 0.2 0.2 {}
C {pfet.sym} 200 820 0 0 {name=pl3 model=pmos_sram nfin=1}
C {lab_pin.sym} 220 790 0 0 {name=lab73 lab=hold}
C {lab_pin.sym} 180 820 0 0 {name=lab74 lab=bias}
C {lab_pin.sym} 220 850 0 0 {name=lab75 lab=l2}
C {lab_pin.sym} 220 820 0 0 {name=lab76 lab=vdd}
T {3 in series against 16: leak near 0.1 uA} 260 860 0 0 0.2 0.2 {}
C {pfet.sym} 600 820 0 0 {name=pc model=pmos_lvt nfin=64}
C {lab_pin.sym} 620 790 0 0 {name=lab77 lab=vdd}
C {lab_pin.sym} 580 820 0 0 {name=lab78 lab=hold}
C {lab_pin.sym} 620 850 0 0 {name=lab79 lab=vdd}
C {lab_pin.sym} 620 820 0 0 {name=lab80 lab=vdd}
T {64 fins: gate capacitor, about 20 ns with the leak; inverted below vdd/2} 660 860 0 0 0.2 0.2 {}
C {pfet.sym} 1000 820 0 0 {name=ps1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 790 0 0 {name=lab81 lab=x}
C {lab_pin.sym} 980 820 0 0 {name=lab82 lab=hold}
C {lab_pin.sym} 1020 850 0 0 {name=lab83 lab=vdd}
C {lab_pin.sym} 1020 820 0 0 {name=lab84 lab=vdd}
T {1 fin: Schmitt trigger on the slow hold ramp} 1060 860 0 0 0.2 0.2 {}
C {pfet.sym} 1400 820 0 0 {name=ps2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1420 790 0 0 {name=lab85 lab=s}
C {lab_pin.sym} 1380 820 0 0 {name=lab86 lab=hold}
C {lab_pin.sym} 1420 850 0 0 {name=lab87 lab=x}
C {lab_pin.sym} 1420 820 0 0 {name=lab88 lab=vdd}
T {1 fin: Schmitt trigger on the slow hold ramp} 1460 860 0 0 0.2 0.2 {}
C {nfet.sym} 1800 820 0 0 {name=ns1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1820 790 0 0 {name=lab89 lab=s}
C {lab_pin.sym} 1780 820 0 0 {name=lab90 lab=hold}
C {lab_pin.sym} 1820 850 0 0 {name=lab91 lab=y}
C {lab_pin.sym} 1820 820 0 0 {name=lab92 lab=vss}
T {1 fin: Schmitt trigger on the slow hold ramp} 1860 860 0 0 0.2 0.2 {}
C {nfet.sym} 2200 820 0 0 {name=ns2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 790 0 0 {name=lab93 lab=y}
C {lab_pin.sym} 2180 820 0 0 {name=lab94 lab=hold}
C {lab_pin.sym} 2220 850 0 0 {name=lab95 lab=vss}
C {lab_pin.sym} 2220 820 0 0 {name=lab96 lab=vss}
T {1 fin: Schmitt trigger on the slow hold ramp} 2260 860 0 0 0.2 0.2 {}
C {pfet.sym} 200 1060 0 0 {name=psf model=pmos_lvt nfin=1}
C {lab_pin.sym} 220 1030 0 0 {name=lab97 lab=vss}
C {lab_pin.sym} 180 1060 0 0 {name=lab98 lab=s}
C {lab_pin.sym} 220 1090 0 0 {name=lab99 lab=x}
C {lab_pin.sym} 220 1060 0 0 {name=lab100 lab=vdd}
T {1 fin: hysteresis feedback} 260 1100 0 0 0.2 0.2 {}
C {nfet.sym} 600 1060 0 0 {name=nsf model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 1030 0 0 {name=lab101 lab=vdd}
C {lab_pin.sym} 580 1060 0 0 {name=lab102 lab=s}
C {lab_pin.sym} 620 1090 0 0 {name=lab103 lab=y}
C {lab_pin.sym} 620 1060 0 0 {name=lab104 lab=vss}
T {1 fin: hysteresis feedback} 660 1100 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1060 0 0 {name=po1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 1030 0 0 {name=lab105 lab=sb}
C {lab_pin.sym} 980 1060 0 0 {name=lab106 lab=s}
C {lab_pin.sym} 1020 1090 0 0 {name=lab107 lab=vdd}
C {lab_pin.sym} 1020 1060 0 0 {name=lab108 lab=vdd}
T {1 fin: output drive for an asynchronous clear} 1060 1100 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1060 0 0 {name=no1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 1030 0 0 {name=lab109 lab=sb}
C {lab_pin.sym} 1380 1060 0 0 {name=lab110 lab=s}
C {lab_pin.sym} 1420 1090 0 0 {name=lab111 lab=vss}
C {lab_pin.sym} 1420 1060 0 0 {name=lab112 lab=vss}
T {1 fin: output drive for an asynchronous clear} 1460 1100 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1060 0 0 {name=po2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1820 1030 0 0 {name=lab113 lab=ref_alive}
C {lab_pin.sym} 1780 1060 0 0 {name=lab114 lab=sb}
C {lab_pin.sym} 1820 1090 0 0 {name=lab115 lab=vdd}
C {lab_pin.sym} 1820 1060 0 0 {name=lab116 lab=vdd}
T {1 fin: output drive for an asynchronous clear} 1860 1100 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1060 0 0 {name=no2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2220 1030 0 0 {name=lab117 lab=ref_alive}
C {lab_pin.sym} 2180 1060 0 0 {name=lab118 lab=sb}
C {lab_pin.sym} 2220 1090 0 0 {name=lab119 lab=vss}
C {lab_pin.sym} 2220 1060 0 0 {name=lab120 lab=vss}
T {1 fin: output drive for an asynchronous clear} 2260 1100 0 0 0.2 0.2 {}
C {capa.sym} 200 1380 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 200 1350 0 0 {name=lab121 lab=refb}
C {lab_pin.sym} 200 1410 0 0 {name=lab122 lab=vss}
C {capa.sym} 350 1380 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 350 1350 0 0 {name=lab123 lab=d1}
C {lab_pin.sym} 350 1410 0 0 {name=lab124 lab=vss}
C {capa.sym} 500 1380 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 1350 0 0 {name=lab125 lab=d2}
C {lab_pin.sym} 500 1410 0 0 {name=lab126 lab=vss}
C {capa.sym} 650 1380 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 650 1350 0 0 {name=lab127 lab=d3}
C {lab_pin.sym} 650 1410 0 0 {name=lab128 lab=vss}
C {capa.sym} 800 1380 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 800 1350 0 0 {name=lab129 lab=hold}
C {lab_pin.sym} 800 1410 0 0 {name=lab130 lab=vss}
C {capa.sym} 950 1380 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 950 1350 0 0 {name=lab131 lab=bias}
C {lab_pin.sym} 950 1410 0 0 {name=lab132 lab=vss}
C {capa.sym} 1100 1380 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 1350 0 0 {name=lab133 lab=s}
C {lab_pin.sym} 1100 1410 0 0 {name=lab134 lab=vss}
C {capa.sym} 1250 1380 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1250 1350 0 0 {name=lab135 lab=sb}
C {lab_pin.sym} 1250 1410 0 0 {name=lab136 lab=vss}
C {capa.sym} 1400 1380 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1400 1350 0 0 {name=lab137 lab=ref_alive}
C {lab_pin.sym} 1400 1410 0 0 {name=lab138 lab=vss}
