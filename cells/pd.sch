v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -200 50 0 0 {name=p2 lab=fb}
C {opin.sym} -200 100 0 0 {name=p3 lab=late}
C {iopin.sym} -200 150 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
C {pfet.sym} 100 100 0 0 {name=br1p model=pmos_lvt nfin=16}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=refb}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {16 fins: mismatch floor, a third of the pull-down} 40 160 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=br1n model=nmos_lvt nfin=52}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=refb}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=vss}
T {52 fins: low trip point, delay flat over 9 to 18 ps input edges} 340 160 0 0 0.2 0.2 {}
C {pfet.sym} 700 100 0 0 {name=br2p model=pmos_lvt nfin=16}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=dref}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=refb}
C {lab_pin.sym} 720 130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 100 0 0 {name=l12 lab=vdd}
T {16 fins: 3 sigma offset near 1.2 ps} 640 160 0 0 0.2 0.2 {}
C {nfet.sym} 1000 100 0 0 {name=br2n model=nmos_lvt nfin=16}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=dref}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=refb}
C {lab_pin.sym} 1020 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l16 lab=vss}
T {16 fins: 3 sigma offset near 1.2 ps} 940 160 0 0 0.2 0.2 {}
C {pfet.sym} 1300 100 0 0 {name=bf1p model=pmos_lvt nfin=16}
C {lab_pin.sym} 1320 70 0 0 {name=l17 lab=fbb}
C {lab_pin.sym} 1280 100 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 1320 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1320 100 0 0 {name=l20 lab=vdd}
T {16 fins: mismatch floor, a third of the pull-down} 1240 160 0 0 0.2 0.2 {}
C {nfet.sym} 1600 100 0 0 {name=bf1n model=nmos_lvt nfin=52}
C {lab_pin.sym} 1620 70 0 0 {name=l21 lab=fbb}
C {lab_pin.sym} 1580 100 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 1620 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l24 lab=vss}
T {52 fins: low trip point, delay flat over 9 to 18 ps input edges} 1540 160 0 0 0.2 0.2 {}
C {pfet.sym} 1900 100 0 0 {name=bf2p model=pmos_lvt nfin=16}
C {lab_pin.sym} 1920 70 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 1880 100 0 0 {name=l26 lab=fbb}
C {lab_pin.sym} 1920 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1920 100 0 0 {name=l28 lab=vdd}
T {16 fins: 3 sigma offset near 1.2 ps} 1840 160 0 0 0.2 0.2 {}
C {nfet.sym} 2200 100 0 0 {name=bf2n model=nmos_lvt nfin=16}
C {lab_pin.sym} 2220 70 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 2180 100 0 0 {name=l30 lab=fbb}
C {lab_pin.sym} 2220 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2220 100 0 0 {name=l32 lab=vss}
T {16 fins: 3 sigma offset near 1.2 ps} 2140 160 0 0 0.2 0.2 {}
C {pfet.sym} 100 400 0 0 {name=s1p1 model=pmos_lvt nfin=16}
C {lab_pin.sym} 120 370 0 0 {name=l33 lab=sa}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=dref}
C {lab_pin.sym} 120 430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 120 400 0 0 {name=l36 lab=vdd}
T {16 fins: 3 sigma offset near 1.2 ps} 40 460 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=s1p2 model=pmos_lvt nfin=16}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=sx}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=sa}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
T {16 fins: 3 sigma offset near 1.2 ps} 340 460 0 0 0.2 0.2 {}
C {nfet.sym} 700 400 0 0 {name=s1n model=nmos_lvt nfin=16}
C {lab_pin.sym} 720 370 0 0 {name=l41 lab=sx}
C {lab_pin.sym} 680 400 0 0 {name=l42 lab=dref}
C {lab_pin.sym} 720 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l44 lab=vss}
T {16 fins: 3 sigma offset near 1.2 ps} 640 460 0 0 0.2 0.2 {}
C {pfet.sym} 1000 400 0 0 {name=s2p model=pmos_lvt nfin=16}
C {lab_pin.sym} 1020 370 0 0 {name=l45 lab=sy}
C {lab_pin.sym} 980 400 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 1020 430 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l48 lab=vdd}
T {16 fins: 3 sigma offset near 1.2 ps} 940 460 0 0 0.2 0.2 {}
C {nfet.sym} 1300 400 0 0 {name=s2n1 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1320 370 0 0 {name=l49 lab=sy}
C {lab_pin.sym} 1280 400 0 0 {name=l50 lab=sx}
C {lab_pin.sym} 1320 430 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 1320 400 0 0 {name=l52 lab=vss}
T {16 fins: 3 sigma offset near 1.2 ps} 1240 460 0 0 0.2 0.2 {}
C {nfet.sym} 1600 400 0 0 {name=s2n2 model=nmos_lvt nfin=16}
C {lab_pin.sym} 1620 370 0 0 {name=l53 lab=sb}
C {lab_pin.sym} 1580 400 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1620 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l56 lab=vss}
T {16 fins: 3 sigma offset near 1.2 ps} 1540 460 0 0 0.2 0.2 {}
C {pfet.sym} 1900 400 0 0 {name=s3p model=pmos_lvt nfin=4}
C {lab_pin.sym} 1920 370 0 0 {name=l57 lab=sz}
C {lab_pin.sym} 1880 400 0 0 {name=l58 lab=sy}
C {lab_pin.sym} 1920 430 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1920 400 0 0 {name=l60 lab=vdd}
T {4 fins: after the decision} 1840 460 0 0 0.2 0.2 {}
C {nfet.sym} 2200 400 0 0 {name=s3n1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 370 0 0 {name=l61 lab=sz}
C {lab_pin.sym} 2180 400 0 0 {name=l62 lab=sy}
C {lab_pin.sym} 2220 430 0 0 {name=l63 lab=sc}
C {lab_pin.sym} 2220 400 0 0 {name=l64 lab=vss}
T {4 fins: after the decision} 2140 460 0 0 0.2 0.2 {}
C {nfet.sym} 100 700 0 0 {name=s3n2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 120 670 0 0 {name=l65 lab=sc}
C {lab_pin.sym} 80 700 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 120 730 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 120 700 0 0 {name=l68 lab=vss}
T {4 fins: after the decision} 40 760 0 0 0.2 0.2 {}
C {pfet.sym} 400 700 0 0 {name=sop model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 670 0 0 {name=l69 lab=smp}
C {lab_pin.sym} 380 700 0 0 {name=l70 lab=sz}
C {lab_pin.sym} 420 730 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 420 700 0 0 {name=l72 lab=vdd}
T {2 fins: drives the retime flop} 340 760 0 0 0.2 0.2 {}
C {nfet.sym} 700 700 0 0 {name=son model=nmos_lvt nfin=2}
C {lab_pin.sym} 720 670 0 0 {name=l73 lab=smp}
C {lab_pin.sym} 680 700 0 0 {name=l74 lab=sz}
C {lab_pin.sym} 720 730 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l76 lab=vss}
T {2 fins: drives the retime flop} 640 760 0 0 0.2 0.2 {}
C {pfet.sym} 1000 700 0 0 {name=cip model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 670 0 0 {name=l77 lab=ckn}
C {lab_pin.sym} 980 700 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1020 730 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 700 0 0 {name=l80 lab=vdd}
T {2 fins: retime clock, falling fb edge} 940 760 0 0 0.2 0.2 {}
C {nfet.sym} 1300 700 0 0 {name=cin model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 670 0 0 {name=l81 lab=ckn}
C {lab_pin.sym} 1280 700 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 1320 730 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1320 700 0 0 {name=l84 lab=vss}
T {2 fins: retime clock, falling fb edge} 1240 760 0 0 0.2 0.2 {}
C {pfet.sym} 1600 700 0 0 {name=t1p1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1620 670 0 0 {name=l85 lab=ta}
C {lab_pin.sym} 1580 700 0 0 {name=l86 lab=smp}
C {lab_pin.sym} 1620 730 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1620 700 0 0 {name=l88 lab=vdd}
T {2 fins: retime, offset-free} 1540 760 0 0 0.2 0.2 {}
C {pfet.sym} 1900 700 0 0 {name=t1p2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1920 670 0 0 {name=l89 lab=tx}
C {lab_pin.sym} 1880 700 0 0 {name=l90 lab=ckn}
C {lab_pin.sym} 1920 730 0 0 {name=l91 lab=ta}
C {lab_pin.sym} 1920 700 0 0 {name=l92 lab=vdd}
T {2 fins: retime, offset-free} 1840 760 0 0 0.2 0.2 {}
C {nfet.sym} 2200 700 0 0 {name=t1n model=nmos_lvt nfin=2}
C {lab_pin.sym} 2220 670 0 0 {name=l93 lab=tx}
C {lab_pin.sym} 2180 700 0 0 {name=l94 lab=smp}
C {lab_pin.sym} 2220 730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2220 700 0 0 {name=l96 lab=vss}
T {2 fins: retime, offset-free} 2140 760 0 0 0.2 0.2 {}
C {pfet.sym} 100 1000 0 0 {name=t2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 120 970 0 0 {name=l97 lab=ty}
C {lab_pin.sym} 80 1000 0 0 {name=l98 lab=ckn}
C {lab_pin.sym} 120 1030 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 120 1000 0 0 {name=l100 lab=vdd}
T {2 fins: retime, offset-free} 40 1060 0 0 0.2 0.2 {}
C {nfet.sym} 400 1000 0 0 {name=t2n1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 420 970 0 0 {name=l101 lab=ty}
C {lab_pin.sym} 380 1000 0 0 {name=l102 lab=tx}
C {lab_pin.sym} 420 1030 0 0 {name=l103 lab=tb}
C {lab_pin.sym} 420 1000 0 0 {name=l104 lab=vss}
T {2 fins: retime, offset-free} 340 1060 0 0 0.2 0.2 {}
C {nfet.sym} 700 1000 0 0 {name=t2n2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 720 970 0 0 {name=l105 lab=tb}
C {lab_pin.sym} 680 1000 0 0 {name=l106 lab=ckn}
C {lab_pin.sym} 720 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 720 1000 0 0 {name=l108 lab=vss}
T {2 fins: retime, offset-free} 640 1060 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1000 0 0 {name=t3p model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 970 0 0 {name=l109 lab=tz}
C {lab_pin.sym} 980 1000 0 0 {name=l110 lab=ty}
C {lab_pin.sym} 1020 1030 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l112 lab=vdd}
T {2 fins: retime, offset-free} 940 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1000 0 0 {name=t3n1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 970 0 0 {name=l113 lab=tz}
C {lab_pin.sym} 1280 1000 0 0 {name=l114 lab=ty}
C {lab_pin.sym} 1320 1030 0 0 {name=l115 lab=tc}
C {lab_pin.sym} 1320 1000 0 0 {name=l116 lab=vss}
T {2 fins: retime, offset-free} 1240 1060 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1000 0 0 {name=t3n2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1620 970 0 0 {name=l117 lab=tc}
C {lab_pin.sym} 1580 1000 0 0 {name=l118 lab=ckn}
C {lab_pin.sym} 1620 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l120 lab=vss}
T {2 fins: retime, offset-free} 1540 1060 0 0 0.2 0.2 {}
C {pfet.sym} 1900 1000 0 0 {name=rop model=pmos_lvt nfin=4}
C {lab_pin.sym} 1920 970 0 0 {name=l121 lab=late}
C {lab_pin.sym} 1880 1000 0 0 {name=l122 lab=tz}
C {lab_pin.sym} 1920 1030 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1920 1000 0 0 {name=l124 lab=vdd}
T {4 fins: drives the logic input} 1840 1060 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1000 0 0 {name=ron model=nmos_lvt nfin=4}
C {lab_pin.sym} 2220 970 0 0 {name=l125 lab=late}
C {lab_pin.sym} 2180 1000 0 0 {name=l126 lab=tz}
C {lab_pin.sym} 2220 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2220 1000 0 0 {name=l128 lab=vss}
T {4 fins: drives the logic input} 2140 1060 0 0 0.2 0.2 {}
C {pfet.sym} 100 1300 0 0 {name=dmp model=pmos_lvt nfin=21}
C {lab_pin.sym} 120 1270 0 0 {name=l129 lab=dmo}
C {lab_pin.sym} 80 1300 0 0 {name=l130 lab=dref}
C {lab_pin.sym} 120 1330 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 120 1300 0 0 {name=l132 lab=vdd}
T {21 fins: dummy, matches the clock load} 40 1360 0 0 0.2 0.2 {}
C {nfet.sym} 400 1300 0 0 {name=dmn model=nmos_lvt nfin=21}
C {lab_pin.sym} 420 1270 0 0 {name=l133 lab=dmo}
C {lab_pin.sym} 380 1300 0 0 {name=l134 lab=dref}
C {lab_pin.sym} 420 1330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 420 1300 0 0 {name=l136 lab=vss}
T {21 fins: dummy, matches the clock load} 340 1360 0 0 0.2 0.2 {}
C {capa.sym} 100 1700 0 0 {name=C1 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 100 1670 0 0 {name=l137 lab=refb}
C {lab_pin.sym} 100 1730 0 0 {name=l138 lab=vss}
C {capa.sym} 300 1700 0 0 {name=C2 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 300 1670 0 0 {name=l139 lab=dref}
C {lab_pin.sym} 300 1730 0 0 {name=l140 lab=vss}
C {capa.sym} 500 1700 0 0 {name=C3 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 1670 0 0 {name=l141 lab=fbb}
C {lab_pin.sym} 500 1730 0 0 {name=l142 lab=vss}
C {capa.sym} 700 1700 0 0 {name=C4 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 700 1670 0 0 {name=l143 lab=ck}
C {lab_pin.sym} 700 1730 0 0 {name=l144 lab=vss}
C {capa.sym} 900 1700 0 0 {name=C5 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 900 1670 0 0 {name=l145 lab=ckn}
C {lab_pin.sym} 900 1730 0 0 {name=l146 lab=vss}
C {capa.sym} 1100 1700 0 0 {name=C6 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 1670 0 0 {name=l147 lab=sa}
C {lab_pin.sym} 1100 1730 0 0 {name=l148 lab=vss}
C {capa.sym} 1300 1700 0 0 {name=C7 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1300 1670 0 0 {name=l149 lab=sx}
C {lab_pin.sym} 1300 1730 0 0 {name=l150 lab=vss}
C {capa.sym} 1500 1700 0 0 {name=C8 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1500 1670 0 0 {name=l151 lab=sy}
C {lab_pin.sym} 1500 1730 0 0 {name=l152 lab=vss}
C {capa.sym} 100 1900 0 0 {name=C9 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 100 1870 0 0 {name=l153 lab=sb}
C {lab_pin.sym} 100 1930 0 0 {name=l154 lab=vss}
C {capa.sym} 300 1900 0 0 {name=C10 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 300 1870 0 0 {name=l155 lab=sc}
C {lab_pin.sym} 300 1930 0 0 {name=l156 lab=vss}
C {capa.sym} 500 1900 0 0 {name=C11 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 1870 0 0 {name=l157 lab=sz}
C {lab_pin.sym} 500 1930 0 0 {name=l158 lab=vss}
C {capa.sym} 700 1900 0 0 {name=C12 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 700 1870 0 0 {name=l159 lab=smp}
C {lab_pin.sym} 700 1930 0 0 {name=l160 lab=vss}
C {capa.sym} 900 1900 0 0 {name=C13 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 900 1870 0 0 {name=l161 lab=ta}
C {lab_pin.sym} 900 1930 0 0 {name=l162 lab=vss}
C {capa.sym} 1100 1900 0 0 {name=C14 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1100 1870 0 0 {name=l163 lab=tx}
C {lab_pin.sym} 1100 1930 0 0 {name=l164 lab=vss}
C {capa.sym} 1300 1900 0 0 {name=C15 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1300 1870 0 0 {name=l165 lab=ty}
C {lab_pin.sym} 1300 1930 0 0 {name=l166 lab=vss}
C {capa.sym} 1500 1900 0 0 {name=C16 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 1500 1870 0 0 {name=l167 lab=tb}
C {lab_pin.sym} 1500 1930 0 0 {name=l168 lab=vss}
C {capa.sym} 100 2100 0 0 {name=C17 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 100 2070 0 0 {name=l169 lab=tc}
C {lab_pin.sym} 100 2130 0 0 {name=l170 lab=vss}
C {capa.sym} 300 2100 0 0 {name=C18 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 300 2070 0 0 {name=l171 lab=tz}
C {lab_pin.sym} 300 2130 0 0 {name=l172 lab=vss}
C {capa.sym} 500 2100 0 0 {name=C19 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 500 2070 0 0 {name=l173 lab=late}
C {lab_pin.sym} 500 2130 0 0 {name=l174 lab=vss}
C {capa.sym} 700 2100 0 0 {name=C20 m=1 value="\{0.15f*wire_scale*wire_spread\}"}
C {lab_pin.sym} 700 2070 0 0 {name=l175 lab=dmo}
C {lab_pin.sym} 700 2130 0 0 {name=l176 lab=vss}
