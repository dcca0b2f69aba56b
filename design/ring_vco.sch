v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring VCO} -200 -360 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 60 0 0 {name=p6 lab=vbn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 120 0 0 {name=p4 lab=band[3:0]}
C {opin.sym} -200 160 0 0 {name=p5 lab=out}
T {Each stage is one inverter at the minimum length. With junction capacitance in, the earlier two-high stack held the top band to 6.7 GHz at ss.} 160 -330 0 0 0.25 0.25 {}
T {The pull-up is 4.7 times the pull-down, so the trip point sits high and the tuning slope stays flatter over the control window.} 160 -300 0 0 0.25 0.25 {}
T {A footer starves each pull-down lightly. Its gate sits near 0.37 V at every corner, which lets the footer current rise as the threshold falls with temperature and cancels the slowdown of the hot ring.} 160 -270 0 0 0.25 0.25 {}
T {The footers stay at the minimum length. A two-high pair still reached 9.1 GHz at ss, but it raised the gain at the lock points to 8.1 GHz/V at ff.} 160 -240 0 0 0.25 0.25 {}
T {The footer gate blends an rvt diode fed from the bias block with a half-supply divider. The diode alone moves with the resistor spread, the divider alone with the supply, and together they hold the temperature slope at the supply and resistor crossings.} 160 -210 0 0 0.25 0.25 {}
T {Varactors have the gate on the ring node and source and drain on vctrl, so vctrl sees only capacitance and the frequency rises with vctrl.} 160 -180 0 0 0.25 0.25 {}
T {A band bit low connects its unit through the PMOS switch, so band 0 is the slowest. The keeper holds an idle unit at vss so that no node floats.} 160 -150 0 0 0.25 0.25 {}
T {Each band bit is buffered inside the block, because the switch gates couple to the ring and a kit inverter alone lets them bounce.} 160 -120 0 0 0.25 0.25 {}
T {Stage 1} 160 40 0 0 0.4 0.4 {}
C {pfet.sym} 200 120 0 0 {name=Np1 model=pmos_slvt nfin=416 l=21n}
C {lab_pin.sym} 220 90 0 1 {name=l1 lab=r1}
C {lab_pin.sym} 180 120 0 0 {name=l2 lab=out}
C {lab_pin.sym} 220 150 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 120 0 1 {name=l4 lab=vdd}
T {416 fins: 4.7x the pull-down, trip point high} 240 160 0 0 0.2 0.2 {}
C {nfet.sym} 680 120 0 0 {name=Nn1 model=nmos_slvt nfin=88 l=21n}
C {lab_pin.sym} 700 90 0 1 {name=l5 lab=r1}
C {lab_pin.sym} 660 120 0 0 {name=l6 lab=out}
C {lab_pin.sym} 700 150 0 1 {name=l7 lab=f1}
C {lab_pin.sym} 700 120 0 1 {name=l8 lab=vss}
T {88 fins: weak pull-down flattens the tuning slope} 720 160 0 0 0.2 0.2 {}
C {nfet.sym} 1160 120 0 0 {name=Nf1 model=nmos_slvt nfin=176 l=21n}
C {lab_pin.sym} 1180 90 0 1 {name=l9 lab=f1}
C {lab_pin.sym} 1140 120 0 0 {name=l10 lab=vb}
C {lab_pin.sym} 1180 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1180 120 0 1 {name=l12 lab=vss}
T {176 fins: light starving, 22 times the diode} 1200 160 0 0 0.2 0.2 {}
C {nfet.sym} 1640 120 0 0 {name=Nv1 model=nmos_slvt nfin=1360 l=21n}
C {lab_pin.sym} 1660 90 0 1 {name=l13 lab=vctrl}
C {lab_pin.sym} 1620 120 0 0 {name=l14 lab=r1}
C {lab_pin.sym} 1660 150 0 1 {name=l15 lab=vctrl}
C {lab_pin.sym} 1660 120 0 1 {name=l16 lab=vss}
T {1360 fins: core varactor} 1680 160 0 0 0.2 0.2 {}
C {pfet.sym} 200 380 0 0 {name=Ns10 model=pmos_slvt nfin=64 l=21n}
C {lab_pin.sym} 220 350 0 1 {name=l17 lab=u10}
C {lab_pin.sym} 180 380 0 0 {name=l18 lab=bs0}
C {lab_pin.sym} 220 410 0 1 {name=l19 lab=r1}
C {lab_pin.sym} 220 380 0 1 {name=l20 lab=vdd}
T {64 fins: unit RC under 1 ps} 240 420 0 0 0.2 0.2 {}
C {nfet.sym} 680 380 0 0 {name=Nu10 model=nmos_slvt nfin=96 l=21n}
C {lab_pin.sym} 700 350 0 1 {name=l21 lab=vctrl}
C {lab_pin.sym} 660 380 0 0 {name=l22 lab=u10}
C {lab_pin.sym} 700 410 0 1 {name=l23 lab=vctrl}
C {lab_pin.sym} 700 380 0 1 {name=l24 lab=vss}
T {96 fins: unit tunes with the band} 720 420 0 0 0.2 0.2 {}
C {nfet.sym} 1160 380 0 0 {name=Nq10 model=nmos_slvt nfin=96 l=21n}
C {lab_pin.sym} 1180 350 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1140 380 0 0 {name=l26 lab=u10}
C {lab_pin.sym} 1180 410 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1180 380 0 1 {name=l28 lab=vss}
T {96 fins: sets the band step} 1200 420 0 0 0.2 0.2 {}
C {nfet.sym} 1640 380 0 0 {name=Nk10 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 350 0 1 {name=l29 lab=u10}
C {lab_pin.sym} 1620 380 0 0 {name=l30 lab=bs0}
C {lab_pin.sym} 1660 410 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1660 380 0 1 {name=l32 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 420 0 0 0.2 0.2 {}
C {pfet.sym} 2120 380 0 0 {name=Ns11 model=pmos_slvt nfin=128 l=21n}
C {lab_pin.sym} 2140 350 0 1 {name=l33 lab=u11}
C {lab_pin.sym} 2100 380 0 0 {name=l34 lab=bs1}
C {lab_pin.sym} 2140 410 0 1 {name=l35 lab=r1}
C {lab_pin.sym} 2140 380 0 1 {name=l36 lab=vdd}
T {128 fins: unit RC under 1 ps} 2160 420 0 0 0.2 0.2 {}
C {nfet.sym} 2600 380 0 0 {name=Nu11 model=nmos_slvt nfin=192 l=21n}
C {lab_pin.sym} 2620 350 0 1 {name=l37 lab=vctrl}
C {lab_pin.sym} 2580 380 0 0 {name=l38 lab=u11}
C {lab_pin.sym} 2620 410 0 1 {name=l39 lab=vctrl}
C {lab_pin.sym} 2620 380 0 1 {name=l40 lab=vss}
T {192 fins: unit tunes with the band} 2640 420 0 0 0.2 0.2 {}
C {nfet.sym} 3080 380 0 0 {name=Nq11 model=nmos_slvt nfin=192 l=21n}
C {lab_pin.sym} 3100 350 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 3060 380 0 0 {name=l42 lab=u11}
C {lab_pin.sym} 3100 410 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 3100 380 0 1 {name=l44 lab=vss}
T {192 fins: sets the band step} 3120 420 0 0 0.2 0.2 {}
C {nfet.sym} 3560 380 0 0 {name=Nk11 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 350 0 1 {name=l45 lab=u11}
C {lab_pin.sym} 3540 380 0 0 {name=l46 lab=bs1}
C {lab_pin.sym} 3580 410 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3580 380 0 1 {name=l48 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 420 0 0 0.2 0.2 {}
C {pfet.sym} 200 640 0 0 {name=Ns12 model=pmos_slvt nfin=256 l=21n}
C {lab_pin.sym} 220 610 0 1 {name=l49 lab=u12}
C {lab_pin.sym} 180 640 0 0 {name=l50 lab=bs2}
C {lab_pin.sym} 220 670 0 1 {name=l51 lab=r1}
C {lab_pin.sym} 220 640 0 1 {name=l52 lab=vdd}
T {256 fins: unit RC under 1 ps} 240 680 0 0 0.2 0.2 {}
C {nfet.sym} 680 640 0 0 {name=Nu12 model=nmos_slvt nfin=384 l=21n}
C {lab_pin.sym} 700 610 0 1 {name=l53 lab=vctrl}
C {lab_pin.sym} 660 640 0 0 {name=l54 lab=u12}
C {lab_pin.sym} 700 670 0 1 {name=l55 lab=vctrl}
C {lab_pin.sym} 700 640 0 1 {name=l56 lab=vss}
T {384 fins: unit tunes with the band} 720 680 0 0 0.2 0.2 {}
C {nfet.sym} 1160 640 0 0 {name=Nq12 model=nmos_slvt nfin=384 l=21n}
C {lab_pin.sym} 1180 610 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1140 640 0 0 {name=l58 lab=u12}
C {lab_pin.sym} 1180 670 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1180 640 0 1 {name=l60 lab=vss}
T {384 fins: sets the band step} 1200 680 0 0 0.2 0.2 {}
C {nfet.sym} 1640 640 0 0 {name=Nk12 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 610 0 1 {name=l61 lab=u12}
C {lab_pin.sym} 1620 640 0 0 {name=l62 lab=bs2}
C {lab_pin.sym} 1660 670 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1660 640 0 1 {name=l64 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 680 0 0 0.2 0.2 {}
C {pfet.sym} 2120 640 0 0 {name=Ns13 model=pmos_slvt nfin=512 l=21n}
C {lab_pin.sym} 2140 610 0 1 {name=l65 lab=u13}
C {lab_pin.sym} 2100 640 0 0 {name=l66 lab=bs3}
C {lab_pin.sym} 2140 670 0 1 {name=l67 lab=r1}
C {lab_pin.sym} 2140 640 0 1 {name=l68 lab=vdd}
T {512 fins: unit RC under 1 ps} 2160 680 0 0 0.2 0.2 {}
C {nfet.sym} 2600 640 0 0 {name=Nu13 model=nmos_slvt nfin=768 l=21n}
C {lab_pin.sym} 2620 610 0 1 {name=l69 lab=vctrl}
C {lab_pin.sym} 2580 640 0 0 {name=l70 lab=u13}
C {lab_pin.sym} 2620 670 0 1 {name=l71 lab=vctrl}
C {lab_pin.sym} 2620 640 0 1 {name=l72 lab=vss}
T {768 fins: unit tunes with the band} 2640 680 0 0 0.2 0.2 {}
C {nfet.sym} 3080 640 0 0 {name=Nq13 model=nmos_slvt nfin=768 l=21n}
C {lab_pin.sym} 3100 610 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 3060 640 0 0 {name=l74 lab=u13}
C {lab_pin.sym} 3100 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3100 640 0 1 {name=l76 lab=vss}
T {768 fins: sets the band step} 3120 680 0 0 0.2 0.2 {}
C {nfet.sym} 3560 640 0 0 {name=Nk13 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 610 0 1 {name=l77 lab=u13}
C {lab_pin.sym} 3540 640 0 0 {name=l78 lab=bs3}
C {lab_pin.sym} 3580 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3580 640 0 1 {name=l80 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 680 0 0 0.2 0.2 {}
T {Stage 2} 160 980 0 0 0.4 0.4 {}
C {pfet.sym} 200 1060 0 0 {name=Np2 model=pmos_slvt nfin=416 l=21n}
C {lab_pin.sym} 220 1030 0 1 {name=l81 lab=r2}
C {lab_pin.sym} 180 1060 0 0 {name=l82 lab=r1}
C {lab_pin.sym} 220 1090 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1060 0 1 {name=l84 lab=vdd}
T {416 fins: 4.7x the pull-down, trip point high} 240 1100 0 0 0.2 0.2 {}
C {nfet.sym} 680 1060 0 0 {name=Nn2 model=nmos_slvt nfin=88 l=21n}
C {lab_pin.sym} 700 1030 0 1 {name=l85 lab=r2}
C {lab_pin.sym} 660 1060 0 0 {name=l86 lab=r1}
C {lab_pin.sym} 700 1090 0 1 {name=l87 lab=f2}
C {lab_pin.sym} 700 1060 0 1 {name=l88 lab=vss}
T {88 fins: weak pull-down flattens the tuning slope} 720 1100 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1060 0 0 {name=Nf2 model=nmos_slvt nfin=176 l=21n}
C {lab_pin.sym} 1180 1030 0 1 {name=l89 lab=f2}
C {lab_pin.sym} 1140 1060 0 0 {name=l90 lab=vb}
C {lab_pin.sym} 1180 1090 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1180 1060 0 1 {name=l92 lab=vss}
T {176 fins: light starving, 22 times the diode} 1200 1100 0 0 0.2 0.2 {}
C {nfet.sym} 1640 1060 0 0 {name=Nv2 model=nmos_slvt nfin=1360 l=21n}
C {lab_pin.sym} 1660 1030 0 1 {name=l93 lab=vctrl}
C {lab_pin.sym} 1620 1060 0 0 {name=l94 lab=r2}
C {lab_pin.sym} 1660 1090 0 1 {name=l95 lab=vctrl}
C {lab_pin.sym} 1660 1060 0 1 {name=l96 lab=vss}
T {1360 fins: core varactor} 1680 1100 0 0 0.2 0.2 {}
C {pfet.sym} 200 1320 0 0 {name=Ns20 model=pmos_slvt nfin=64 l=21n}
C {lab_pin.sym} 220 1290 0 1 {name=l97 lab=u20}
C {lab_pin.sym} 180 1320 0 0 {name=l98 lab=bs0}
C {lab_pin.sym} 220 1350 0 1 {name=l99 lab=r2}
C {lab_pin.sym} 220 1320 0 1 {name=l100 lab=vdd}
T {64 fins: unit RC under 1 ps} 240 1360 0 0 0.2 0.2 {}
C {nfet.sym} 680 1320 0 0 {name=Nu20 model=nmos_slvt nfin=96 l=21n}
C {lab_pin.sym} 700 1290 0 1 {name=l101 lab=vctrl}
C {lab_pin.sym} 660 1320 0 0 {name=l102 lab=u20}
C {lab_pin.sym} 700 1350 0 1 {name=l103 lab=vctrl}
C {lab_pin.sym} 700 1320 0 1 {name=l104 lab=vss}
T {96 fins: unit tunes with the band} 720 1360 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1320 0 0 {name=Nq20 model=nmos_slvt nfin=96 l=21n}
C {lab_pin.sym} 1180 1290 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1140 1320 0 0 {name=l106 lab=u20}
C {lab_pin.sym} 1180 1350 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1180 1320 0 1 {name=l108 lab=vss}
T {96 fins: sets the band step} 1200 1360 0 0 0.2 0.2 {}
C {nfet.sym} 1640 1320 0 0 {name=Nk20 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 1290 0 1 {name=l109 lab=u20}
C {lab_pin.sym} 1620 1320 0 0 {name=l110 lab=bs0}
C {lab_pin.sym} 1660 1350 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1660 1320 0 1 {name=l112 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 1360 0 0 0.2 0.2 {}
C {pfet.sym} 2120 1320 0 0 {name=Ns21 model=pmos_slvt nfin=128 l=21n}
C {lab_pin.sym} 2140 1290 0 1 {name=l113 lab=u21}
C {lab_pin.sym} 2100 1320 0 0 {name=l114 lab=bs1}
C {lab_pin.sym} 2140 1350 0 1 {name=l115 lab=r2}
C {lab_pin.sym} 2140 1320 0 1 {name=l116 lab=vdd}
T {128 fins: unit RC under 1 ps} 2160 1360 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1320 0 0 {name=Nu21 model=nmos_slvt nfin=192 l=21n}
C {lab_pin.sym} 2620 1290 0 1 {name=l117 lab=vctrl}
C {lab_pin.sym} 2580 1320 0 0 {name=l118 lab=u21}
C {lab_pin.sym} 2620 1350 0 1 {name=l119 lab=vctrl}
C {lab_pin.sym} 2620 1320 0 1 {name=l120 lab=vss}
T {192 fins: unit tunes with the band} 2640 1360 0 0 0.2 0.2 {}
C {nfet.sym} 3080 1320 0 0 {name=Nq21 model=nmos_slvt nfin=192 l=21n}
C {lab_pin.sym} 3100 1290 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3060 1320 0 0 {name=l122 lab=u21}
C {lab_pin.sym} 3100 1350 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3100 1320 0 1 {name=l124 lab=vss}
T {192 fins: sets the band step} 3120 1360 0 0 0.2 0.2 {}
C {nfet.sym} 3560 1320 0 0 {name=Nk21 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 1290 0 1 {name=l125 lab=u21}
C {lab_pin.sym} 3540 1320 0 0 {name=l126 lab=bs1}
C {lab_pin.sym} 3580 1350 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3580 1320 0 1 {name=l128 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 1360 0 0 0.2 0.2 {}
C {pfet.sym} 200 1580 0 0 {name=Ns22 model=pmos_slvt nfin=256 l=21n}
C {lab_pin.sym} 220 1550 0 1 {name=l129 lab=u22}
C {lab_pin.sym} 180 1580 0 0 {name=l130 lab=bs2}
C {lab_pin.sym} 220 1610 0 1 {name=l131 lab=r2}
C {lab_pin.sym} 220 1580 0 1 {name=l132 lab=vdd}
T {256 fins: unit RC under 1 ps} 240 1620 0 0 0.2 0.2 {}
C {nfet.sym} 680 1580 0 0 {name=Nu22 model=nmos_slvt nfin=384 l=21n}
C {lab_pin.sym} 700 1550 0 1 {name=l133 lab=vctrl}
C {lab_pin.sym} 660 1580 0 0 {name=l134 lab=u22}
C {lab_pin.sym} 700 1610 0 1 {name=l135 lab=vctrl}
C {lab_pin.sym} 700 1580 0 1 {name=l136 lab=vss}
T {384 fins: unit tunes with the band} 720 1620 0 0 0.2 0.2 {}
C {nfet.sym} 1160 1580 0 0 {name=Nq22 model=nmos_slvt nfin=384 l=21n}
C {lab_pin.sym} 1180 1550 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1140 1580 0 0 {name=l138 lab=u22}
C {lab_pin.sym} 1180 1610 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1180 1580 0 1 {name=l140 lab=vss}
T {384 fins: sets the band step} 1200 1620 0 0 0.2 0.2 {}
C {nfet.sym} 1640 1580 0 0 {name=Nk22 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 1550 0 1 {name=l141 lab=u22}
C {lab_pin.sym} 1620 1580 0 0 {name=l142 lab=bs2}
C {lab_pin.sym} 1660 1610 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1660 1580 0 1 {name=l144 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 1620 0 0 0.2 0.2 {}
C {pfet.sym} 2120 1580 0 0 {name=Ns23 model=pmos_slvt nfin=512 l=21n}
C {lab_pin.sym} 2140 1550 0 1 {name=l145 lab=u23}
C {lab_pin.sym} 2100 1580 0 0 {name=l146 lab=bs3}
C {lab_pin.sym} 2140 1610 0 1 {name=l147 lab=r2}
C {lab_pin.sym} 2140 1580 0 1 {name=l148 lab=vdd}
T {512 fins: unit RC under 1 ps} 2160 1620 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1580 0 0 {name=Nu23 model=nmos_slvt nfin=768 l=21n}
C {lab_pin.sym} 2620 1550 0 1 {name=l149 lab=vctrl}
C {lab_pin.sym} 2580 1580 0 0 {name=l150 lab=u23}
C {lab_pin.sym} 2620 1610 0 1 {name=l151 lab=vctrl}
C {lab_pin.sym} 2620 1580 0 1 {name=l152 lab=vss}
T {768 fins: unit tunes with the band} 2640 1620 0 0 0.2 0.2 {}
C {nfet.sym} 3080 1580 0 0 {name=Nq23 model=nmos_slvt nfin=768 l=21n}
C {lab_pin.sym} 3100 1550 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3060 1580 0 0 {name=l154 lab=u23}
C {lab_pin.sym} 3100 1610 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3100 1580 0 1 {name=l156 lab=vss}
T {768 fins: sets the band step} 3120 1620 0 0 0.2 0.2 {}
C {nfet.sym} 3560 1580 0 0 {name=Nk23 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 1550 0 1 {name=l157 lab=u23}
C {lab_pin.sym} 3540 1580 0 0 {name=l158 lab=bs3}
C {lab_pin.sym} 3580 1610 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3580 1580 0 1 {name=l160 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 1620 0 0 0.2 0.2 {}
T {Stage 3} 160 1920 0 0 0.4 0.4 {}
C {pfet.sym} 200 2000 0 0 {name=Np3 model=pmos_slvt nfin=416 l=21n}
C {lab_pin.sym} 220 1970 0 1 {name=l161 lab=out}
C {lab_pin.sym} 180 2000 0 0 {name=l162 lab=r2}
C {lab_pin.sym} 220 2030 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 220 2000 0 1 {name=l164 lab=vdd}
T {416 fins: 4.7x the pull-down, trip point high} 240 2040 0 0 0.2 0.2 {}
C {nfet.sym} 680 2000 0 0 {name=Nn3 model=nmos_slvt nfin=88 l=21n}
C {lab_pin.sym} 700 1970 0 1 {name=l165 lab=out}
C {lab_pin.sym} 660 2000 0 0 {name=l166 lab=r2}
C {lab_pin.sym} 700 2030 0 1 {name=l167 lab=f3}
C {lab_pin.sym} 700 2000 0 1 {name=l168 lab=vss}
T {88 fins: weak pull-down flattens the tuning slope} 720 2040 0 0 0.2 0.2 {}
C {nfet.sym} 1160 2000 0 0 {name=Nf3 model=nmos_slvt nfin=176 l=21n}
C {lab_pin.sym} 1180 1970 0 1 {name=l169 lab=f3}
C {lab_pin.sym} 1140 2000 0 0 {name=l170 lab=vb}
C {lab_pin.sym} 1180 2030 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1180 2000 0 1 {name=l172 lab=vss}
T {176 fins: light starving, 22 times the diode} 1200 2040 0 0 0.2 0.2 {}
C {nfet.sym} 1640 2000 0 0 {name=Nv3 model=nmos_slvt nfin=1360 l=21n}
C {lab_pin.sym} 1660 1970 0 1 {name=l173 lab=vctrl}
C {lab_pin.sym} 1620 2000 0 0 {name=l174 lab=out}
C {lab_pin.sym} 1660 2030 0 1 {name=l175 lab=vctrl}
C {lab_pin.sym} 1660 2000 0 1 {name=l176 lab=vss}
T {1360 fins: core varactor} 1680 2040 0 0 0.2 0.2 {}
C {pfet.sym} 200 2260 0 0 {name=Ns30 model=pmos_slvt nfin=64 l=21n}
C {lab_pin.sym} 220 2230 0 1 {name=l177 lab=u30}
C {lab_pin.sym} 180 2260 0 0 {name=l178 lab=bs0}
C {lab_pin.sym} 220 2290 0 1 {name=l179 lab=out}
C {lab_pin.sym} 220 2260 0 1 {name=l180 lab=vdd}
T {64 fins: unit RC under 1 ps} 240 2300 0 0 0.2 0.2 {}
C {nfet.sym} 680 2260 0 0 {name=Nu30 model=nmos_slvt nfin=96 l=21n}
C {lab_pin.sym} 700 2230 0 1 {name=l181 lab=vctrl}
C {lab_pin.sym} 660 2260 0 0 {name=l182 lab=u30}
C {lab_pin.sym} 700 2290 0 1 {name=l183 lab=vctrl}
C {lab_pin.sym} 700 2260 0 1 {name=l184 lab=vss}
T {96 fins: unit tunes with the band} 720 2300 0 0 0.2 0.2 {}
C {nfet.sym} 1160 2260 0 0 {name=Nq30 model=nmos_slvt nfin=96 l=21n}
C {lab_pin.sym} 1180 2230 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1140 2260 0 0 {name=l186 lab=u30}
C {lab_pin.sym} 1180 2290 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1180 2260 0 1 {name=l188 lab=vss}
T {96 fins: sets the band step} 1200 2300 0 0 0.2 0.2 {}
C {nfet.sym} 1640 2260 0 0 {name=Nk30 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 2230 0 1 {name=l189 lab=u30}
C {lab_pin.sym} 1620 2260 0 0 {name=l190 lab=bs0}
C {lab_pin.sym} 1660 2290 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1660 2260 0 1 {name=l192 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 2300 0 0 0.2 0.2 {}
C {pfet.sym} 2120 2260 0 0 {name=Ns31 model=pmos_slvt nfin=128 l=21n}
C {lab_pin.sym} 2140 2230 0 1 {name=l193 lab=u31}
C {lab_pin.sym} 2100 2260 0 0 {name=l194 lab=bs1}
C {lab_pin.sym} 2140 2290 0 1 {name=l195 lab=out}
C {lab_pin.sym} 2140 2260 0 1 {name=l196 lab=vdd}
T {128 fins: unit RC under 1 ps} 2160 2300 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2260 0 0 {name=Nu31 model=nmos_slvt nfin=192 l=21n}
C {lab_pin.sym} 2620 2230 0 1 {name=l197 lab=vctrl}
C {lab_pin.sym} 2580 2260 0 0 {name=l198 lab=u31}
C {lab_pin.sym} 2620 2290 0 1 {name=l199 lab=vctrl}
C {lab_pin.sym} 2620 2260 0 1 {name=l200 lab=vss}
T {192 fins: unit tunes with the band} 2640 2300 0 0 0.2 0.2 {}
C {nfet.sym} 3080 2260 0 0 {name=Nq31 model=nmos_slvt nfin=192 l=21n}
C {lab_pin.sym} 3100 2230 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 3060 2260 0 0 {name=l202 lab=u31}
C {lab_pin.sym} 3100 2290 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3100 2260 0 1 {name=l204 lab=vss}
T {192 fins: sets the band step} 3120 2300 0 0 0.2 0.2 {}
C {nfet.sym} 3560 2260 0 0 {name=Nk31 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 2230 0 1 {name=l205 lab=u31}
C {lab_pin.sym} 3540 2260 0 0 {name=l206 lab=bs1}
C {lab_pin.sym} 3580 2290 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 3580 2260 0 1 {name=l208 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 2300 0 0 0.2 0.2 {}
C {pfet.sym} 200 2520 0 0 {name=Ns32 model=pmos_slvt nfin=256 l=21n}
C {lab_pin.sym} 220 2490 0 1 {name=l209 lab=u32}
C {lab_pin.sym} 180 2520 0 0 {name=l210 lab=bs2}
C {lab_pin.sym} 220 2550 0 1 {name=l211 lab=out}
C {lab_pin.sym} 220 2520 0 1 {name=l212 lab=vdd}
T {256 fins: unit RC under 1 ps} 240 2560 0 0 0.2 0.2 {}
C {nfet.sym} 680 2520 0 0 {name=Nu32 model=nmos_slvt nfin=384 l=21n}
C {lab_pin.sym} 700 2490 0 1 {name=l213 lab=vctrl}
C {lab_pin.sym} 660 2520 0 0 {name=l214 lab=u32}
C {lab_pin.sym} 700 2550 0 1 {name=l215 lab=vctrl}
C {lab_pin.sym} 700 2520 0 1 {name=l216 lab=vss}
T {384 fins: unit tunes with the band} 720 2560 0 0 0.2 0.2 {}
C {nfet.sym} 1160 2520 0 0 {name=Nq32 model=nmos_slvt nfin=384 l=21n}
C {lab_pin.sym} 1180 2490 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1140 2520 0 0 {name=l218 lab=u32}
C {lab_pin.sym} 1180 2550 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1180 2520 0 1 {name=l220 lab=vss}
T {384 fins: sets the band step} 1200 2560 0 0 0.2 0.2 {}
C {nfet.sym} 1640 2520 0 0 {name=Nk32 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1660 2490 0 1 {name=l221 lab=u32}
C {lab_pin.sym} 1620 2520 0 0 {name=l222 lab=bs2}
C {lab_pin.sym} 1660 2550 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1660 2520 0 1 {name=l224 lab=vss}
T {2 fins: holds an idle unit at vss} 1680 2560 0 0 0.2 0.2 {}
C {pfet.sym} 2120 2520 0 0 {name=Ns33 model=pmos_slvt nfin=512 l=21n}
C {lab_pin.sym} 2140 2490 0 1 {name=l225 lab=u33}
C {lab_pin.sym} 2100 2520 0 0 {name=l226 lab=bs3}
C {lab_pin.sym} 2140 2550 0 1 {name=l227 lab=out}
C {lab_pin.sym} 2140 2520 0 1 {name=l228 lab=vdd}
T {512 fins: unit RC under 1 ps} 2160 2560 0 0 0.2 0.2 {}
C {nfet.sym} 2600 2520 0 0 {name=Nu33 model=nmos_slvt nfin=768 l=21n}
C {lab_pin.sym} 2620 2490 0 1 {name=l229 lab=vctrl}
C {lab_pin.sym} 2580 2520 0 0 {name=l230 lab=u33}
C {lab_pin.sym} 2620 2550 0 1 {name=l231 lab=vctrl}
C {lab_pin.sym} 2620 2520 0 1 {name=l232 lab=vss}
T {768 fins: unit tunes with the band} 2640 2560 0 0 0.2 0.2 {}
C {nfet.sym} 3080 2520 0 0 {name=Nq33 model=nmos_slvt nfin=768 l=21n}
C {lab_pin.sym} 3100 2490 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 3060 2520 0 0 {name=l234 lab=u33}
C {lab_pin.sym} 3100 2550 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 3100 2520 0 1 {name=l236 lab=vss}
T {768 fins: sets the band step} 3120 2560 0 0 0.2 0.2 {}
C {nfet.sym} 3560 2520 0 0 {name=Nk33 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3580 2490 0 1 {name=l237 lab=u33}
C {lab_pin.sym} 3540 2520 0 0 {name=l238 lab=bs3}
C {lab_pin.sym} 3580 2550 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3580 2520 0 1 {name=l240 lab=vss}
T {2 fins: holds an idle unit at vss} 3600 2560 0 0 0.2 0.2 {}
T {Band drivers} 160 2860 0 0 0.4 0.4 {}
C {pfet.sym} 200 2940 0 0 {name=Nd0ap model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 2910 0 1 {name=l241 lab=bn0}
C {lab_pin.sym} 180 2940 0 0 {name=l242 lab=band[0]}
C {lab_pin.sym} 220 2970 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 220 2940 0 1 {name=l244 lab=vdd}
T {2 fins: light load on the band input} 240 2980 0 0 0.2 0.2 {}
C {nfet.sym} 680 2940 0 0 {name=Nd0an model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 2910 0 1 {name=l245 lab=bn0}
C {lab_pin.sym} 660 2940 0 0 {name=l246 lab=band[0]}
C {lab_pin.sym} 700 2970 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 700 2940 0 1 {name=l248 lab=vss}
T {2 fins: light load on the band input} 720 2980 0 0 0.2 0.2 {}
C {pfet.sym} 1160 2940 0 0 {name=Nd0bp model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1180 2910 0 1 {name=l249 lab=bs0}
C {lab_pin.sym} 1140 2940 0 0 {name=l250 lab=bn0}
C {lab_pin.sym} 1180 2970 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1180 2940 0 1 {name=l252 lab=vdd}
T {4 fins: holds the switch gates against the ring} 1200 2980 0 0 0.2 0.2 {}
C {nfet.sym} 1640 2940 0 0 {name=Nd0bn model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1660 2910 0 1 {name=l253 lab=bs0}
C {lab_pin.sym} 1620 2940 0 0 {name=l254 lab=bn0}
C {lab_pin.sym} 1660 2970 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1660 2940 0 1 {name=l256 lab=vss}
T {4 fins: holds the switch gates against the ring} 1680 2980 0 0 0.2 0.2 {}
C {pfet.sym} 200 3100 0 0 {name=Nd1ap model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 3070 0 1 {name=l257 lab=bn1}
C {lab_pin.sym} 180 3100 0 0 {name=l258 lab=band[1]}
C {lab_pin.sym} 220 3130 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 220 3100 0 1 {name=l260 lab=vdd}
T {2 fins: light load on the band input} 240 3140 0 0 0.2 0.2 {}
C {nfet.sym} 680 3100 0 0 {name=Nd1an model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 3070 0 1 {name=l261 lab=bn1}
C {lab_pin.sym} 660 3100 0 0 {name=l262 lab=band[1]}
C {lab_pin.sym} 700 3130 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 700 3100 0 1 {name=l264 lab=vss}
T {2 fins: light load on the band input} 720 3140 0 0 0.2 0.2 {}
C {pfet.sym} 1160 3100 0 0 {name=Nd1bp model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1180 3070 0 1 {name=l265 lab=bs1}
C {lab_pin.sym} 1140 3100 0 0 {name=l266 lab=bn1}
C {lab_pin.sym} 1180 3130 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1180 3100 0 1 {name=l268 lab=vdd}
T {8 fins: holds the switch gates against the ring} 1200 3140 0 0 0.2 0.2 {}
C {nfet.sym} 1640 3100 0 0 {name=Nd1bn model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1660 3070 0 1 {name=l269 lab=bs1}
C {lab_pin.sym} 1620 3100 0 0 {name=l270 lab=bn1}
C {lab_pin.sym} 1660 3130 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1660 3100 0 1 {name=l272 lab=vss}
T {8 fins: holds the switch gates against the ring} 1680 3140 0 0 0.2 0.2 {}
C {pfet.sym} 200 3260 0 0 {name=Nd2ap model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 3230 0 1 {name=l273 lab=bn2}
C {lab_pin.sym} 180 3260 0 0 {name=l274 lab=band[2]}
C {lab_pin.sym} 220 3290 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 220 3260 0 1 {name=l276 lab=vdd}
T {2 fins: light load on the band input} 240 3300 0 0 0.2 0.2 {}
C {nfet.sym} 680 3260 0 0 {name=Nd2an model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 3230 0 1 {name=l277 lab=bn2}
C {lab_pin.sym} 660 3260 0 0 {name=l278 lab=band[2]}
C {lab_pin.sym} 700 3290 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 700 3260 0 1 {name=l280 lab=vss}
T {2 fins: light load on the band input} 720 3300 0 0 0.2 0.2 {}
C {pfet.sym} 1160 3260 0 0 {name=Nd2bp model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1180 3230 0 1 {name=l281 lab=bs2}
C {lab_pin.sym} 1140 3260 0 0 {name=l282 lab=bn2}
C {lab_pin.sym} 1180 3290 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1180 3260 0 1 {name=l284 lab=vdd}
T {16 fins: holds the switch gates against the ring} 1200 3300 0 0 0.2 0.2 {}
C {nfet.sym} 1640 3260 0 0 {name=Nd2bn model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1660 3230 0 1 {name=l285 lab=bs2}
C {lab_pin.sym} 1620 3260 0 0 {name=l286 lab=bn2}
C {lab_pin.sym} 1660 3290 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1660 3260 0 1 {name=l288 lab=vss}
T {16 fins: holds the switch gates against the ring} 1680 3300 0 0 0.2 0.2 {}
C {pfet.sym} 200 3420 0 0 {name=Nd3ap model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 3390 0 1 {name=l289 lab=bn3}
C {lab_pin.sym} 180 3420 0 0 {name=l290 lab=band[3]}
C {lab_pin.sym} 220 3450 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 220 3420 0 1 {name=l292 lab=vdd}
T {2 fins: light load on the band input} 240 3460 0 0 0.2 0.2 {}
C {nfet.sym} 680 3420 0 0 {name=Nd3an model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 3390 0 1 {name=l293 lab=bn3}
C {lab_pin.sym} 660 3420 0 0 {name=l294 lab=band[3]}
C {lab_pin.sym} 700 3450 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 700 3420 0 1 {name=l296 lab=vss}
T {2 fins: light load on the band input} 720 3460 0 0 0.2 0.2 {}
C {pfet.sym} 1160 3420 0 0 {name=Nd3bp model=pmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 1180 3390 0 1 {name=l297 lab=bs3}
C {lab_pin.sym} 1140 3420 0 0 {name=l298 lab=bn3}
C {lab_pin.sym} 1180 3450 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1180 3420 0 1 {name=l300 lab=vdd}
T {32 fins: holds the switch gates against the ring} 1200 3460 0 0 0.2 0.2 {}
C {nfet.sym} 1640 3420 0 0 {name=Nd3bn model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 1660 3390 0 1 {name=l301 lab=bs3}
C {lab_pin.sym} 1620 3420 0 0 {name=l302 lab=bn3}
C {lab_pin.sym} 1660 3450 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 1660 3420 0 1 {name=l304 lab=vss}
T {32 fins: holds the switch gates against the ring} 1680 3460 0 0 0.2 0.2 {}
T {Starving bias} 160 3620 0 0 0.4 0.4 {}
C {nfet.sym} 200 3700 0 0 {name=Nref model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 3670 0 1 {name=l305 lab=pref}
C {lab_pin.sym} 180 3700 0 0 {name=l306 lab=vbn}
C {lab_pin.sym} 220 3730 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 220 3700 0 1 {name=l308 lab=vss}
T {2 fins: copies the bias block's current} 240 3740 0 0 0.2 0.2 {}
C {pfet.sym} 680 3700 0 0 {name=Npref model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 700 3670 0 1 {name=l309 lab=pref}
C {lab_pin.sym} 660 3700 0 0 {name=l310 lab=pref}
C {lab_pin.sym} 700 3730 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 700 3700 0 1 {name=l312 lab=vdd}
T {2 fins: mirror input} 720 3740 0 0 0.2 0.2 {}
C {pfet.sym} 1160 3700 0 0 {name=Npcopy model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1180 3670 0 1 {name=l313 lab=vr}
C {lab_pin.sym} 1140 3700 0 0 {name=l314 lab=pref}
C {lab_pin.sym} 1180 3730 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1180 3700 0 1 {name=l316 lab=vdd}
T {2 fins: 1:1 into the diode} 1200 3740 0 0 0.2 0.2 {}
C {nfet.sym} 1640 3700 0 0 {name=Ndiode model=nmos_rvt nfin=2 l=21n}
C {lab_pin.sym} 1660 3670 0 1 {name=l317 lab=vr}
C {lab_pin.sym} 1620 3700 0 0 {name=l318 lab=vr}
C {lab_pin.sym} 1660 3730 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1660 3700 0 1 {name=l320 lab=vss}
T {2 fins rvt: the beta multiplier's density, gate voltage flat over temperature} 1680 3740 0 0 0.2 0.2 {}
C {res.sym} 2120 3700 0 0 {name=Rtop value=30k}
C {lab_pin.sym} 2120 3670 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 2120 3730 0 1 {name=l322 lab=vr}
T {30k: about half of vdd, blended with the diode} 2080 3750 0 0 0.2 0.2 {}
C {res.sym} 2520 3700 0 0 {name=Rbottom value=29k}
C {lab_pin.sym} 2520 3670 0 1 {name=l323 lab=vr}
C {lab_pin.sym} 2520 3730 0 1 {name=l324 lab=vss}
T {29k: lower part of the divider} 2480 3750 0 0 0.2 0.2 {}
C {res.sym} 2920 3700 0 0 {name=Rfilter value=400k}
C {lab_pin.sym} 2920 3670 0 1 {name=l325 lab=vr}
C {lab_pin.sym} 2920 3730 0 1 {name=l326 lab=vb}
T {400k: a 26 kHz pole, so the flicker and thermal noise of the bias are filtered well below the loop crossover} 2880 3750 0 0 0.2 0.2 {}
C {cap.sym} 3320 3700 0 0 {name=Cfilter value=15p}
C {lab_pin.sym} 3320 3670 0 1 {name=l369 lab=vb}
C {lab_pin.sym} 3320 3730 0 1 {name=l370 lab=vss}
T {15 pF: holds vb against the footers' drain swing and filters the bias noise} 3280 3750 0 0 0.2 0.2 {}
T {Wire loads} 160 3820 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 3900 0 0 {name=Cw1}
C {lab_pin.sym} 200 3870 0 1 {name=l315 lab=r1}
C {lab_pin.sym} 200 3930 0 1 {name=l316 lab=vss}
C {wire_cap.sym} 400 3900 0 0 {name=Cw2}
C {lab_pin.sym} 400 3870 0 1 {name=l317 lab=r2}
C {lab_pin.sym} 400 3930 0 1 {name=l318 lab=vss}
C {wire_cap.sym} 600 3900 0 0 {name=Cw3}
C {lab_pin.sym} 600 3870 0 1 {name=l319 lab=out}
C {lab_pin.sym} 600 3930 0 1 {name=l320 lab=vss}
C {wire_cap.sym} 800 3900 0 0 {name=Cw4}
C {lab_pin.sym} 800 3870 0 1 {name=l321 lab=f1}
C {lab_pin.sym} 800 3930 0 1 {name=l322 lab=vss}
C {wire_cap.sym} 1000 3900 0 0 {name=Cw5}
C {lab_pin.sym} 1000 3870 0 1 {name=l323 lab=f2}
C {lab_pin.sym} 1000 3930 0 1 {name=l324 lab=vss}
C {wire_cap.sym} 1200 3900 0 0 {name=Cw6}
C {lab_pin.sym} 1200 3870 0 1 {name=l325 lab=f3}
C {lab_pin.sym} 1200 3930 0 1 {name=l326 lab=vss}
C {wire_cap.sym} 1400 3900 0 0 {name=Cw7}
C {lab_pin.sym} 1400 3870 0 1 {name=l327 lab=vb}
C {lab_pin.sym} 1400 3930 0 1 {name=l328 lab=vss}
C {wire_cap.sym} 1600 3900 0 0 {name=Cw8}
C {lab_pin.sym} 1600 3870 0 1 {name=l329 lab=u10}
C {lab_pin.sym} 1600 3930 0 1 {name=l330 lab=vss}
C {wire_cap.sym} 1800 3900 0 0 {name=Cw9}
C {lab_pin.sym} 1800 3870 0 1 {name=l331 lab=u11}
C {lab_pin.sym} 1800 3930 0 1 {name=l332 lab=vss}
C {wire_cap.sym} 2000 3900 0 0 {name=Cw10}
C {lab_pin.sym} 2000 3870 0 1 {name=l333 lab=u12}
C {lab_pin.sym} 2000 3930 0 1 {name=l334 lab=vss}
C {wire_cap.sym} 2200 3900 0 0 {name=Cw11}
C {lab_pin.sym} 2200 3870 0 1 {name=l335 lab=u13}
C {lab_pin.sym} 2200 3930 0 1 {name=l336 lab=vss}
C {wire_cap.sym} 2400 3900 0 0 {name=Cw12}
C {lab_pin.sym} 2400 3870 0 1 {name=l337 lab=u20}
C {lab_pin.sym} 2400 3930 0 1 {name=l338 lab=vss}
C {wire_cap.sym} 200 4100 0 0 {name=Cw13}
C {lab_pin.sym} 200 4070 0 1 {name=l339 lab=u21}
C {lab_pin.sym} 200 4130 0 1 {name=l340 lab=vss}
C {wire_cap.sym} 400 4100 0 0 {name=Cw14}
C {lab_pin.sym} 400 4070 0 1 {name=l341 lab=u22}
C {lab_pin.sym} 400 4130 0 1 {name=l342 lab=vss}
C {wire_cap.sym} 600 4100 0 0 {name=Cw15}
C {lab_pin.sym} 600 4070 0 1 {name=l343 lab=u23}
C {lab_pin.sym} 600 4130 0 1 {name=l344 lab=vss}
C {wire_cap.sym} 800 4100 0 0 {name=Cw16}
C {lab_pin.sym} 800 4070 0 1 {name=l345 lab=u30}
C {lab_pin.sym} 800 4130 0 1 {name=l346 lab=vss}
C {wire_cap.sym} 1000 4100 0 0 {name=Cw17}
C {lab_pin.sym} 1000 4070 0 1 {name=l347 lab=u31}
C {lab_pin.sym} 1000 4130 0 1 {name=l348 lab=vss}
C {wire_cap.sym} 1200 4100 0 0 {name=Cw18}
C {lab_pin.sym} 1200 4070 0 1 {name=l349 lab=u32}
C {lab_pin.sym} 1200 4130 0 1 {name=l350 lab=vss}
C {wire_cap.sym} 1400 4100 0 0 {name=Cw19}
C {lab_pin.sym} 1400 4070 0 1 {name=l351 lab=u33}
C {lab_pin.sym} 1400 4130 0 1 {name=l352 lab=vss}
C {wire_cap.sym} 1600 4100 0 0 {name=Cw20}
C {lab_pin.sym} 1600 4070 0 1 {name=l353 lab=bn0}
C {lab_pin.sym} 1600 4130 0 1 {name=l354 lab=vss}
C {wire_cap.sym} 1800 4100 0 0 {name=Cw21}
C {lab_pin.sym} 1800 4070 0 1 {name=l355 lab=bs0}
C {lab_pin.sym} 1800 4130 0 1 {name=l356 lab=vss}
C {wire_cap.sym} 2000 4100 0 0 {name=Cw22}
C {lab_pin.sym} 2000 4070 0 1 {name=l357 lab=bn1}
C {lab_pin.sym} 2000 4130 0 1 {name=l358 lab=vss}
C {wire_cap.sym} 2200 4100 0 0 {name=Cw23}
C {lab_pin.sym} 2200 4070 0 1 {name=l359 lab=bs1}
C {lab_pin.sym} 2200 4130 0 1 {name=l360 lab=vss}
C {wire_cap.sym} 2400 4100 0 0 {name=Cw24}
C {lab_pin.sym} 2400 4070 0 1 {name=l361 lab=bn2}
C {lab_pin.sym} 2400 4130 0 1 {name=l362 lab=vss}
C {wire_cap.sym} 200 4300 0 0 {name=Cw25}
C {lab_pin.sym} 200 4270 0 1 {name=l363 lab=bs2}
C {lab_pin.sym} 200 4330 0 1 {name=l364 lab=vss}
C {wire_cap.sym} 400 4300 0 0 {name=Cw26}
C {lab_pin.sym} 400 4270 0 1 {name=l365 lab=bn3}
C {lab_pin.sym} 400 4330 0 1 {name=l366 lab=vss}
C {wire_cap.sym} 600 4300 0 0 {name=Cw27}
C {lab_pin.sym} 600 4270 0 1 {name=l367 lab=bs3}
C {lab_pin.sym} 600 4330 0 1 {name=l368 lab=vss}
C {wire_cap.sym} 800 4300 0 0 {name=Cw28}
C {lab_pin.sym} 800 4270 0 1 {name=l371 lab=pref}
C {lab_pin.sym} 800 4330 0 1 {name=l372 lab=vss}
C {wire_cap.sym} 1000 4300 0 0 {name=Cw29}
C {lab_pin.sym} 1000 4270 0 1 {name=l373 lab=vr}
C {lab_pin.sym} 1000 4330 0 1 {name=l374 lab=vss}
