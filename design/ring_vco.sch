v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring VCO} -200 -360 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 120 0 0 {name=p4 lab=band[3:0]}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
T {Each stage is a two-high stack, which stands for twice the gate length and lowers flicker noise.} 160 -300 0 0 0.25 0.25 {}
T {The pull-up is 4.7 times the pull-down, so the trip point sits high and the tuning slope stays flatter over the control window.} 160 -270 0 0 0.25 0.25 {}
T {Varactors have the gate on the ring node and source and drain on vctrl, so vctrl sees only capacitance and the frequency rises with vctrl.} 160 -240 0 0 0.25 0.25 {}
T {A band bit low connects its unit through the PMOS switch, so band 0 is the slowest. The keeper holds an idle unit at vss so that no node floats.} 160 -210 0 0 0.25 0.25 {}
T {Each band bit is buffered inside the block, because the switch gates couple to the ring and a kit inverter alone lets them bounce.} 160 -180 0 0 0.25 0.25 {}
T {Stage 1} 160 -80 0 0 0.4 0.4 {}
C {pfet.sym} 200 0 0 0 {name=Np1a model=pmos_slvt nfin=416 l=21n}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=p1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=out}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {416 fins: 4.7x the pull-down, trip point high} 240 40 0 0 0.2 0.2 {}
C {pfet.sym} 680 0 0 0 {name=Np1b model=pmos_slvt nfin=416 l=21n}
C {lab_pin.sym} 700 -30 0 1 {name=l5 lab=r1}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=out}
C {lab_pin.sym} 700 30 0 1 {name=l7 lab=p1}
C {lab_pin.sym} 700 0 0 1 {name=l8 lab=vdd}
T {416 fins: stacked pair is twice the length} 720 40 0 0 0.2 0.2 {}
C {nfet.sym} 1160 0 0 0 {name=Nn1b model=nmos_slvt nfin=88 l=21n}
C {lab_pin.sym} 1180 -30 0 1 {name=l9 lab=r1}
C {lab_pin.sym} 1140 0 0 0 {name=l10 lab=out}
C {lab_pin.sym} 1180 30 0 1 {name=l11 lab=m1}
C {lab_pin.sym} 1180 0 0 1 {name=l12 lab=vss}
T {88 fins: weak pull-down flattens the tuning slope} 1200 40 0 0 0.2 0.2 {}
C {nfet.sym} 1640 0 0 0 {name=Nn1a model=nmos_slvt nfin=88 l=21n}
C {lab_pin.sym} 1660 -30 0 1 {name=l13 lab=m1}
C {lab_pin.sym} 1620 0 0 0 {name=l14 lab=out}
C {lab_pin.sym} 1660 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l16 lab=vss}
T {88 fins: stacked pair is twice the length} 1680 40 0 0 0.2 0.2 {}
C {nfet.sym} 2120 0 0 0 {name=Nv1 model=nmos_slvt nfin=1360 l=21n}
C {lab_pin.sym} 2140 -30 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} 2100 0 0 0 {name=l18 lab=r1}
C {lab_pin.sym} 2140 30 0 1 {name=l19 lab=vctrl}
C {lab_pin.sym} 2140 0 0 1 {name=l20 lab=vss}
T {1360 fins: 19% tuning in band 15 at ss} 2160 40 0 0 0.2 0.2 {}
C {pfet.sym} 200 260 0 0 {name=Ns10 model=pmos_slvt nfin=56 l=21n}
C {lab_pin.sym} 220 230 0 1 {name=l21 lab=u10}
C {lab_pin.sym} 180 260 0 0 {name=l22 lab=bs0}
C {lab_pin.sym} 220 290 0 1 {name=l23 lab=r1}
C {lab_pin.sym} 220 260 0 1 {name=l24 lab=vdd}
T {56 fins: unit RC under 1 ps} 240 300 0 0 0.2 0.2 {}
C {nfet.sym} 680 260 0 0 {name=Nu10 model=nmos_slvt nfin=46 l=21n}
C {lab_pin.sym} 700 230 0 1 {name=l25 lab=vctrl}
C {lab_pin.sym} 660 260 0 0 {name=l26 lab=u10}
C {lab_pin.sym} 700 290 0 1 {name=l27 lab=vctrl}
C {lab_pin.sym} 700 260 0 1 {name=l28 lab=vss}
T {46 fins: unit tunes with the band} 720 300 0 0 0.2 0.2 {}
C {nfet.sym} 1160 260 0 0 {name=Nq10 model=nmos_slvt nfin=120 l=21n}
C {lab_pin.sym} 1180 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1140 260 0 0 {name=l30 lab=u10}
C {lab_pin.sym} 1180 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1180 260 0 1 {name=l32 lab=vss}
T {120 fins: sets the band step} 1200 300 0 0 0.2 0.2 {}
C {nfet.sym} 1640 260 0 0 {name=Nk10 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 230 0 1 {name=l33 lab=u10}
C {lab_pin.sym} 1620 260 0 0 {name=l34 lab=bs0}
C {lab_pin.sym} 1660 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1660 260 0 1 {name=l36 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 300 0 0 0.2 0.2 {}
C {pfet.sym} 2120 260 0 0 {name=Ns11 model=pmos_slvt nfin=112 l=21n}
C {lab_pin.sym} 2140 230 0 1 {name=l37 lab=u11}
C {lab_pin.sym} 2100 260 0 0 {name=l38 lab=bs1}
C {lab_pin.sym} 2140 290 0 1 {name=l39 lab=r1}
C {lab_pin.sym} 2140 260 0 1 {name=l40 lab=vdd}
T {112 fins: unit RC under 1 ps} 2160 300 0 0 0.2 0.2 {}
C {nfet.sym} 2600 260 0 0 {name=Nu11 model=nmos_slvt nfin=92 l=21n}
C {lab_pin.sym} 2620 230 0 1 {name=l41 lab=vctrl}
C {lab_pin.sym} 2580 260 0 0 {name=l42 lab=u11}
C {lab_pin.sym} 2620 290 0 1 {name=l43 lab=vctrl}
C {lab_pin.sym} 2620 260 0 1 {name=l44 lab=vss}
T {92 fins: unit tunes with the band} 2640 300 0 0 0.2 0.2 {}
C {nfet.sym} 3080 260 0 0 {name=Nq11 model=nmos_slvt nfin=240 l=21n}
C {lab_pin.sym} 3100 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 3060 260 0 0 {name=l46 lab=u11}
C {lab_pin.sym} 3100 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3100 260 0 1 {name=l48 lab=vss}
T {240 fins: sets the band step} 3120 300 0 0 0.2 0.2 {}
C {nfet.sym} 3560 260 0 0 {name=Nk11 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 230 0 1 {name=l49 lab=u11}
C {lab_pin.sym} 3540 260 0 0 {name=l50 lab=bs1}
C {lab_pin.sym} 3580 290 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 3580 260 0 1 {name=l52 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 300 0 0 0.2 0.2 {}
C {pfet.sym} 200 520 0 0 {name=Ns12 model=pmos_slvt nfin=224 l=21n}
C {lab_pin.sym} 220 490 0 1 {name=l53 lab=u12}
C {lab_pin.sym} 180 520 0 0 {name=l54 lab=bs2}
C {lab_pin.sym} 220 550 0 1 {name=l55 lab=r1}
C {lab_pin.sym} 220 520 0 1 {name=l56 lab=vdd}
T {224 fins: unit RC under 1 ps} 240 560 0 0 0.2 0.2 {}
C {nfet.sym} 680 520 0 0 {name=Nu12 model=nmos_slvt nfin=184 l=21n}
C {lab_pin.sym} 700 490 0 1 {name=l57 lab=vctrl}
C {lab_pin.sym} 660 520 0 0 {name=l58 lab=u12}
C {lab_pin.sym} 700 550 0 1 {name=l59 lab=vctrl}
C {lab_pin.sym} 700 520 0 1 {name=l60 lab=vss}
T {184 fins: unit tunes with the band} 720 560 0 0 0.2 0.2 {}
C {nfet.sym} 1160 520 0 0 {name=Nq12 model=nmos_slvt nfin=480 l=21n}
C {lab_pin.sym} 1180 490 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1140 520 0 0 {name=l62 lab=u12}
C {lab_pin.sym} 1180 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1180 520 0 1 {name=l64 lab=vss}
T {480 fins: sets the band step} 1200 560 0 0 0.2 0.2 {}
C {nfet.sym} 1640 520 0 0 {name=Nk12 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 490 0 1 {name=l65 lab=u12}
C {lab_pin.sym} 1620 520 0 0 {name=l66 lab=bs2}
C {lab_pin.sym} 1660 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1660 520 0 1 {name=l68 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 560 0 0 0.2 0.2 {}
C {pfet.sym} 2120 520 0 0 {name=Ns13 model=pmos_slvt nfin=448 l=21n}
C {lab_pin.sym} 2140 490 0 1 {name=l69 lab=u13}
C {lab_pin.sym} 2100 520 0 0 {name=l70 lab=bs3}
C {lab_pin.sym} 2140 550 0 1 {name=l71 lab=r1}
C {lab_pin.sym} 2140 520 0 1 {name=l72 lab=vdd}
T {448 fins: unit RC under 1 ps} 2160 560 0 0 0.2 0.2 {}
C {nfet.sym} 2600 520 0 0 {name=Nu13 model=nmos_slvt nfin=368 l=21n}
C {lab_pin.sym} 2620 490 0 1 {name=l73 lab=vctrl}
C {lab_pin.sym} 2580 520 0 0 {name=l74 lab=u13}
C {lab_pin.sym} 2620 550 0 1 {name=l75 lab=vctrl}
C {lab_pin.sym} 2620 520 0 1 {name=l76 lab=vss}
T {368 fins: unit tunes with the band} 2640 560 0 0 0.2 0.2 {}
C {nfet.sym} 3080 520 0 0 {name=Nq13 model=nmos_slvt nfin=960 l=21n}
C {lab_pin.sym} 3100 490 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 3060 520 0 0 {name=l78 lab=u13}
C {lab_pin.sym} 3100 550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3100 520 0 1 {name=l80 lab=vss}
T {960 fins: sets the band step} 3120 560 0 0 0.2 0.2 {}
C {nfet.sym} 3560 520 0 0 {name=Nk13 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 490 0 1 {name=l81 lab=u13}
C {lab_pin.sym} 3540 520 0 0 {name=l82 lab=bs3}
C {lab_pin.sym} 3580 550 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3580 520 0 1 {name=l84 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 560 0 0 0.2 0.2 {}
T {Stage 2} 160 860 0 0 0.4 0.4 {}
C {pfet.sym} 200 940 0 0 {name=Np2a model=pmos_slvt nfin=416 l=21n}
C {lab_pin.sym} 220 910 0 1 {name=l85 lab=p2}
C {lab_pin.sym} 180 940 0 0 {name=l86 lab=r1}
C {lab_pin.sym} 220 970 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 220 940 0 1 {name=l88 lab=vdd}
T {416 fins: 4.7x the pull-down, trip point high} 240 980 0 0 0.2 0.2 {}
C {pfet.sym} 680 940 0 0 {name=Np2b model=pmos_slvt nfin=416 l=21n}
C {lab_pin.sym} 700 910 0 1 {name=l89 lab=r2}
C {lab_pin.sym} 660 940 0 0 {name=l90 lab=r1}
C {lab_pin.sym} 700 970 0 1 {name=l91 lab=p2}
C {lab_pin.sym} 700 940 0 1 {name=l92 lab=vdd}
T {416 fins: stacked pair is twice the length} 720 980 0 0 0.2 0.2 {}
C {nfet.sym} 1160 940 0 0 {name=Nn2b model=nmos_slvt nfin=88 l=21n}
C {lab_pin.sym} 1180 910 0 1 {name=l93 lab=r2}
C {lab_pin.sym} 1140 940 0 0 {name=l94 lab=r1}
C {lab_pin.sym} 1180 970 0 1 {name=l95 lab=m2}
C {lab_pin.sym} 1180 940 0 1 {name=l96 lab=vss}
T {88 fins: weak pull-down flattens the tuning slope} 1200 980 0 0 0.2 0.2 {}
C {nfet.sym} 1640 940 0 0 {name=Nn2a model=nmos_slvt nfin=88 l=21n}
C {lab_pin.sym} 1660 910 0 1 {name=l97 lab=m2}
C {lab_pin.sym} 1620 940 0 0 {name=l98 lab=r1}
C {lab_pin.sym} 1660 970 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1660 940 0 1 {name=l100 lab=vss}
T {88 fins: stacked pair is twice the length} 1680 980 0 0 0.2 0.2 {}
C {nfet.sym} 2120 940 0 0 {name=Nv2 model=nmos_slvt nfin=1360 l=21n}
C {lab_pin.sym} 2140 910 0 1 {name=l101 lab=vctrl}
C {lab_pin.sym} 2100 940 0 0 {name=l102 lab=r2}
C {lab_pin.sym} 2140 970 0 1 {name=l103 lab=vctrl}
C {lab_pin.sym} 2140 940 0 1 {name=l104 lab=vss}
T {1360 fins: 19% tuning in band 15 at ss} 2160 980 0 0 0.2 0.2 {}
C {pfet.sym} 200 1200 0 0 {name=Ns20 model=pmos_slvt nfin=56 l=21n}
C {lab_pin.sym} 220 1170 0 1 {name=l105 lab=u20}
C {lab_pin.sym} 180 1200 0 0 {name=l106 lab=bs0}
C {lab_pin.sym} 220 1230 0 1 {name=l107 lab=r2}
C {lab_pin.sym} 220 1200 0 1 {name=l108 lab=vdd}
T {56 fins: unit RC under 1 ps} 240 1240 0 0 0.2 0.2 {}
C {nfet.sym} 680 1200 0 0 {name=Nu20 model=nmos_slvt nfin=46 l=21n}
C {lab_pin.sym} 700 1170 0 1 {name=l109 lab=vctrl}
C {lab_pin.sym} 660 1200 0 0 {name=l110 lab=u20}
C {lab_pin.sym} 700 1230 0 1 {name=l111 lab=vctrl}
C {lab_pin.sym} 700 1200 0 1 {name=l112 lab=vss}
T {46 fins: unit tunes with the band} 720 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1200 0 0 {name=Nq20 model=nmos_slvt nfin=120 l=21n}
C {lab_pin.sym} 1180 1170 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1140 1200 0 0 {name=l114 lab=u20}
C {lab_pin.sym} 1180 1230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1180 1200 0 1 {name=l116 lab=vss}
T {120 fins: sets the band step} 1200 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1640 1200 0 0 {name=Nk20 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 1170 0 1 {name=l117 lab=u20}
C {lab_pin.sym} 1620 1200 0 0 {name=l118 lab=bs0}
C {lab_pin.sym} 1660 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1660 1200 0 1 {name=l120 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 1240 0 0 0.2 0.2 {}
C {pfet.sym} 2120 1200 0 0 {name=Ns21 model=pmos_slvt nfin=112 l=21n}
C {lab_pin.sym} 2140 1170 0 1 {name=l121 lab=u21}
C {lab_pin.sym} 2100 1200 0 0 {name=l122 lab=bs1}
C {lab_pin.sym} 2140 1230 0 1 {name=l123 lab=r2}
C {lab_pin.sym} 2140 1200 0 1 {name=l124 lab=vdd}
T {112 fins: unit RC under 1 ps} 2160 1240 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1200 0 0 {name=Nu21 model=nmos_slvt nfin=92 l=21n}
C {lab_pin.sym} 2620 1170 0 1 {name=l125 lab=vctrl}
C {lab_pin.sym} 2580 1200 0 0 {name=l126 lab=u21}
C {lab_pin.sym} 2620 1230 0 1 {name=l127 lab=vctrl}
C {lab_pin.sym} 2620 1200 0 1 {name=l128 lab=vss}
T {92 fins: unit tunes with the band} 2640 1240 0 0 0.2 0.2 {}
C {nfet.sym} 3080 1200 0 0 {name=Nq21 model=nmos_slvt nfin=240 l=21n}
C {lab_pin.sym} 3100 1170 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 3060 1200 0 0 {name=l130 lab=u21}
C {lab_pin.sym} 3100 1230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 3100 1200 0 1 {name=l132 lab=vss}
T {240 fins: sets the band step} 3120 1240 0 0 0.2 0.2 {}
C {nfet.sym} 3560 1200 0 0 {name=Nk21 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 1170 0 1 {name=l133 lab=u21}
C {lab_pin.sym} 3540 1200 0 0 {name=l134 lab=bs1}
C {lab_pin.sym} 3580 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3580 1200 0 1 {name=l136 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 1240 0 0 0.2 0.2 {}
C {pfet.sym} 200 1460 0 0 {name=Ns22 model=pmos_slvt nfin=224 l=21n}
C {lab_pin.sym} 220 1430 0 1 {name=l137 lab=u22}
C {lab_pin.sym} 180 1460 0 0 {name=l138 lab=bs2}
C {lab_pin.sym} 220 1490 0 1 {name=l139 lab=r2}
C {lab_pin.sym} 220 1460 0 1 {name=l140 lab=vdd}
T {224 fins: unit RC under 1 ps} 240 1500 0 0 0.2 0.2 {}
C {nfet.sym} 680 1460 0 0 {name=Nu22 model=nmos_slvt nfin=184 l=21n}
C {lab_pin.sym} 700 1430 0 1 {name=l141 lab=vctrl}
C {lab_pin.sym} 660 1460 0 0 {name=l142 lab=u22}
C {lab_pin.sym} 700 1490 0 1 {name=l143 lab=vctrl}
C {lab_pin.sym} 700 1460 0 1 {name=l144 lab=vss}
T {184 fins: unit tunes with the band} 720 1500 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1460 0 0 {name=Nq22 model=nmos_slvt nfin=480 l=21n}
C {lab_pin.sym} 1180 1430 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1140 1460 0 0 {name=l146 lab=u22}
C {lab_pin.sym} 1180 1490 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1180 1460 0 1 {name=l148 lab=vss}
T {480 fins: sets the band step} 1200 1500 0 0 0.2 0.2 {}
C {nfet.sym} 1640 1460 0 0 {name=Nk22 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 1430 0 1 {name=l149 lab=u22}
C {lab_pin.sym} 1620 1460 0 0 {name=l150 lab=bs2}
C {lab_pin.sym} 1660 1490 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1660 1460 0 1 {name=l152 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 1500 0 0 0.2 0.2 {}
C {pfet.sym} 2120 1460 0 0 {name=Ns23 model=pmos_slvt nfin=448 l=21n}
C {lab_pin.sym} 2140 1430 0 1 {name=l153 lab=u23}
C {lab_pin.sym} 2100 1460 0 0 {name=l154 lab=bs3}
C {lab_pin.sym} 2140 1490 0 1 {name=l155 lab=r2}
C {lab_pin.sym} 2140 1460 0 1 {name=l156 lab=vdd}
T {448 fins: unit RC under 1 ps} 2160 1500 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1460 0 0 {name=Nu23 model=nmos_slvt nfin=368 l=21n}
C {lab_pin.sym} 2620 1430 0 1 {name=l157 lab=vctrl}
C {lab_pin.sym} 2580 1460 0 0 {name=l158 lab=u23}
C {lab_pin.sym} 2620 1490 0 1 {name=l159 lab=vctrl}
C {lab_pin.sym} 2620 1460 0 1 {name=l160 lab=vss}
T {368 fins: unit tunes with the band} 2640 1500 0 0 0.2 0.2 {}
C {nfet.sym} 3080 1460 0 0 {name=Nq23 model=nmos_slvt nfin=960 l=21n}
C {lab_pin.sym} 3100 1430 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 3060 1460 0 0 {name=l162 lab=u23}
C {lab_pin.sym} 3100 1490 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3100 1460 0 1 {name=l164 lab=vss}
T {960 fins: sets the band step} 3120 1500 0 0 0.2 0.2 {}
C {nfet.sym} 3560 1460 0 0 {name=Nk23 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 1430 0 1 {name=l165 lab=u23}
C {lab_pin.sym} 3540 1460 0 0 {name=l166 lab=bs3}
C {lab_pin.sym} 3580 1490 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3580 1460 0 1 {name=l168 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 1500 0 0 0.2 0.2 {}
T {Stage 3} 160 1800 0 0 0.4 0.4 {}
C {pfet.sym} 200 1880 0 0 {name=Np3a model=pmos_slvt nfin=416 l=21n}
C {lab_pin.sym} 220 1850 0 1 {name=l169 lab=p3}
C {lab_pin.sym} 180 1880 0 0 {name=l170 lab=r2}
C {lab_pin.sym} 220 1910 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 220 1880 0 1 {name=l172 lab=vdd}
T {416 fins: 4.7x the pull-down, trip point high} 240 1920 0 0 0.2 0.2 {}
C {pfet.sym} 680 1880 0 0 {name=Np3b model=pmos_slvt nfin=416 l=21n}
C {lab_pin.sym} 700 1850 0 1 {name=l173 lab=out}
C {lab_pin.sym} 660 1880 0 0 {name=l174 lab=r2}
C {lab_pin.sym} 700 1910 0 1 {name=l175 lab=p3}
C {lab_pin.sym} 700 1880 0 1 {name=l176 lab=vdd}
T {416 fins: stacked pair is twice the length} 720 1920 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1880 0 0 {name=Nn3b model=nmos_slvt nfin=88 l=21n}
C {lab_pin.sym} 1180 1850 0 1 {name=l177 lab=out}
C {lab_pin.sym} 1140 1880 0 0 {name=l178 lab=r2}
C {lab_pin.sym} 1180 1910 0 1 {name=l179 lab=m3}
C {lab_pin.sym} 1180 1880 0 1 {name=l180 lab=vss}
T {88 fins: weak pull-down flattens the tuning slope} 1200 1920 0 0 0.2 0.2 {}
C {nfet.sym} 1640 1880 0 0 {name=Nn3a model=nmos_slvt nfin=88 l=21n}
C {lab_pin.sym} 1660 1850 0 1 {name=l181 lab=m3}
C {lab_pin.sym} 1620 1880 0 0 {name=l182 lab=r2}
C {lab_pin.sym} 1660 1910 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1660 1880 0 1 {name=l184 lab=vss}
T {88 fins: stacked pair is twice the length} 1680 1920 0 0 0.2 0.2 {}
C {nfet.sym} 2120 1880 0 0 {name=Nv3 model=nmos_slvt nfin=1360 l=21n}
C {lab_pin.sym} 2140 1850 0 1 {name=l185 lab=vctrl}
C {lab_pin.sym} 2100 1880 0 0 {name=l186 lab=out}
C {lab_pin.sym} 2140 1910 0 1 {name=l187 lab=vctrl}
C {lab_pin.sym} 2140 1880 0 1 {name=l188 lab=vss}
T {1360 fins: 19% tuning in band 15 at ss} 2160 1920 0 0 0.2 0.2 {}
C {pfet.sym} 200 2140 0 0 {name=Ns30 model=pmos_slvt nfin=56 l=21n}
C {lab_pin.sym} 220 2110 0 1 {name=l189 lab=u30}
C {lab_pin.sym} 180 2140 0 0 {name=l190 lab=bs0}
C {lab_pin.sym} 220 2170 0 1 {name=l191 lab=out}
C {lab_pin.sym} 220 2140 0 1 {name=l192 lab=vdd}
T {56 fins: unit RC under 1 ps} 240 2180 0 0 0.2 0.2 {}
C {nfet.sym} 680 2140 0 0 {name=Nu30 model=nmos_slvt nfin=46 l=21n}
C {lab_pin.sym} 700 2110 0 1 {name=l193 lab=vctrl}
C {lab_pin.sym} 660 2140 0 0 {name=l194 lab=u30}
C {lab_pin.sym} 700 2170 0 1 {name=l195 lab=vctrl}
C {lab_pin.sym} 700 2140 0 1 {name=l196 lab=vss}
T {46 fins: unit tunes with the band} 720 2180 0 0 0.2 0.2 {}
C {nfet.sym} 1160 2140 0 0 {name=Nq30 model=nmos_slvt nfin=120 l=21n}
C {lab_pin.sym} 1180 2110 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1140 2140 0 0 {name=l198 lab=u30}
C {lab_pin.sym} 1180 2170 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1180 2140 0 1 {name=l200 lab=vss}
T {120 fins: sets the band step} 1200 2180 0 0 0.2 0.2 {}
C {nfet.sym} 1640 2140 0 0 {name=Nk30 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 2110 0 1 {name=l201 lab=u30}
C {lab_pin.sym} 1620 2140 0 0 {name=l202 lab=bs0}
C {lab_pin.sym} 1660 2170 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1660 2140 0 1 {name=l204 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 2180 0 0 0.2 0.2 {}
C {pfet.sym} 2120 2140 0 0 {name=Ns31 model=pmos_slvt nfin=112 l=21n}
C {lab_pin.sym} 2140 2110 0 1 {name=l205 lab=u31}
C {lab_pin.sym} 2100 2140 0 0 {name=l206 lab=bs1}
C {lab_pin.sym} 2140 2170 0 1 {name=l207 lab=out}
C {lab_pin.sym} 2140 2140 0 1 {name=l208 lab=vdd}
T {112 fins: unit RC under 1 ps} 2160 2180 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2140 0 0 {name=Nu31 model=nmos_slvt nfin=92 l=21n}
C {lab_pin.sym} 2620 2110 0 1 {name=l209 lab=vctrl}
C {lab_pin.sym} 2580 2140 0 0 {name=l210 lab=u31}
C {lab_pin.sym} 2620 2170 0 1 {name=l211 lab=vctrl}
C {lab_pin.sym} 2620 2140 0 1 {name=l212 lab=vss}
T {92 fins: unit tunes with the band} 2640 2180 0 0 0.2 0.2 {}
C {nfet.sym} 3080 2140 0 0 {name=Nq31 model=nmos_slvt nfin=240 l=21n}
C {lab_pin.sym} 3100 2110 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 3060 2140 0 0 {name=l214 lab=u31}
C {lab_pin.sym} 3100 2170 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 3100 2140 0 1 {name=l216 lab=vss}
T {240 fins: sets the band step} 3120 2180 0 0 0.2 0.2 {}
C {nfet.sym} 3560 2140 0 0 {name=Nk31 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 2110 0 1 {name=l217 lab=u31}
C {lab_pin.sym} 3540 2140 0 0 {name=l218 lab=bs1}
C {lab_pin.sym} 3580 2170 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 3580 2140 0 1 {name=l220 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 2180 0 0 0.2 0.2 {}
C {pfet.sym} 200 2400 0 0 {name=Ns32 model=pmos_slvt nfin=224 l=21n}
C {lab_pin.sym} 220 2370 0 1 {name=l221 lab=u32}
C {lab_pin.sym} 180 2400 0 0 {name=l222 lab=bs2}
C {lab_pin.sym} 220 2430 0 1 {name=l223 lab=out}
C {lab_pin.sym} 220 2400 0 1 {name=l224 lab=vdd}
T {224 fins: unit RC under 1 ps} 240 2440 0 0 0.2 0.2 {}
C {nfet.sym} 680 2400 0 0 {name=Nu32 model=nmos_slvt nfin=184 l=21n}
C {lab_pin.sym} 700 2370 0 1 {name=l225 lab=vctrl}
C {lab_pin.sym} 660 2400 0 0 {name=l226 lab=u32}
C {lab_pin.sym} 700 2430 0 1 {name=l227 lab=vctrl}
C {lab_pin.sym} 700 2400 0 1 {name=l228 lab=vss}
T {184 fins: unit tunes with the band} 720 2440 0 0 0.2 0.2 {}
C {nfet.sym} 1160 2400 0 0 {name=Nq32 model=nmos_slvt nfin=480 l=21n}
C {lab_pin.sym} 1180 2370 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1140 2400 0 0 {name=l230 lab=u32}
C {lab_pin.sym} 1180 2430 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1180 2400 0 1 {name=l232 lab=vss}
T {480 fins: sets the band step} 1200 2440 0 0 0.2 0.2 {}
C {nfet.sym} 1640 2400 0 0 {name=Nk32 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 2370 0 1 {name=l233 lab=u32}
C {lab_pin.sym} 1620 2400 0 0 {name=l234 lab=bs2}
C {lab_pin.sym} 1660 2430 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1660 2400 0 1 {name=l236 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 2440 0 0 0.2 0.2 {}
C {pfet.sym} 2120 2400 0 0 {name=Ns33 model=pmos_slvt nfin=448 l=21n}
C {lab_pin.sym} 2140 2370 0 1 {name=l237 lab=u33}
C {lab_pin.sym} 2100 2400 0 0 {name=l238 lab=bs3}
C {lab_pin.sym} 2140 2430 0 1 {name=l239 lab=out}
C {lab_pin.sym} 2140 2400 0 1 {name=l240 lab=vdd}
T {448 fins: unit RC under 1 ps} 2160 2440 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2400 0 0 {name=Nu33 model=nmos_slvt nfin=368 l=21n}
C {lab_pin.sym} 2620 2370 0 1 {name=l241 lab=vctrl}
C {lab_pin.sym} 2580 2400 0 0 {name=l242 lab=u33}
C {lab_pin.sym} 2620 2430 0 1 {name=l243 lab=vctrl}
C {lab_pin.sym} 2620 2400 0 1 {name=l244 lab=vss}
T {368 fins: unit tunes with the band} 2640 2440 0 0 0.2 0.2 {}
C {nfet.sym} 3080 2400 0 0 {name=Nq33 model=nmos_slvt nfin=960 l=21n}
C {lab_pin.sym} 3100 2370 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 3060 2400 0 0 {name=l246 lab=u33}
C {lab_pin.sym} 3100 2430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 3100 2400 0 1 {name=l248 lab=vss}
T {960 fins: sets the band step} 3120 2440 0 0 0.2 0.2 {}
C {nfet.sym} 3560 2400 0 0 {name=Nk33 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 2370 0 1 {name=l249 lab=u33}
C {lab_pin.sym} 3540 2400 0 0 {name=l250 lab=bs3}
C {lab_pin.sym} 3580 2430 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 3580 2400 0 1 {name=l252 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 2440 0 0 0.2 0.2 {}
T {Band drivers} 160 2740 0 0 0.4 0.4 {}
C {pfet.sym} 200 2820 0 0 {name=Nd0ap model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 2790 0 1 {name=l253 lab=bn0}
C {lab_pin.sym} 180 2820 0 0 {name=l254 lab=band[0]}
C {lab_pin.sym} 220 2850 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 220 2820 0 1 {name=l256 lab=vdd}
T {2 fins: light load on the band input} 240 2860 0 0 0.2 0.2 {}
C {nfet.sym} 680 2820 0 0 {name=Nd0an model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 2790 0 1 {name=l257 lab=bn0}
C {lab_pin.sym} 660 2820 0 0 {name=l258 lab=band[0]}
C {lab_pin.sym} 700 2850 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 700 2820 0 1 {name=l260 lab=vss}
T {2 fins: light load on the band input} 720 2860 0 0 0.2 0.2 {}
C {pfet.sym} 1160 2820 0 0 {name=Nd0bp model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1180 2790 0 1 {name=l261 lab=bs0}
C {lab_pin.sym} 1140 2820 0 0 {name=l262 lab=bn0}
C {lab_pin.sym} 1180 2850 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1180 2820 0 1 {name=l264 lab=vdd}
T {4 fins: holds the switch gates against the ring} 1200 2860 0 0 0.2 0.2 {}
C {nfet.sym} 1640 2820 0 0 {name=Nd0bn model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1660 2790 0 1 {name=l265 lab=bs0}
C {lab_pin.sym} 1620 2820 0 0 {name=l266 lab=bn0}
C {lab_pin.sym} 1660 2850 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1660 2820 0 1 {name=l268 lab=vss}
T {4 fins: holds the switch gates against the ring} 1680 2860 0 0 0.2 0.2 {}
C {pfet.sym} 200 2980 0 0 {name=Nd1ap model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 2950 0 1 {name=l269 lab=bn1}
C {lab_pin.sym} 180 2980 0 0 {name=l270 lab=band[1]}
C {lab_pin.sym} 220 3010 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 220 2980 0 1 {name=l272 lab=vdd}
T {2 fins: light load on the band input} 240 3020 0 0 0.2 0.2 {}
C {nfet.sym} 680 2980 0 0 {name=Nd1an model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 2950 0 1 {name=l273 lab=bn1}
C {lab_pin.sym} 660 2980 0 0 {name=l274 lab=band[1]}
C {lab_pin.sym} 700 3010 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 700 2980 0 1 {name=l276 lab=vss}
T {2 fins: light load on the band input} 720 3020 0 0 0.2 0.2 {}
C {pfet.sym} 1160 2980 0 0 {name=Nd1bp model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1180 2950 0 1 {name=l277 lab=bs1}
C {lab_pin.sym} 1140 2980 0 0 {name=l278 lab=bn1}
C {lab_pin.sym} 1180 3010 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1180 2980 0 1 {name=l280 lab=vdd}
T {8 fins: holds the switch gates against the ring} 1200 3020 0 0 0.2 0.2 {}
C {nfet.sym} 1640 2980 0 0 {name=Nd1bn model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1660 2950 0 1 {name=l281 lab=bs1}
C {lab_pin.sym} 1620 2980 0 0 {name=l282 lab=bn1}
C {lab_pin.sym} 1660 3010 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1660 2980 0 1 {name=l284 lab=vss}
T {8 fins: holds the switch gates against the ring} 1680 3020 0 0 0.2 0.2 {}
C {pfet.sym} 200 3140 0 0 {name=Nd2ap model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 3110 0 1 {name=l285 lab=bn2}
C {lab_pin.sym} 180 3140 0 0 {name=l286 lab=band[2]}
C {lab_pin.sym} 220 3170 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 220 3140 0 1 {name=l288 lab=vdd}
T {2 fins: light load on the band input} 240 3180 0 0 0.2 0.2 {}
C {nfet.sym} 680 3140 0 0 {name=Nd2an model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 3110 0 1 {name=l289 lab=bn2}
C {lab_pin.sym} 660 3140 0 0 {name=l290 lab=band[2]}
C {lab_pin.sym} 700 3170 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 700 3140 0 1 {name=l292 lab=vss}
T {2 fins: light load on the band input} 720 3180 0 0 0.2 0.2 {}
C {pfet.sym} 1160 3140 0 0 {name=Nd2bp model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1180 3110 0 1 {name=l293 lab=bs2}
C {lab_pin.sym} 1140 3140 0 0 {name=l294 lab=bn2}
C {lab_pin.sym} 1180 3170 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 1180 3140 0 1 {name=l296 lab=vdd}
T {16 fins: holds the switch gates against the ring} 1200 3180 0 0 0.2 0.2 {}
C {nfet.sym} 1640 3140 0 0 {name=Nd2bn model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1660 3110 0 1 {name=l297 lab=bs2}
C {lab_pin.sym} 1620 3140 0 0 {name=l298 lab=bn2}
C {lab_pin.sym} 1660 3170 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 1660 3140 0 1 {name=l300 lab=vss}
T {16 fins: holds the switch gates against the ring} 1680 3180 0 0 0.2 0.2 {}
C {pfet.sym} 200 3300 0 0 {name=Nd3ap model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 3270 0 1 {name=l301 lab=bn3}
C {lab_pin.sym} 180 3300 0 0 {name=l302 lab=band[3]}
C {lab_pin.sym} 220 3330 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 220 3300 0 1 {name=l304 lab=vdd}
T {2 fins: light load on the band input} 240 3340 0 0 0.2 0.2 {}
C {nfet.sym} 680 3300 0 0 {name=Nd3an model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 3270 0 1 {name=l305 lab=bn3}
C {lab_pin.sym} 660 3300 0 0 {name=l306 lab=band[3]}
C {lab_pin.sym} 700 3330 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 700 3300 0 1 {name=l308 lab=vss}
T {2 fins: light load on the band input} 720 3340 0 0 0.2 0.2 {}
C {pfet.sym} 1160 3300 0 0 {name=Nd3bp model=pmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 1180 3270 0 1 {name=l309 lab=bs3}
C {lab_pin.sym} 1140 3300 0 0 {name=l310 lab=bn3}
C {lab_pin.sym} 1180 3330 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1180 3300 0 1 {name=l312 lab=vdd}
T {32 fins: holds the switch gates against the ring} 1200 3340 0 0 0.2 0.2 {}
C {nfet.sym} 1640 3300 0 0 {name=Nd3bn model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 1660 3270 0 1 {name=l313 lab=bs3}
C {lab_pin.sym} 1620 3300 0 0 {name=l314 lab=bn3}
C {lab_pin.sym} 1660 3330 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1660 3300 0 1 {name=l316 lab=vss}
T {32 fins: holds the switch gates against the ring} 1680 3340 0 0 0.2 0.2 {}
T {Wire loads} 160 3460 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 3540 0 0 {name=Cw1}
C {lab_pin.sym} 200 3510 0 1 {name=l317 lab=u10}
C {lab_pin.sym} 200 3570 0 1 {name=l318 lab=vss}
C {wire_cap.sym} 400 3540 0 0 {name=Cw2}
C {lab_pin.sym} 400 3510 0 1 {name=l319 lab=u11}
C {lab_pin.sym} 400 3570 0 1 {name=l320 lab=vss}
C {wire_cap.sym} 600 3540 0 0 {name=Cw3}
C {lab_pin.sym} 600 3510 0 1 {name=l321 lab=u12}
C {lab_pin.sym} 600 3570 0 1 {name=l322 lab=vss}
C {wire_cap.sym} 800 3540 0 0 {name=Cw4}
C {lab_pin.sym} 800 3510 0 1 {name=l323 lab=u13}
C {lab_pin.sym} 800 3570 0 1 {name=l324 lab=vss}
C {wire_cap.sym} 1000 3540 0 0 {name=Cw5}
C {lab_pin.sym} 1000 3510 0 1 {name=l325 lab=r1}
C {lab_pin.sym} 1000 3570 0 1 {name=l326 lab=vss}
C {wire_cap.sym} 1200 3540 0 0 {name=Cw6}
C {lab_pin.sym} 1200 3510 0 1 {name=l327 lab=p1}
C {lab_pin.sym} 1200 3570 0 1 {name=l328 lab=vss}
C {wire_cap.sym} 1400 3540 0 0 {name=Cw7}
C {lab_pin.sym} 1400 3510 0 1 {name=l329 lab=m1}
C {lab_pin.sym} 1400 3570 0 1 {name=l330 lab=vss}
C {wire_cap.sym} 1600 3540 0 0 {name=Cw8}
C {lab_pin.sym} 1600 3510 0 1 {name=l331 lab=u20}
C {lab_pin.sym} 1600 3570 0 1 {name=l332 lab=vss}
C {wire_cap.sym} 1800 3540 0 0 {name=Cw9}
C {lab_pin.sym} 1800 3510 0 1 {name=l333 lab=u21}
C {lab_pin.sym} 1800 3570 0 1 {name=l334 lab=vss}
C {wire_cap.sym} 2000 3540 0 0 {name=Cw10}
C {lab_pin.sym} 2000 3510 0 1 {name=l335 lab=u22}
C {lab_pin.sym} 2000 3570 0 1 {name=l336 lab=vss}
C {wire_cap.sym} 2200 3540 0 0 {name=Cw11}
C {lab_pin.sym} 2200 3510 0 1 {name=l337 lab=u23}
C {lab_pin.sym} 2200 3570 0 1 {name=l338 lab=vss}
C {wire_cap.sym} 2400 3540 0 0 {name=Cw12}
C {lab_pin.sym} 2400 3510 0 1 {name=l339 lab=r2}
C {lab_pin.sym} 2400 3570 0 1 {name=l340 lab=vss}
C {wire_cap.sym} 200 3740 0 0 {name=Cw13}
C {lab_pin.sym} 200 3710 0 1 {name=l341 lab=p2}
C {lab_pin.sym} 200 3770 0 1 {name=l342 lab=vss}
C {wire_cap.sym} 400 3740 0 0 {name=Cw14}
C {lab_pin.sym} 400 3710 0 1 {name=l343 lab=m2}
C {lab_pin.sym} 400 3770 0 1 {name=l344 lab=vss}
C {wire_cap.sym} 600 3740 0 0 {name=Cw15}
C {lab_pin.sym} 600 3710 0 1 {name=l345 lab=u30}
C {lab_pin.sym} 600 3770 0 1 {name=l346 lab=vss}
C {wire_cap.sym} 800 3740 0 0 {name=Cw16}
C {lab_pin.sym} 800 3710 0 1 {name=l347 lab=u31}
C {lab_pin.sym} 800 3770 0 1 {name=l348 lab=vss}
C {wire_cap.sym} 1000 3740 0 0 {name=Cw17}
C {lab_pin.sym} 1000 3710 0 1 {name=l349 lab=u32}
C {lab_pin.sym} 1000 3770 0 1 {name=l350 lab=vss}
C {wire_cap.sym} 1200 3740 0 0 {name=Cw18}
C {lab_pin.sym} 1200 3710 0 1 {name=l351 lab=u33}
C {lab_pin.sym} 1200 3770 0 1 {name=l352 lab=vss}
C {wire_cap.sym} 1400 3740 0 0 {name=Cw19}
C {lab_pin.sym} 1400 3710 0 1 {name=l353 lab=out}
C {lab_pin.sym} 1400 3770 0 1 {name=l354 lab=vss}
C {wire_cap.sym} 1600 3740 0 0 {name=Cw20}
C {lab_pin.sym} 1600 3710 0 1 {name=l355 lab=p3}
C {lab_pin.sym} 1600 3770 0 1 {name=l356 lab=vss}
C {wire_cap.sym} 1800 3740 0 0 {name=Cw21}
C {lab_pin.sym} 1800 3710 0 1 {name=l357 lab=m3}
C {lab_pin.sym} 1800 3770 0 1 {name=l358 lab=vss}
C {wire_cap.sym} 2000 3740 0 0 {name=Cw22}
C {lab_pin.sym} 2000 3710 0 1 {name=l359 lab=bn0}
C {lab_pin.sym} 2000 3770 0 1 {name=l360 lab=vss}
C {wire_cap.sym} 2200 3740 0 0 {name=Cw23}
C {lab_pin.sym} 2200 3710 0 1 {name=l361 lab=bs0}
C {lab_pin.sym} 2200 3770 0 1 {name=l362 lab=vss}
C {wire_cap.sym} 2400 3740 0 0 {name=Cw24}
C {lab_pin.sym} 2400 3710 0 1 {name=l363 lab=bn1}
C {lab_pin.sym} 2400 3770 0 1 {name=l364 lab=vss}
C {wire_cap.sym} 200 3940 0 0 {name=Cw25}
C {lab_pin.sym} 200 3910 0 1 {name=l365 lab=bs1}
C {lab_pin.sym} 200 3970 0 1 {name=l366 lab=vss}
C {wire_cap.sym} 400 3940 0 0 {name=Cw26}
C {lab_pin.sym} 400 3910 0 1 {name=l367 lab=bn2}
C {lab_pin.sym} 400 3970 0 1 {name=l368 lab=vss}
C {wire_cap.sym} 600 3940 0 0 {name=Cw27}
C {lab_pin.sym} 600 3910 0 1 {name=l369 lab=bs2}
C {lab_pin.sym} 600 3970 0 1 {name=l370 lab=vss}
C {wire_cap.sym} 800 3940 0 0 {name=Cw28}
C {lab_pin.sym} 800 3910 0 1 {name=l371 lab=bn3}
C {lab_pin.sym} 800 3970 0 1 {name=l372 lab=vss}
C {wire_cap.sym} 1000 3940 0 0 {name=Cw29}
C {lab_pin.sym} 1000 3910 0 1 {name=l373 lab=bs3}
C {lab_pin.sym} 1000 3970 0 1 {name=l374 lab=vss}
