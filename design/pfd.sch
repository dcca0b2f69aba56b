v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 120 0 0 {name=p4 lab=fb}
C {opin.sym} -200 160 0 0 {name=p5 lab=up}
C {opin.sym} -200 200 0 0 {name=p6 lab=upb}
C {opin.sym} -200 240 0 0 {name=p7 lab=dn}
C {opin.sym} -200 280 0 0 {name=p8 lab=dnb}
T {Tristate phase detector} -200 -260 0 0 0.6 0.6 {}
T {up flop, clocked by ref} 160 -140 0 0 0.4 0.4 {}
C {pfet.sym} 200 0 0 0 {name=Nup_precharge model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=up_precharge}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {2 fins: precharge, cut by reset} 160 50 0 0 0.2 0.2 {}
C {pfet.sym} 600 0 0 0 {name=Nup_clock_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=up_hold}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=up_precharge}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {2 fins: precharge while the clock is low} 560 50 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Nup_reset model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=up_hold}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {4 fins: fast reset of hold} 960 50 0 0 0.2 0.2 {}
C {pfet.sym} 1400 0 0 0 {name=Nup_restore model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=up_state}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=up_hold}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=vdd}
T {4 fins: restores state after reset} 1360 50 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=Nup_clock_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=up_state}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=up_stack}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
T {4 fins: state down before reset} 1760 50 0 0 0.2 0.2 {}
C {nfet.sym} 2200 0 0 0 {name=Nup_evaluate model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=up_stack}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=up_hold}
C {lab_pin.sym} 2220 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=vss}
T {4 fins: in series with the clock} 2160 50 0 0 0.2 0.2 {}
C {pfet.sym} 2600 0 0 0 {name=Nup_keep_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 2620 -30 0 1 {name=l25 lab=up_state}
C {lab_pin.sym} 2580 0 0 0 {name=l26 lab=up_true}
C {lab_pin.sym} 2620 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l28 lab=vdd}
T {1 fin rvt: weak keeper} 2560 50 0 0 0.2 0.2 {}
C {nfet.sym} 3000 0 0 0 {name=Nup_keep_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 3020 -30 0 1 {name=l29 lab=up_state}
C {lab_pin.sym} 2980 0 0 0 {name=l30 lab=up_true}
C {lab_pin.sym} 3020 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l32 lab=vss}
T {1 fin rvt: weak keeper} 2960 50 0 0 0.2 0.2 {}
T {up outputs, a pass gate against an inverter, then two tapered stages} 160 160 0 0 0.4 0.4 {}
C {pfet.sym} 200 300 0 0 {name=Nup_true_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=up_true}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=up_state}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=vdd}
T {4 fins: light load on state} 160 350 0 0 0.2 0.2 {}
C {nfet.sym} 600 300 0 0 {name=Nup_true_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=up_true}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=up_state}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vss}
T {4 fins: light load on state} 560 350 0 0 0.2 0.2 {}
C {nfet.sym} 1000 300 0 0 {name=Nup_pass_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1020 270 0 1 {name=l41 lab=up_pass}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 330 0 1 {name=l43 lab=up_state}
C {lab_pin.sym} 1020 300 0 1 {name=l44 lab=vss}
T {1 fin: one inverter of delay} 960 350 0 0 0.2 0.2 {}
C {pfet.sym} 1400 300 0 0 {name=Nup_pass_p model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1420 270 0 1 {name=l45 lab=up_pass}
C {lab_pin.sym} 1380 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1420 330 0 1 {name=l47 lab=up_state}
C {lab_pin.sym} 1420 300 0 1 {name=l48 lab=vdd}
T {1 fin: one inverter of delay} 1360 350 0 0 0.2 0.2 {}
C {pfet.sym} 1800 300 0 0 {name=Nup_mid_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 270 0 1 {name=l49 lab=up_mid}
C {lab_pin.sym} 1780 300 0 0 {name=l50 lab=up_true}
C {lab_pin.sym} 1820 330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 300 0 1 {name=l52 lab=vdd}
T {4 fins: taper} 1760 350 0 0 0.2 0.2 {}
C {nfet.sym} 2200 300 0 0 {name=Nup_mid_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 270 0 1 {name=l53 lab=up_mid}
C {lab_pin.sym} 2180 300 0 0 {name=l54 lab=up_true}
C {lab_pin.sym} 2220 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l56 lab=vss}
T {4 fins: taper} 2160 350 0 0 0.2 0.2 {}
C {pfet.sym} 2600 300 0 0 {name=Nup_midb_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2620 270 0 1 {name=l57 lab=up_midb}
C {lab_pin.sym} 2580 300 0 0 {name=l58 lab=up_pass}
C {lab_pin.sym} 2620 330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2620 300 0 1 {name=l60 lab=vdd}
T {4 fins: taper} 2560 350 0 0 0.2 0.2 {}
C {nfet.sym} 3000 300 0 0 {name=Nup_midb_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 3020 270 0 1 {name=l61 lab=up_midb}
C {lab_pin.sym} 2980 300 0 0 {name=l62 lab=up_pass}
C {lab_pin.sym} 3020 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l64 lab=vss}
T {4 fins: taper} 2960 350 0 0 0.2 0.2 {}
C {pfet.sym} 200 600 0 0 {name=Nup_out_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 220 570 0 1 {name=l65 lab=up}
C {lab_pin.sym} 180 600 0 0 {name=l66 lab=up_mid}
C {lab_pin.sym} 220 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l68 lab=vdd}
T {12 fins: 128-fin pump switch gates} 160 650 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=Nup_out_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 620 570 0 1 {name=l69 lab=up}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=up_mid}
C {lab_pin.sym} 620 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l72 lab=vss}
T {12 fins: 128-fin pump switch gates} 560 650 0 0 0.2 0.2 {}
C {pfet.sym} 1000 600 0 0 {name=Nup_outb_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 1020 570 0 1 {name=l73 lab=upb}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=up_midb}
C {lab_pin.sym} 1020 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l76 lab=vdd}
T {12 fins: same as the true output} 960 650 0 0 0.2 0.2 {}
C {nfet.sym} 1400 600 0 0 {name=Nup_outb_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 1420 570 0 1 {name=l77 lab=upb}
C {lab_pin.sym} 1380 600 0 0 {name=l78 lab=up_midb}
C {lab_pin.sym} 1420 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l80 lab=vss}
T {12 fins: same as the true output} 1360 650 0 0 0.2 0.2 {}
T {dn flop, clocked by fb} 160 760 0 0 0.4 0.4 {}
C {pfet.sym} 200 900 0 0 {name=Ndn_precharge model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 870 0 1 {name=l81 lab=dn_precharge}
C {lab_pin.sym} 180 900 0 0 {name=l82 lab=reset}
C {lab_pin.sym} 220 930 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 900 0 1 {name=l84 lab=vdd}
T {2 fins: precharge, cut by reset} 160 950 0 0 0.2 0.2 {}
C {pfet.sym} 600 900 0 0 {name=Ndn_clock_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 870 0 1 {name=l85 lab=dn_hold}
C {lab_pin.sym} 580 900 0 0 {name=l86 lab=fb}
C {lab_pin.sym} 620 930 0 1 {name=l87 lab=dn_precharge}
C {lab_pin.sym} 620 900 0 1 {name=l88 lab=vdd}
T {2 fins: precharge while the clock is low} 560 950 0 0 0.2 0.2 {}
C {nfet.sym} 1000 900 0 0 {name=Ndn_reset model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1020 870 0 1 {name=l89 lab=dn_hold}
C {lab_pin.sym} 980 900 0 0 {name=l90 lab=reset}
C {lab_pin.sym} 1020 930 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l92 lab=vss}
T {4 fins: fast reset of hold} 960 950 0 0 0.2 0.2 {}
C {pfet.sym} 1400 900 0 0 {name=Ndn_restore model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 870 0 1 {name=l93 lab=dn_state}
C {lab_pin.sym} 1380 900 0 0 {name=l94 lab=dn_hold}
C {lab_pin.sym} 1420 930 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 900 0 1 {name=l96 lab=vdd}
T {4 fins: restores state after reset} 1360 950 0 0 0.2 0.2 {}
C {nfet.sym} 1800 900 0 0 {name=Ndn_clock_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 870 0 1 {name=l97 lab=dn_state}
C {lab_pin.sym} 1780 900 0 0 {name=l98 lab=fb}
C {lab_pin.sym} 1820 930 0 1 {name=l99 lab=dn_stack}
C {lab_pin.sym} 1820 900 0 1 {name=l100 lab=vss}
T {4 fins: state down before reset} 1760 950 0 0 0.2 0.2 {}
C {nfet.sym} 2200 900 0 0 {name=Ndn_evaluate model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 870 0 1 {name=l101 lab=dn_stack}
C {lab_pin.sym} 2180 900 0 0 {name=l102 lab=dn_hold}
C {lab_pin.sym} 2220 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2220 900 0 1 {name=l104 lab=vss}
T {4 fins: in series with the clock} 2160 950 0 0 0.2 0.2 {}
C {pfet.sym} 2600 900 0 0 {name=Ndn_keep_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 2620 870 0 1 {name=l105 lab=dn_state}
C {lab_pin.sym} 2580 900 0 0 {name=l106 lab=dn_true}
C {lab_pin.sym} 2620 930 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2620 900 0 1 {name=l108 lab=vdd}
T {1 fin rvt: weak keeper} 2560 950 0 0 0.2 0.2 {}
C {nfet.sym} 3000 900 0 0 {name=Ndn_keep_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 3020 870 0 1 {name=l109 lab=dn_state}
C {lab_pin.sym} 2980 900 0 0 {name=l110 lab=dn_true}
C {lab_pin.sym} 3020 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3020 900 0 1 {name=l112 lab=vss}
T {1 fin rvt: weak keeper} 2960 950 0 0 0.2 0.2 {}
T {dn outputs, a pass gate against an inverter, then two tapered stages} 160 1060 0 0 0.4 0.4 {}
C {pfet.sym} 200 1200 0 0 {name=Ndn_true_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 1170 0 1 {name=l113 lab=dn_true}
C {lab_pin.sym} 180 1200 0 0 {name=l114 lab=dn_state}
C {lab_pin.sym} 220 1230 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l116 lab=vdd}
T {4 fins: light load on state} 160 1250 0 0 0.2 0.2 {}
C {nfet.sym} 600 1200 0 0 {name=Ndn_true_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 1170 0 1 {name=l117 lab=dn_true}
C {lab_pin.sym} 580 1200 0 0 {name=l118 lab=dn_state}
C {lab_pin.sym} 620 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l120 lab=vss}
T {4 fins: light load on state} 560 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=Ndn_pass_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1020 1170 0 1 {name=l121 lab=dn_pass}
C {lab_pin.sym} 980 1200 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1020 1230 0 1 {name=l123 lab=dn_state}
C {lab_pin.sym} 1020 1200 0 1 {name=l124 lab=vss}
T {1 fin: one inverter of delay} 960 1250 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1200 0 0 {name=Ndn_pass_p model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1420 1170 0 1 {name=l125 lab=dn_pass}
C {lab_pin.sym} 1380 1200 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1420 1230 0 1 {name=l127 lab=dn_state}
C {lab_pin.sym} 1420 1200 0 1 {name=l128 lab=vdd}
T {1 fin: one inverter of delay} 1360 1250 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1200 0 0 {name=Ndn_mid_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 1170 0 1 {name=l129 lab=dn_mid}
C {lab_pin.sym} 1780 1200 0 0 {name=l130 lab=dn_true}
C {lab_pin.sym} 1820 1230 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1820 1200 0 1 {name=l132 lab=vdd}
T {4 fins: taper} 1760 1250 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1200 0 0 {name=Ndn_mid_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 1170 0 1 {name=l133 lab=dn_mid}
C {lab_pin.sym} 2180 1200 0 0 {name=l134 lab=dn_true}
C {lab_pin.sym} 2220 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2220 1200 0 1 {name=l136 lab=vss}
T {4 fins: taper} 2160 1250 0 0 0.2 0.2 {}
C {pfet.sym} 2600 1200 0 0 {name=Ndn_midb_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2620 1170 0 1 {name=l137 lab=dn_midb}
C {lab_pin.sym} 2580 1200 0 0 {name=l138 lab=dn_pass}
C {lab_pin.sym} 2620 1230 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2620 1200 0 1 {name=l140 lab=vdd}
T {4 fins: taper} 2560 1250 0 0 0.2 0.2 {}
C {nfet.sym} 3000 1200 0 0 {name=Ndn_midb_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 3020 1170 0 1 {name=l141 lab=dn_midb}
C {lab_pin.sym} 2980 1200 0 0 {name=l142 lab=dn_pass}
C {lab_pin.sym} 3020 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3020 1200 0 1 {name=l144 lab=vss}
T {4 fins: taper} 2960 1250 0 0 0.2 0.2 {}
C {pfet.sym} 200 1500 0 0 {name=Ndn_out_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 220 1470 0 1 {name=l145 lab=dn}
C {lab_pin.sym} 180 1500 0 0 {name=l146 lab=dn_mid}
C {lab_pin.sym} 220 1530 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 220 1500 0 1 {name=l148 lab=vdd}
T {12 fins: 128-fin pump switch gates} 160 1550 0 0 0.2 0.2 {}
C {nfet.sym} 600 1500 0 0 {name=Ndn_out_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 620 1470 0 1 {name=l149 lab=dn}
C {lab_pin.sym} 580 1500 0 0 {name=l150 lab=dn_mid}
C {lab_pin.sym} 620 1530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l152 lab=vss}
T {12 fins: 128-fin pump switch gates} 560 1550 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1500 0 0 {name=Ndn_outb_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 1020 1470 0 1 {name=l153 lab=dnb}
C {lab_pin.sym} 980 1500 0 0 {name=l154 lab=dn_midb}
C {lab_pin.sym} 1020 1530 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1020 1500 0 1 {name=l156 lab=vdd}
T {12 fins: same as the true output} 960 1550 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1500 0 0 {name=Ndn_outb_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 1420 1470 0 1 {name=l157 lab=dnb}
C {lab_pin.sym} 1380 1500 0 0 {name=l158 lab=dn_midb}
C {lab_pin.sym} 1420 1530 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1420 1500 0 1 {name=l160 lab=vss}
T {12 fins: same as the true output} 1360 1550 0 0 0.2 0.2 {}
T {reset when both flops are set} 160 1660 0 0 0.4 0.4 {}
C {pfet.sym} 200 1800 0 0 {name=Nreset_nand_pa model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 220 1770 0 1 {name=l161 lab=reset_n}
C {lab_pin.sym} 180 1800 0 0 {name=l162 lab=up_true}
C {lab_pin.sym} 220 1830 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 220 1800 0 1 {name=l164 lab=vdd}
T {1 fin: NAND of the two flops} 160 1850 0 0 0.2 0.2 {}
C {pfet.sym} 600 1800 0 0 {name=Nreset_nand_pb model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 620 1770 0 1 {name=l165 lab=reset_n}
C {lab_pin.sym} 580 1800 0 0 {name=l166 lab=dn_true}
C {lab_pin.sym} 620 1830 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 620 1800 0 1 {name=l168 lab=vdd}
T {1 fin} 560 1850 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1800 0 0 {name=Nreset_nand_na model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1020 1770 0 1 {name=l169 lab=reset_n}
C {lab_pin.sym} 980 1800 0 0 {name=l170 lab=up_true}
C {lab_pin.sym} 1020 1830 0 1 {name=l171 lab=reset_stack}
C {lab_pin.sym} 1020 1800 0 1 {name=l172 lab=vss}
T {2 fins: series pair} 960 1850 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1800 0 0 {name=Nreset_nand_nb model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1420 1770 0 1 {name=l173 lab=reset_stack}
C {lab_pin.sym} 1380 1800 0 0 {name=l174 lab=dn_true}
C {lab_pin.sym} 1420 1830 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1420 1800 0 1 {name=l176 lab=vss}
T {2 fins: series pair} 1360 1850 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1800 0 0 {name=Nreset_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1820 1770 0 1 {name=l177 lab=reset}
C {lab_pin.sym} 1780 1800 0 0 {name=l178 lab=reset_n}
C {lab_pin.sym} 1820 1830 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1820 1800 0 1 {name=l180 lab=vdd}
T {1 fin rvt: slow rise sets the 33 ps reset} 1760 1850 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1800 0 0 {name=Nreset_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2220 1770 0 1 {name=l181 lab=reset}
C {lab_pin.sym} 2180 1800 0 0 {name=l182 lab=reset_n}
C {lab_pin.sym} 2220 1830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2220 1800 0 1 {name=l184 lab=vss}
T {1 fin: releases reset} 2160 1850 0 0 0.2 0.2 {}
T {wire loads} 160 1960 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 2100 0 0 {name=Cw1}
C {lab_pin.sym} 200 2070 0 1 {name=l185 lab=up_precharge}
C {lab_pin.sym} 200 2130 0 1 {name=l186 lab=vss}
C {wire_cap.sym} 600 2100 0 0 {name=Cw2}
C {lab_pin.sym} 600 2070 0 1 {name=l187 lab=reset}
C {lab_pin.sym} 600 2130 0 1 {name=l188 lab=vss}
C {wire_cap.sym} 1000 2100 0 0 {name=Cw3}
C {lab_pin.sym} 1000 2070 0 1 {name=l189 lab=up_hold}
C {lab_pin.sym} 1000 2130 0 1 {name=l190 lab=vss}
C {wire_cap.sym} 1400 2100 0 0 {name=Cw4}
C {lab_pin.sym} 1400 2070 0 1 {name=l191 lab=up_state}
C {lab_pin.sym} 1400 2130 0 1 {name=l192 lab=vss}
C {wire_cap.sym} 1800 2100 0 0 {name=Cw5}
C {lab_pin.sym} 1800 2070 0 1 {name=l193 lab=up_stack}
C {lab_pin.sym} 1800 2130 0 1 {name=l194 lab=vss}
C {wire_cap.sym} 2200 2100 0 0 {name=Cw6}
C {lab_pin.sym} 2200 2070 0 1 {name=l195 lab=up_true}
C {lab_pin.sym} 2200 2130 0 1 {name=l196 lab=vss}
C {wire_cap.sym} 2600 2100 0 0 {name=Cw7}
C {lab_pin.sym} 2600 2070 0 1 {name=l197 lab=up_pass}
C {lab_pin.sym} 2600 2130 0 1 {name=l198 lab=vss}
C {wire_cap.sym} 3000 2100 0 0 {name=Cw8}
C {lab_pin.sym} 3000 2070 0 1 {name=l199 lab=up_mid}
C {lab_pin.sym} 3000 2130 0 1 {name=l200 lab=vss}
C {wire_cap.sym} 200 2400 0 0 {name=Cw9}
C {lab_pin.sym} 200 2370 0 1 {name=l201 lab=up_midb}
C {lab_pin.sym} 200 2430 0 1 {name=l202 lab=vss}
C {wire_cap.sym} 600 2400 0 0 {name=Cw10}
C {lab_pin.sym} 600 2370 0 1 {name=l203 lab=up}
C {lab_pin.sym} 600 2430 0 1 {name=l204 lab=vss}
C {wire_cap.sym} 1000 2400 0 0 {name=Cw11}
C {lab_pin.sym} 1000 2370 0 1 {name=l205 lab=upb}
C {lab_pin.sym} 1000 2430 0 1 {name=l206 lab=vss}
C {wire_cap.sym} 1400 2400 0 0 {name=Cw12}
C {lab_pin.sym} 1400 2370 0 1 {name=l207 lab=dn_precharge}
C {lab_pin.sym} 1400 2430 0 1 {name=l208 lab=vss}
C {wire_cap.sym} 1800 2400 0 0 {name=Cw13}
C {lab_pin.sym} 1800 2370 0 1 {name=l209 lab=dn_hold}
C {lab_pin.sym} 1800 2430 0 1 {name=l210 lab=vss}
C {wire_cap.sym} 2200 2400 0 0 {name=Cw14}
C {lab_pin.sym} 2200 2370 0 1 {name=l211 lab=dn_state}
C {lab_pin.sym} 2200 2430 0 1 {name=l212 lab=vss}
C {wire_cap.sym} 2600 2400 0 0 {name=Cw15}
C {lab_pin.sym} 2600 2370 0 1 {name=l213 lab=dn_stack}
C {lab_pin.sym} 2600 2430 0 1 {name=l214 lab=vss}
C {wire_cap.sym} 3000 2400 0 0 {name=Cw16}
C {lab_pin.sym} 3000 2370 0 1 {name=l215 lab=dn_true}
C {lab_pin.sym} 3000 2430 0 1 {name=l216 lab=vss}
C {wire_cap.sym} 200 2700 0 0 {name=Cw17}
C {lab_pin.sym} 200 2670 0 1 {name=l217 lab=dn_pass}
C {lab_pin.sym} 200 2730 0 1 {name=l218 lab=vss}
C {wire_cap.sym} 600 2700 0 0 {name=Cw18}
C {lab_pin.sym} 600 2670 0 1 {name=l219 lab=dn_mid}
C {lab_pin.sym} 600 2730 0 1 {name=l220 lab=vss}
C {wire_cap.sym} 1000 2700 0 0 {name=Cw19}
C {lab_pin.sym} 1000 2670 0 1 {name=l221 lab=dn_midb}
C {lab_pin.sym} 1000 2730 0 1 {name=l222 lab=vss}
C {wire_cap.sym} 1400 2700 0 0 {name=Cw20}
C {lab_pin.sym} 1400 2670 0 1 {name=l223 lab=dn}
C {lab_pin.sym} 1400 2730 0 1 {name=l224 lab=vss}
C {wire_cap.sym} 1800 2700 0 0 {name=Cw21}
C {lab_pin.sym} 1800 2670 0 1 {name=l225 lab=dnb}
C {lab_pin.sym} 1800 2730 0 1 {name=l226 lab=vss}
C {wire_cap.sym} 2200 2700 0 0 {name=Cw22}
C {lab_pin.sym} 2200 2670 0 1 {name=l227 lab=reset_n}
C {lab_pin.sym} 2200 2730 0 1 {name=l228 lab=vss}
C {wire_cap.sym} 2600 2700 0 0 {name=Cw23}
C {lab_pin.sym} 2600 2670 0 1 {name=l229 lab=reset_stack}
C {lab_pin.sym} 2600 2730 0 1 {name=l230 lab=vss}
