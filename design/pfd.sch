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
T {up outputs, a NOR of reset, state and delayed state, then two tapered stages} 160 360 0 0 0.4 0.4 {}
C {pfet.sym} 200 500 0 0 {name=Nup_true_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 470 0 1 {name=l33 lab=up_true}
C {lab_pin.sym} 180 500 0 0 {name=l34 lab=up_state}
C {lab_pin.sym} 220 530 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 500 0 1 {name=l36 lab=vdd}
T {4 fins: drives the reset NAND and the keepers} 160 550 0 0 0.2 0.2 {}
C {nfet.sym} 600 500 0 0 {name=Nup_true_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 470 0 1 {name=l37 lab=up_true}
C {lab_pin.sym} 580 500 0 0 {name=l38 lab=up_state}
C {lab_pin.sym} 620 530 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l40 lab=vss}
T {4 fins: light load on state} 560 550 0 0 0.2 0.2 {}
C {nfet.sym} 1000 500 0 0 {name=Nup_pass_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1020 470 0 1 {name=l41 lab=up_pass}
C {lab_pin.sym} 980 500 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 530 0 1 {name=l43 lab=up_state}
C {lab_pin.sym} 1020 500 0 1 {name=l44 lab=vss}
T {1 fin: one inverter of delay} 960 550 0 0 0.2 0.2 {}
C {pfet.sym} 1400 500 0 0 {name=Nup_pass_p model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1420 470 0 1 {name=l45 lab=up_pass}
C {lab_pin.sym} 1380 500 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1420 530 0 1 {name=l47 lab=up_state}
C {lab_pin.sym} 1420 500 0 1 {name=l48 lab=vdd}
T {1 fin: one inverter of delay} 1360 550 0 0 0.2 0.2 {}
C {pfet.sym} 1800 500 0 0 {name=Nup_late_b_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1820 470 0 1 {name=l49 lab=up_late_b}
C {lab_pin.sym} 1780 500 0 0 {name=l50 lab=up_state}
C {lab_pin.sym} 1820 530 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 500 0 1 {name=l52 lab=vdd}
T {2 fins: delayed copy of the state} 1760 550 0 0 0.2 0.2 {}
C {nfet.sym} 2200 500 0 0 {name=Nup_late_b_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2220 470 0 1 {name=l53 lab=up_late_b}
C {lab_pin.sym} 2180 500 0 0 {name=l54 lab=up_state}
C {lab_pin.sym} 2220 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2220 500 0 1 {name=l56 lab=vss}
T {1 fin} 2160 550 0 0 0.2 0.2 {}
C {pfet.sym} 2600 500 0 0 {name=Nup_late_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2620 470 0 1 {name=l57 lab=up_late}
C {lab_pin.sym} 2580 500 0 0 {name=l58 lab=up_late_b}
C {lab_pin.sym} 2620 530 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2620 500 0 1 {name=l60 lab=vdd}
T {2 fins: opens the outputs about as late as the NAND, reset inverter and NOR close them, so the RC delay sets the width} 2560 550 0 0 0.2 0.2 {}
C {nfet.sym} 3000 500 0 0 {name=Nup_late_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3020 470 0 1 {name=l61 lab=up_late}
C {lab_pin.sym} 2980 500 0 0 {name=l62 lab=up_late_b}
C {lab_pin.sym} 3020 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3020 500 0 1 {name=l64 lab=vss}
T {1 fin} 2960 550 0 0 0.2 0.2 {}
C {pfet.sym} 200 800 0 0 {name=Nup_gated_pa model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 220 770 0 1 {name=l65 lab=up_gated_stack1}
C {lab_pin.sym} 180 800 0 0 {name=l66 lab=reset}
C {lab_pin.sym} 220 830 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l68 lab=vdd}
T {8 fins: NOR of reset, state and delayed state} 160 850 0 0 0.2 0.2 {}
C {pfet.sym} 600 800 0 0 {name=Nup_gated_pb model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 620 770 0 1 {name=l69 lab=up_gated_stack2}
C {lab_pin.sym} 580 800 0 0 {name=l70 lab=up_state}
C {lab_pin.sym} 620 830 0 1 {name=l71 lab=up_gated_stack1}
C {lab_pin.sym} 620 800 0 1 {name=l72 lab=vdd}
T {8 fins} 560 850 0 0 0.2 0.2 {}
C {pfet.sym} 1000 800 0 0 {name=Nup_gated_pc model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1020 770 0 1 {name=l73 lab=up_gated}
C {lab_pin.sym} 980 800 0 0 {name=l74 lab=up_late}
C {lab_pin.sym} 1020 830 0 1 {name=l75 lab=up_gated_stack2}
C {lab_pin.sym} 1020 800 0 1 {name=l76 lab=vdd}
T {8 fins: last input next to the output} 960 850 0 0 0.2 0.2 {}
C {nfet.sym} 1400 800 0 0 {name=Nup_gated_na model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 770 0 1 {name=l77 lab=up_gated}
C {lab_pin.sym} 1380 800 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 1420 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l80 lab=vss}
T {4 fins: reset closes the output} 1360 850 0 0 0.2 0.2 {}
C {nfet.sym} 1800 800 0 0 {name=Nup_gated_nb model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 770 0 1 {name=l81 lab=up_gated}
C {lab_pin.sym} 1780 800 0 0 {name=l82 lab=up_late}
C {lab_pin.sym} 1820 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=l84 lab=vss}
T {4 fins} 1760 850 0 0 0.2 0.2 {}
C {nfet.sym} 2200 800 0 0 {name=Nup_gated_nc model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 770 0 1 {name=l85 lab=up_gated}
C {lab_pin.sym} 2180 800 0 0 {name=l86 lab=up_state}
C {lab_pin.sym} 2220 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2220 800 0 1 {name=l88 lab=vss}
T {4 fins} 2160 850 0 0 0.2 0.2 {}
C {pfet.sym} 2600 800 0 0 {name=Nup_mid_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2620 770 0 1 {name=l89 lab=up_mid}
C {lab_pin.sym} 2580 800 0 0 {name=l90 lab=up_gated}
C {lab_pin.sym} 2620 830 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2620 800 0 1 {name=l92 lab=vdd}
T {4 fins: taper} 2560 850 0 0 0.2 0.2 {}
C {nfet.sym} 3000 800 0 0 {name=Nup_mid_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 3020 770 0 1 {name=l93 lab=up_mid}
C {lab_pin.sym} 2980 800 0 0 {name=l94 lab=up_gated}
C {lab_pin.sym} 3020 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3020 800 0 1 {name=l96 lab=vss}
T {4 fins: taper} 2960 850 0 0 0.2 0.2 {}
C {pfet.sym} 200 1100 0 0 {name=Nup_midb_pa model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 220 1070 0 1 {name=l97 lab=up_midb_stack1}
C {lab_pin.sym} 180 1100 0 0 {name=l98 lab=reset}
C {lab_pin.sym} 220 1130 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 220 1100 0 1 {name=l100 lab=vdd}
T {8 fins: the same NOR for the complement} 160 1150 0 0 0.2 0.2 {}
C {pfet.sym} 600 1100 0 0 {name=Nup_midb_pb model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 620 1070 0 1 {name=l101 lab=up_midb_stack2}
C {lab_pin.sym} 580 1100 0 0 {name=l102 lab=up_pass}
C {lab_pin.sym} 620 1130 0 1 {name=l103 lab=up_midb_stack1}
C {lab_pin.sym} 620 1100 0 1 {name=l104 lab=vdd}
T {8 fins} 560 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1100 0 0 {name=Nup_midb_pc model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1020 1070 0 1 {name=l105 lab=up_midb}
C {lab_pin.sym} 980 1100 0 0 {name=l106 lab=up_late}
C {lab_pin.sym} 1020 1130 0 1 {name=l107 lab=up_midb_stack2}
C {lab_pin.sym} 1020 1100 0 1 {name=l108 lab=vdd}
T {8 fins} 960 1150 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1100 0 0 {name=Nup_midb_na model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 1070 0 1 {name=l109 lab=up_midb}
C {lab_pin.sym} 1380 1100 0 0 {name=l110 lab=reset}
C {lab_pin.sym} 1420 1130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1420 1100 0 1 {name=l112 lab=vss}
T {4 fins} 1360 1150 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1100 0 0 {name=Nup_midb_nb model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 1070 0 1 {name=l113 lab=up_midb}
C {lab_pin.sym} 1780 1100 0 0 {name=l114 lab=up_late}
C {lab_pin.sym} 1820 1130 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1820 1100 0 1 {name=l116 lab=vss}
T {4 fins} 1760 1150 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1100 0 0 {name=Nup_midb_nc model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 1070 0 1 {name=l117 lab=up_midb}
C {lab_pin.sym} 2180 1100 0 0 {name=l118 lab=up_pass}
C {lab_pin.sym} 2220 1130 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2220 1100 0 1 {name=l120 lab=vss}
T {4 fins} 2160 1150 0 0 0.2 0.2 {}
C {pfet.sym} 2600 1100 0 0 {name=Nup_out_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 2620 1070 0 1 {name=l121 lab=up}
C {lab_pin.sym} 2580 1100 0 0 {name=l122 lab=up_mid}
C {lab_pin.sym} 2620 1130 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2620 1100 0 1 {name=l124 lab=vdd}
T {12 fins: 128-fin pump switch gates} 2560 1150 0 0 0.2 0.2 {}
C {nfet.sym} 3000 1100 0 0 {name=Nup_out_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 3020 1070 0 1 {name=l125 lab=up}
C {lab_pin.sym} 2980 1100 0 0 {name=l126 lab=up_mid}
C {lab_pin.sym} 3020 1130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3020 1100 0 1 {name=l128 lab=vss}
T {12 fins: 128-fin pump switch gates} 2960 1150 0 0 0.2 0.2 {}
C {pfet.sym} 200 1400 0 0 {name=Nup_outb_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 220 1370 0 1 {name=l129 lab=upb}
C {lab_pin.sym} 180 1400 0 0 {name=l130 lab=up_midb}
C {lab_pin.sym} 220 1430 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l132 lab=vdd}
T {12 fins: same as the true output} 160 1450 0 0 0.2 0.2 {}
C {nfet.sym} 600 1400 0 0 {name=Nup_outb_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 620 1370 0 1 {name=l133 lab=upb}
C {lab_pin.sym} 580 1400 0 0 {name=l134 lab=up_midb}
C {lab_pin.sym} 620 1430 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l136 lab=vss}
T {12 fins: same as the true output} 560 1450 0 0 0.2 0.2 {}
T {dn flop, clocked by fb} 160 1760 0 0 0.4 0.4 {}
C {pfet.sym} 200 1900 0 0 {name=Ndn_precharge model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 1870 0 1 {name=l137 lab=dn_precharge}
C {lab_pin.sym} 180 1900 0 0 {name=l138 lab=reset}
C {lab_pin.sym} 220 1930 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 220 1900 0 1 {name=l140 lab=vdd}
T {2 fins: precharge, cut by reset} 160 1950 0 0 0.2 0.2 {}
C {pfet.sym} 600 1900 0 0 {name=Ndn_clock_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 1870 0 1 {name=l141 lab=dn_hold}
C {lab_pin.sym} 580 1900 0 0 {name=l142 lab=fb}
C {lab_pin.sym} 620 1930 0 1 {name=l143 lab=dn_precharge}
C {lab_pin.sym} 620 1900 0 1 {name=l144 lab=vdd}
T {2 fins: precharge while the clock is low} 560 1950 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1900 0 0 {name=Ndn_reset model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1020 1870 0 1 {name=l145 lab=dn_hold}
C {lab_pin.sym} 980 1900 0 0 {name=l146 lab=reset}
C {lab_pin.sym} 1020 1930 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1020 1900 0 1 {name=l148 lab=vss}
T {4 fins: fast reset of hold} 960 1950 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1900 0 0 {name=Ndn_restore model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 1870 0 1 {name=l149 lab=dn_state}
C {lab_pin.sym} 1380 1900 0 0 {name=l150 lab=dn_hold}
C {lab_pin.sym} 1420 1930 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1420 1900 0 1 {name=l152 lab=vdd}
T {4 fins: restores state after reset} 1360 1950 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1900 0 0 {name=Ndn_clock_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 1870 0 1 {name=l153 lab=dn_state}
C {lab_pin.sym} 1780 1900 0 0 {name=l154 lab=fb}
C {lab_pin.sym} 1820 1930 0 1 {name=l155 lab=dn_stack}
C {lab_pin.sym} 1820 1900 0 1 {name=l156 lab=vss}
T {4 fins: state down before reset} 1760 1950 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1900 0 0 {name=Ndn_evaluate model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 1870 0 1 {name=l157 lab=dn_stack}
C {lab_pin.sym} 2180 1900 0 0 {name=l158 lab=dn_hold}
C {lab_pin.sym} 2220 1930 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2220 1900 0 1 {name=l160 lab=vss}
T {4 fins: in series with the clock} 2160 1950 0 0 0.2 0.2 {}
C {pfet.sym} 2600 1900 0 0 {name=Ndn_keep_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 2620 1870 0 1 {name=l161 lab=dn_state}
C {lab_pin.sym} 2580 1900 0 0 {name=l162 lab=dn_true}
C {lab_pin.sym} 2620 1930 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2620 1900 0 1 {name=l164 lab=vdd}
T {1 fin rvt: weak keeper} 2560 1950 0 0 0.2 0.2 {}
C {nfet.sym} 3000 1900 0 0 {name=Ndn_keep_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 3020 1870 0 1 {name=l165 lab=dn_state}
C {lab_pin.sym} 2980 1900 0 0 {name=l166 lab=dn_true}
C {lab_pin.sym} 3020 1930 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3020 1900 0 1 {name=l168 lab=vss}
T {1 fin rvt: weak keeper} 2960 1950 0 0 0.2 0.2 {}
T {dn outputs, a NOR of reset, state and delayed state, then two tapered stages} 160 2260 0 0 0.4 0.4 {}
C {pfet.sym} 200 2400 0 0 {name=Ndn_true_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 2370 0 1 {name=l169 lab=dn_true}
C {lab_pin.sym} 180 2400 0 0 {name=l170 lab=dn_state}
C {lab_pin.sym} 220 2430 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 220 2400 0 1 {name=l172 lab=vdd}
T {4 fins: drives the reset NAND and the keepers} 160 2450 0 0 0.2 0.2 {}
C {nfet.sym} 600 2400 0 0 {name=Ndn_true_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 2370 0 1 {name=l173 lab=dn_true}
C {lab_pin.sym} 580 2400 0 0 {name=l174 lab=dn_state}
C {lab_pin.sym} 620 2430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=l176 lab=vss}
T {4 fins: light load on state} 560 2450 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2400 0 0 {name=Ndn_pass_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1020 2370 0 1 {name=l177 lab=dn_pass}
C {lab_pin.sym} 980 2400 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1020 2430 0 1 {name=l179 lab=dn_state}
C {lab_pin.sym} 1020 2400 0 1 {name=l180 lab=vss}
T {1 fin: one inverter of delay} 960 2450 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2400 0 0 {name=Ndn_pass_p model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1420 2370 0 1 {name=l181 lab=dn_pass}
C {lab_pin.sym} 1380 2400 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1420 2430 0 1 {name=l183 lab=dn_state}
C {lab_pin.sym} 1420 2400 0 1 {name=l184 lab=vdd}
T {1 fin: one inverter of delay} 1360 2450 0 0 0.2 0.2 {}
C {pfet.sym} 1800 2400 0 0 {name=Ndn_late_b_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1820 2370 0 1 {name=l185 lab=dn_late_b}
C {lab_pin.sym} 1780 2400 0 0 {name=l186 lab=dn_state}
C {lab_pin.sym} 1820 2430 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1820 2400 0 1 {name=l188 lab=vdd}
T {2 fins: delayed copy of the state} 1760 2450 0 0 0.2 0.2 {}
C {nfet.sym} 2200 2400 0 0 {name=Ndn_late_b_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2220 2370 0 1 {name=l189 lab=dn_late_b}
C {lab_pin.sym} 2180 2400 0 0 {name=l190 lab=dn_state}
C {lab_pin.sym} 2220 2430 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2220 2400 0 1 {name=l192 lab=vss}
T {1 fin} 2160 2450 0 0 0.2 0.2 {}
C {pfet.sym} 2600 2400 0 0 {name=Ndn_late_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2620 2370 0 1 {name=l193 lab=dn_late}
C {lab_pin.sym} 2580 2400 0 0 {name=l194 lab=dn_late_b}
C {lab_pin.sym} 2620 2430 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2620 2400 0 1 {name=l196 lab=vdd}
T {2 fins: opens the outputs about as late as the NAND, reset inverter and NOR close them, so the RC delay sets the width} 2560 2450 0 0 0.2 0.2 {}
C {nfet.sym} 3000 2400 0 0 {name=Ndn_late_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3020 2370 0 1 {name=l197 lab=dn_late}
C {lab_pin.sym} 2980 2400 0 0 {name=l198 lab=dn_late_b}
C {lab_pin.sym} 3020 2430 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 3020 2400 0 1 {name=l200 lab=vss}
T {1 fin} 2960 2450 0 0 0.2 0.2 {}
C {pfet.sym} 200 2700 0 0 {name=Ndn_gated_pa model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 220 2670 0 1 {name=l201 lab=dn_gated_stack1}
C {lab_pin.sym} 180 2700 0 0 {name=l202 lab=reset}
C {lab_pin.sym} 220 2730 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 220 2700 0 1 {name=l204 lab=vdd}
T {8 fins: NOR of reset, state and delayed state} 160 2750 0 0 0.2 0.2 {}
C {pfet.sym} 600 2700 0 0 {name=Ndn_gated_pb model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 620 2670 0 1 {name=l205 lab=dn_gated_stack2}
C {lab_pin.sym} 580 2700 0 0 {name=l206 lab=dn_state}
C {lab_pin.sym} 620 2730 0 1 {name=l207 lab=dn_gated_stack1}
C {lab_pin.sym} 620 2700 0 1 {name=l208 lab=vdd}
T {8 fins} 560 2750 0 0 0.2 0.2 {}
C {pfet.sym} 1000 2700 0 0 {name=Ndn_gated_pc model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1020 2670 0 1 {name=l209 lab=dn_gated}
C {lab_pin.sym} 980 2700 0 0 {name=l210 lab=dn_late}
C {lab_pin.sym} 1020 2730 0 1 {name=l211 lab=dn_gated_stack2}
C {lab_pin.sym} 1020 2700 0 1 {name=l212 lab=vdd}
T {8 fins: last input next to the output} 960 2750 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2700 0 0 {name=Ndn_gated_na model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 2670 0 1 {name=l213 lab=dn_gated}
C {lab_pin.sym} 1380 2700 0 0 {name=l214 lab=reset}
C {lab_pin.sym} 1420 2730 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1420 2700 0 1 {name=l216 lab=vss}
T {4 fins: reset closes the output} 1360 2750 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2700 0 0 {name=Ndn_gated_nb model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 2670 0 1 {name=l217 lab=dn_gated}
C {lab_pin.sym} 1780 2700 0 0 {name=l218 lab=dn_late}
C {lab_pin.sym} 1820 2730 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1820 2700 0 1 {name=l220 lab=vss}
T {4 fins} 1760 2750 0 0 0.2 0.2 {}
C {nfet.sym} 2200 2700 0 0 {name=Ndn_gated_nc model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 2670 0 1 {name=l221 lab=dn_gated}
C {lab_pin.sym} 2180 2700 0 0 {name=l222 lab=dn_state}
C {lab_pin.sym} 2220 2730 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2220 2700 0 1 {name=l224 lab=vss}
T {4 fins} 2160 2750 0 0 0.2 0.2 {}
C {pfet.sym} 2600 2700 0 0 {name=Ndn_mid_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2620 2670 0 1 {name=l225 lab=dn_mid}
C {lab_pin.sym} 2580 2700 0 0 {name=l226 lab=dn_gated}
C {lab_pin.sym} 2620 2730 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2620 2700 0 1 {name=l228 lab=vdd}
T {4 fins: taper} 2560 2750 0 0 0.2 0.2 {}
C {nfet.sym} 3000 2700 0 0 {name=Ndn_mid_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 3020 2670 0 1 {name=l229 lab=dn_mid}
C {lab_pin.sym} 2980 2700 0 0 {name=l230 lab=dn_gated}
C {lab_pin.sym} 3020 2730 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 3020 2700 0 1 {name=l232 lab=vss}
T {4 fins: taper} 2960 2750 0 0 0.2 0.2 {}
C {pfet.sym} 200 3000 0 0 {name=Ndn_midb_pa model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 220 2970 0 1 {name=l233 lab=dn_midb_stack1}
C {lab_pin.sym} 180 3000 0 0 {name=l234 lab=reset}
C {lab_pin.sym} 220 3030 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 220 3000 0 1 {name=l236 lab=vdd}
T {8 fins: the same NOR for the complement} 160 3050 0 0 0.2 0.2 {}
C {pfet.sym} 600 3000 0 0 {name=Ndn_midb_pb model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 620 2970 0 1 {name=l237 lab=dn_midb_stack2}
C {lab_pin.sym} 580 3000 0 0 {name=l238 lab=dn_pass}
C {lab_pin.sym} 620 3030 0 1 {name=l239 lab=dn_midb_stack1}
C {lab_pin.sym} 620 3000 0 1 {name=l240 lab=vdd}
T {8 fins} 560 3050 0 0 0.2 0.2 {}
C {pfet.sym} 1000 3000 0 0 {name=Ndn_midb_pc model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1020 2970 0 1 {name=l241 lab=dn_midb}
C {lab_pin.sym} 980 3000 0 0 {name=l242 lab=dn_late}
C {lab_pin.sym} 1020 3030 0 1 {name=l243 lab=dn_midb_stack2}
C {lab_pin.sym} 1020 3000 0 1 {name=l244 lab=vdd}
T {8 fins} 960 3050 0 0 0.2 0.2 {}
C {nfet.sym} 1400 3000 0 0 {name=Ndn_midb_na model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 2970 0 1 {name=l245 lab=dn_midb}
C {lab_pin.sym} 1380 3000 0 0 {name=l246 lab=reset}
C {lab_pin.sym} 1420 3030 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1420 3000 0 1 {name=l248 lab=vss}
T {4 fins} 1360 3050 0 0 0.2 0.2 {}
C {nfet.sym} 1800 3000 0 0 {name=Ndn_midb_nb model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 2970 0 1 {name=l249 lab=dn_midb}
C {lab_pin.sym} 1780 3000 0 0 {name=l250 lab=dn_late}
C {lab_pin.sym} 1820 3030 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1820 3000 0 1 {name=l252 lab=vss}
T {4 fins} 1760 3050 0 0 0.2 0.2 {}
C {nfet.sym} 2200 3000 0 0 {name=Ndn_midb_nc model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 2970 0 1 {name=l253 lab=dn_midb}
C {lab_pin.sym} 2180 3000 0 0 {name=l254 lab=dn_pass}
C {lab_pin.sym} 2220 3030 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2220 3000 0 1 {name=l256 lab=vss}
T {4 fins} 2160 3050 0 0 0.2 0.2 {}
C {pfet.sym} 2600 3000 0 0 {name=Ndn_out_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 2620 2970 0 1 {name=l257 lab=dn}
C {lab_pin.sym} 2580 3000 0 0 {name=l258 lab=dn_mid}
C {lab_pin.sym} 2620 3030 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2620 3000 0 1 {name=l260 lab=vdd}
T {12 fins: 128-fin pump switch gates} 2560 3050 0 0 0.2 0.2 {}
C {nfet.sym} 3000 3000 0 0 {name=Ndn_out_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 3020 2970 0 1 {name=l261 lab=dn}
C {lab_pin.sym} 2980 3000 0 0 {name=l262 lab=dn_mid}
C {lab_pin.sym} 3020 3030 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3020 3000 0 1 {name=l264 lab=vss}
T {12 fins: 128-fin pump switch gates} 2960 3050 0 0 0.2 0.2 {}
C {pfet.sym} 200 3300 0 0 {name=Ndn_outb_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 220 3270 0 1 {name=l265 lab=dnb}
C {lab_pin.sym} 180 3300 0 0 {name=l266 lab=dn_midb}
C {lab_pin.sym} 220 3330 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 220 3300 0 1 {name=l268 lab=vdd}
T {12 fins: same as the true output} 160 3350 0 0 0.2 0.2 {}
C {nfet.sym} 600 3300 0 0 {name=Ndn_outb_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 620 3270 0 1 {name=l269 lab=dnb}
C {lab_pin.sym} 580 3300 0 0 {name=l270 lab=dn_midb}
C {lab_pin.sym} 620 3330 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 620 3300 0 1 {name=l272 lab=vss}
T {12 fins: same as the true output} 560 3350 0 0 0.2 0.2 {}
T {reset when both flops are set, delayed through a resistor into gate capacitance} 160 3660 0 0 0.4 0.4 {}
C {pfet.sym} 200 3800 0 0 {name=Nreset_nand_pa model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 3770 0 1 {name=l273 lab=reset_n}
C {lab_pin.sym} 180 3800 0 0 {name=l274 lab=up_true}
C {lab_pin.sym} 220 3830 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 220 3800 0 1 {name=l276 lab=vdd}
T {2 fins: NAND of the two flops} 160 3850 0 0 0.2 0.2 {}
C {pfet.sym} 600 3800 0 0 {name=Nreset_nand_pb model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 3770 0 1 {name=l277 lab=reset_n}
C {lab_pin.sym} 580 3800 0 0 {name=l278 lab=dn_true}
C {lab_pin.sym} 620 3830 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 620 3800 0 1 {name=l280 lab=vdd}
T {2 fins} 560 3850 0 0 0.2 0.2 {}
C {nfet.sym} 1000 3800 0 0 {name=Nreset_nand_na model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1020 3770 0 1 {name=l281 lab=reset_n}
C {lab_pin.sym} 980 3800 0 0 {name=l282 lab=up_true}
C {lab_pin.sym} 1020 3830 0 1 {name=l283 lab=reset_stack}
C {lab_pin.sym} 1020 3800 0 1 {name=l284 lab=vss}
T {4 fins: series pair, small against the resistor} 960 3850 0 0 0.2 0.2 {}
C {nfet.sym} 1400 3800 0 0 {name=Nreset_nand_nb model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 3770 0 1 {name=l285 lab=reset_stack}
C {lab_pin.sym} 1380 3800 0 0 {name=l286 lab=dn_true}
C {lab_pin.sym} 1420 3830 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1420 3800 0 1 {name=l288 lab=vss}
T {4 fins: series pair} 1360 3850 0 0 0.2 0.2 {}
C {res.sym} 1800 3800 0 0 {name=Rreset_delay value=20k}
C {lab_pin.sym} 1800 3770 0 1 {name=l289 lab=reset_n}
C {lab_pin.sym} 1800 3830 0 1 {name=l290 lab=reset_n_late}
T {20k: about 20% high at ss, where the gate capacitance below is about 17% low, so the delay holds over corners} 1760 3850 0 0 0.2 0.2 {}
C {nfet.sym} 2200 3800 0 0 {name=Nreset_delay_cap model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 2220 3770 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 2180 3800 0 0 {name=l292 lab=reset_n_late}
C {lab_pin.sym} 2220 3830 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 2220 3800 0 1 {name=l294 lab=vss}
T {16 fins: gate capacitance of the delay} 2160 3850 0 0 0.2 0.2 {}
C {pfet.sym} 2600 3800 0 0 {name=Nreset_p model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 2620 3770 0 1 {name=l295 lab=reset}
C {lab_pin.sym} 2580 3800 0 0 {name=l296 lab=reset_n_late}
C {lab_pin.sym} 2620 3830 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 2620 3800 0 1 {name=l298 lab=vdd}
T {8 fins: drives both flops and four NORs} 2560 3850 0 0 0.2 0.2 {}
C {nfet.sym} 3000 3800 0 0 {name=Nreset_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 3020 3770 0 1 {name=l299 lab=reset}
C {lab_pin.sym} 2980 3800 0 0 {name=l300 lab=reset_n_late}
C {lab_pin.sym} 3020 3830 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 3020 3800 0 1 {name=l302 lab=vss}
T {4 fins} 2960 3850 0 0 0.2 0.2 {}
T {wire loads} 160 4160 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 4300 0 0 {name=Cw1}
C {lab_pin.sym} 200 4270 0 1 {name=l303 lab=up_precharge}
C {lab_pin.sym} 200 4330 0 1 {name=l304 lab=vss}
C {wire_cap.sym} 600 4300 0 0 {name=Cw2}
C {lab_pin.sym} 600 4270 0 1 {name=l305 lab=reset}
C {lab_pin.sym} 600 4330 0 1 {name=l306 lab=vss}
C {wire_cap.sym} 1000 4300 0 0 {name=Cw3}
C {lab_pin.sym} 1000 4270 0 1 {name=l307 lab=up_hold}
C {lab_pin.sym} 1000 4330 0 1 {name=l308 lab=vss}
C {wire_cap.sym} 1400 4300 0 0 {name=Cw4}
C {lab_pin.sym} 1400 4270 0 1 {name=l309 lab=up_state}
C {lab_pin.sym} 1400 4330 0 1 {name=l310 lab=vss}
C {wire_cap.sym} 1800 4300 0 0 {name=Cw5}
C {lab_pin.sym} 1800 4270 0 1 {name=l311 lab=up_stack}
C {lab_pin.sym} 1800 4330 0 1 {name=l312 lab=vss}
C {wire_cap.sym} 2200 4300 0 0 {name=Cw6}
C {lab_pin.sym} 2200 4270 0 1 {name=l313 lab=up_true}
C {lab_pin.sym} 2200 4330 0 1 {name=l314 lab=vss}
C {wire_cap.sym} 2600 4300 0 0 {name=Cw7}
C {lab_pin.sym} 2600 4270 0 1 {name=l315 lab=up_pass}
C {lab_pin.sym} 2600 4330 0 1 {name=l316 lab=vss}
C {wire_cap.sym} 3000 4300 0 0 {name=Cw8}
C {lab_pin.sym} 3000 4270 0 1 {name=l317 lab=up_mid}
C {lab_pin.sym} 3000 4330 0 1 {name=l318 lab=vss}
C {wire_cap.sym} 200 4600 0 0 {name=Cw9}
C {lab_pin.sym} 200 4570 0 1 {name=l319 lab=up_midb}
C {lab_pin.sym} 200 4630 0 1 {name=l320 lab=vss}
C {wire_cap.sym} 600 4600 0 0 {name=Cw10}
C {lab_pin.sym} 600 4570 0 1 {name=l321 lab=up}
C {lab_pin.sym} 600 4630 0 1 {name=l322 lab=vss}
C {wire_cap.sym} 1000 4600 0 0 {name=Cw11}
C {lab_pin.sym} 1000 4570 0 1 {name=l323 lab=upb}
C {lab_pin.sym} 1000 4630 0 1 {name=l324 lab=vss}
C {wire_cap.sym} 1400 4600 0 0 {name=Cw12}
C {lab_pin.sym} 1400 4570 0 1 {name=l325 lab=dn_precharge}
C {lab_pin.sym} 1400 4630 0 1 {name=l326 lab=vss}
C {wire_cap.sym} 1800 4600 0 0 {name=Cw13}
C {lab_pin.sym} 1800 4570 0 1 {name=l327 lab=dn_hold}
C {lab_pin.sym} 1800 4630 0 1 {name=l328 lab=vss}
C {wire_cap.sym} 2200 4600 0 0 {name=Cw14}
C {lab_pin.sym} 2200 4570 0 1 {name=l329 lab=dn_state}
C {lab_pin.sym} 2200 4630 0 1 {name=l330 lab=vss}
C {wire_cap.sym} 2600 4600 0 0 {name=Cw15}
C {lab_pin.sym} 2600 4570 0 1 {name=l331 lab=dn_stack}
C {lab_pin.sym} 2600 4630 0 1 {name=l332 lab=vss}
C {wire_cap.sym} 3000 4600 0 0 {name=Cw16}
C {lab_pin.sym} 3000 4570 0 1 {name=l333 lab=dn_true}
C {lab_pin.sym} 3000 4630 0 1 {name=l334 lab=vss}
C {wire_cap.sym} 200 4900 0 0 {name=Cw17}
C {lab_pin.sym} 200 4870 0 1 {name=l335 lab=dn_pass}
C {lab_pin.sym} 200 4930 0 1 {name=l336 lab=vss}
C {wire_cap.sym} 600 4900 0 0 {name=Cw18}
C {lab_pin.sym} 600 4870 0 1 {name=l337 lab=dn_mid}
C {lab_pin.sym} 600 4930 0 1 {name=l338 lab=vss}
C {wire_cap.sym} 1000 4900 0 0 {name=Cw19}
C {lab_pin.sym} 1000 4870 0 1 {name=l339 lab=dn_midb}
C {lab_pin.sym} 1000 4930 0 1 {name=l340 lab=vss}
C {wire_cap.sym} 1400 4900 0 0 {name=Cw20}
C {lab_pin.sym} 1400 4870 0 1 {name=l341 lab=dn}
C {lab_pin.sym} 1400 4930 0 1 {name=l342 lab=vss}
C {wire_cap.sym} 1800 4900 0 0 {name=Cw21}
C {lab_pin.sym} 1800 4870 0 1 {name=l343 lab=dnb}
C {lab_pin.sym} 1800 4930 0 1 {name=l344 lab=vss}
C {wire_cap.sym} 2200 4900 0 0 {name=Cw22}
C {lab_pin.sym} 2200 4870 0 1 {name=l345 lab=reset_n}
C {lab_pin.sym} 2200 4930 0 1 {name=l346 lab=vss}
C {wire_cap.sym} 2600 4900 0 0 {name=Cw23}
C {lab_pin.sym} 2600 4870 0 1 {name=l347 lab=reset_stack}
C {lab_pin.sym} 2600 4930 0 1 {name=l348 lab=vss}
C {wire_cap.sym} 3000 4900 0 0 {name=Cw24}
C {lab_pin.sym} 3000 4870 0 1 {name=l349 lab=up_late_b}
C {lab_pin.sym} 3000 4930 0 1 {name=l350 lab=vss}
C {wire_cap.sym} 200 5200 0 0 {name=Cw25}
C {lab_pin.sym} 200 5170 0 1 {name=l351 lab=up_late}
C {lab_pin.sym} 200 5230 0 1 {name=l352 lab=vss}
C {wire_cap.sym} 600 5200 0 0 {name=Cw26}
C {lab_pin.sym} 600 5170 0 1 {name=l353 lab=up_gated}
C {lab_pin.sym} 600 5230 0 1 {name=l354 lab=vss}
C {wire_cap.sym} 1000 5200 0 0 {name=Cw27}
C {lab_pin.sym} 1000 5170 0 1 {name=l355 lab=up_gated_stack1}
C {lab_pin.sym} 1000 5230 0 1 {name=l356 lab=vss}
C {wire_cap.sym} 1400 5200 0 0 {name=Cw28}
C {lab_pin.sym} 1400 5170 0 1 {name=l357 lab=up_gated_stack2}
C {lab_pin.sym} 1400 5230 0 1 {name=l358 lab=vss}
C {wire_cap.sym} 1800 5200 0 0 {name=Cw29}
C {lab_pin.sym} 1800 5170 0 1 {name=l359 lab=up_midb_stack1}
C {lab_pin.sym} 1800 5230 0 1 {name=l360 lab=vss}
C {wire_cap.sym} 2200 5200 0 0 {name=Cw30}
C {lab_pin.sym} 2200 5170 0 1 {name=l361 lab=up_midb_stack2}
C {lab_pin.sym} 2200 5230 0 1 {name=l362 lab=vss}
C {wire_cap.sym} 2600 5200 0 0 {name=Cw31}
C {lab_pin.sym} 2600 5170 0 1 {name=l363 lab=dn_late_b}
C {lab_pin.sym} 2600 5230 0 1 {name=l364 lab=vss}
C {wire_cap.sym} 3000 5200 0 0 {name=Cw32}
C {lab_pin.sym} 3000 5170 0 1 {name=l365 lab=dn_late}
C {lab_pin.sym} 3000 5230 0 1 {name=l366 lab=vss}
C {wire_cap.sym} 200 5500 0 0 {name=Cw33}
C {lab_pin.sym} 200 5470 0 1 {name=l367 lab=dn_gated}
C {lab_pin.sym} 200 5530 0 1 {name=l368 lab=vss}
C {wire_cap.sym} 600 5500 0 0 {name=Cw34}
C {lab_pin.sym} 600 5470 0 1 {name=l369 lab=dn_gated_stack1}
C {lab_pin.sym} 600 5530 0 1 {name=l370 lab=vss}
C {wire_cap.sym} 1000 5500 0 0 {name=Cw35}
C {lab_pin.sym} 1000 5470 0 1 {name=l371 lab=dn_gated_stack2}
C {lab_pin.sym} 1000 5530 0 1 {name=l372 lab=vss}
C {wire_cap.sym} 1400 5500 0 0 {name=Cw36}
C {lab_pin.sym} 1400 5470 0 1 {name=l373 lab=dn_midb_stack1}
C {lab_pin.sym} 1400 5530 0 1 {name=l374 lab=vss}
C {wire_cap.sym} 1800 5500 0 0 {name=Cw37}
C {lab_pin.sym} 1800 5470 0 1 {name=l375 lab=dn_midb_stack2}
C {lab_pin.sym} 1800 5530 0 1 {name=l376 lab=vss}
C {wire_cap.sym} 2200 5500 0 0 {name=Cw38}
C {lab_pin.sym} 2200 5470 0 1 {name=l377 lab=reset_n_late}
C {lab_pin.sym} 2200 5530 0 1 {name=l378 lab=vss}
