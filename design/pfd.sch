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
C {pfet.sym} 200 300 0 0 {name=Nup_true_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=up_true}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=up_state}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=vdd}
T {4 fins: drives the reset NAND and the keepers} 160 350 0 0 0.2 0.2 {}
C {nfet.sym} 600 300 0 0 {name=Nup_true_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=up_true}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=up_state}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vss}
T {4 fins: light load on state} 560 350 0 0 0.2 0.2 {}
T {up gate, opened by a delayed copy of the state and closed by reset} 160 760 0 0 0.4 0.4 {}
C {pfet.sym} 200 900 0 0 {name=Nup_late_b_p model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 220 870 0 1 {name=l41 lab=up_late_b}
C {lab_pin.sym} 180 900 0 0 {name=l42 lab=up_state}
C {lab_pin.sym} 220 930 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 220 900 0 1 {name=l44 lab=vdd}
T {1 fin: light load on state} 160 950 0 0 0.2 0.2 {}
C {nfet.sym} 600 900 0 0 {name=Nup_late_b_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 620 870 0 1 {name=l45 lab=up_late_b}
C {lab_pin.sym} 580 900 0 0 {name=l46 lab=up_state}
C {lab_pin.sym} 620 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l48 lab=vss}
C {pfet.sym} 1000 900 0 0 {name=Nup_late_p model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1020 870 0 1 {name=l49 lab=up_late}
C {lab_pin.sym} 980 900 0 0 {name=l50 lab=up_late_b}
C {lab_pin.sym} 1020 930 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 900 0 1 {name=l52 lab=vdd}
T {1 fin into 12: slow on purpose, so the opening path tracks the reset path over corners} 960 950 0 0 0.2 0.2 {}
C {nfet.sym} 1400 900 0 0 {name=Nup_late_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1420 870 0 1 {name=l53 lab=up_late}
C {lab_pin.sym} 1380 900 0 0 {name=l54 lab=up_late_b}
C {lab_pin.sym} 1420 930 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l56 lab=vss}
C {pfet.sym} 1800 900 0 0 {name=Nup_open_p model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 1820 870 0 1 {name=l57 lab=up_open}
C {lab_pin.sym} 1780 900 0 0 {name=l58 lab=up_late}
C {lab_pin.sym} 1820 930 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1820 900 0 1 {name=l60 lab=vdd}
T {6 fins: opens the gate} 1760 950 0 0 0.2 0.2 {}
C {nfet.sym} 2200 900 0 0 {name=Nup_open_n model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 2220 870 0 1 {name=l61 lab=up_open}
C {lab_pin.sym} 2180 900 0 0 {name=l62 lab=up_late}
C {lab_pin.sym} 2220 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2220 900 0 1 {name=l64 lab=vss}
C {nfet.sym} 2600 900 0 0 {name=Nup_gate_na model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 2620 870 0 1 {name=l65 lab=up_gate}
C {lab_pin.sym} 2580 900 0 0 {name=l66 lab=up_open}
C {lab_pin.sym} 2620 930 0 1 {name=l67 lab=up_gate_stack}
C {lab_pin.sym} 2620 900 0 1 {name=l68 lab=vss}
T {16 fins: NAND of the delayed state and reset_b, opening input next to the output} 2560 950 0 0 0.2 0.2 {}
C {nfet.sym} 3000 900 0 0 {name=Nup_gate_nb model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 3020 870 0 1 {name=l69 lab=up_gate_stack}
C {lab_pin.sym} 2980 900 0 0 {name=l70 lab=reset_b}
C {lab_pin.sym} 3020 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3020 900 0 1 {name=l72 lab=vss}
T {16 fins: on between pulses, so the stack node is low before the gate opens} 2960 950 0 0 0.2 0.2 {}
C {pfet.sym} 200 1200 0 0 {name=Nup_gate_pa model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 1170 0 1 {name=l73 lab=up_gate}
C {lab_pin.sym} 180 1200 0 0 {name=l74 lab=up_open}
C {lab_pin.sym} 220 1230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l76 lab=vdd}
T {2 fins: holds the gate high after reset} 160 1250 0 0 0.2 0.2 {}
C {pfet.sym} 600 1200 0 0 {name=Nup_gate_pb model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 620 1170 0 1 {name=l77 lab=up_gate}
C {lab_pin.sym} 580 1200 0 0 {name=l78 lab=reset_b}
C {lab_pin.sym} 620 1230 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=l80 lab=vdd}
T {16 fins: reset closes the pulse through one device} 560 1250 0 0 0.2 0.2 {}
T {up outputs, three stages to the true output and a pass gate and two to the complement} 160 1660 0 0 0.4 0.4 {}
C {pfet.sym} 200 1800 0 0 {name=Nup_drive_p model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 220 1770 0 1 {name=l81 lab=up_drive}
C {lab_pin.sym} 180 1800 0 0 {name=l82 lab=up_gate}
C {lab_pin.sym} 220 1830 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1800 0 1 {name=l84 lab=vdd}
T {6 fins: taper} 160 1850 0 0 0.2 0.2 {}
C {nfet.sym} 600 1800 0 0 {name=Nup_drive_n model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 620 1770 0 1 {name=l85 lab=up_drive}
C {lab_pin.sym} 580 1800 0 0 {name=l86 lab=up_gate}
C {lab_pin.sym} 620 1830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l88 lab=vss}
C {pfet.sym} 1000 1800 0 0 {name=Nup_mid_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 1020 1770 0 1 {name=l89 lab=up_mid}
C {lab_pin.sym} 980 1800 0 0 {name=l90 lab=up_drive}
C {lab_pin.sym} 1020 1830 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1020 1800 0 1 {name=l92 lab=vdd}
T {12 fins: taper} 960 1850 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1800 0 0 {name=Nup_mid_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 1420 1770 0 1 {name=l93 lab=up_mid}
C {lab_pin.sym} 1380 1800 0 0 {name=l94 lab=up_drive}
C {lab_pin.sym} 1420 1830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1420 1800 0 1 {name=l96 lab=vss}
C {pfet.sym} 1800 1800 0 0 {name=Nup_out_p model=pmos_lvt nfin=28 l=21n}
C {lab_pin.sym} 1820 1770 0 1 {name=l97 lab=up}
C {lab_pin.sym} 1780 1800 0 0 {name=l98 lab=up_mid}
C {lab_pin.sym} 1820 1830 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1820 1800 0 1 {name=l100 lab=vdd}
T {28 fins: 128-fin pump switch gates} 1760 1850 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1800 0 0 {name=Nup_out_n model=nmos_lvt nfin=28 l=21n}
C {lab_pin.sym} 2220 1770 0 1 {name=l101 lab=up}
C {lab_pin.sym} 2180 1800 0 0 {name=l102 lab=up_mid}
C {lab_pin.sym} 2220 1830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2220 1800 0 1 {name=l104 lab=vss}
C {nfet.sym} 2600 1800 0 0 {name=Nup_pass_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2620 1770 0 1 {name=l105 lab=up_pass}
C {lab_pin.sym} 2580 1800 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2620 1830 0 1 {name=l107 lab=up_gate}
C {lab_pin.sym} 2620 1800 0 1 {name=l108 lab=vss}
T {4 fins: one inverter of delay for the complement} 2560 1850 0 0 0.2 0.2 {}
C {pfet.sym} 3000 1800 0 0 {name=Nup_pass_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 3020 1770 0 1 {name=l109 lab=up_pass}
C {lab_pin.sym} 2980 1800 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 3020 1830 0 1 {name=l111 lab=up_gate}
C {lab_pin.sym} 3020 1800 0 1 {name=l112 lab=vdd}
C {pfet.sym} 200 2100 0 0 {name=Nup_midb_p model=pmos_lvt nfin=7 l=21n}
C {lab_pin.sym} 220 2070 0 1 {name=l113 lab=up_midb}
C {lab_pin.sym} 180 2100 0 0 {name=l114 lab=up_pass}
C {lab_pin.sym} 220 2130 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 220 2100 0 1 {name=l116 lab=vdd}
T {7 fins: taper} 160 2150 0 0 0.2 0.2 {}
C {nfet.sym} 600 2100 0 0 {name=Nup_midb_n model=nmos_lvt nfin=7 l=21n}
C {lab_pin.sym} 620 2070 0 1 {name=l117 lab=up_midb}
C {lab_pin.sym} 580 2100 0 0 {name=l118 lab=up_pass}
C {lab_pin.sym} 620 2130 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 620 2100 0 1 {name=l120 lab=vss}
C {pfet.sym} 1000 2100 0 0 {name=Nup_outb_p model=pmos_lvt nfin=28 l=21n}
C {lab_pin.sym} 1020 2070 0 1 {name=l121 lab=upb}
C {lab_pin.sym} 980 2100 0 0 {name=l122 lab=up_midb}
C {lab_pin.sym} 1020 2130 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1020 2100 0 1 {name=l124 lab=vdd}
T {28 fins: same as the true output} 960 2150 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2100 0 0 {name=Nup_outb_n model=nmos_lvt nfin=28 l=21n}
C {lab_pin.sym} 1420 2070 0 1 {name=l125 lab=upb}
C {lab_pin.sym} 1380 2100 0 0 {name=l126 lab=up_midb}
C {lab_pin.sym} 1420 2130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1420 2100 0 1 {name=l128 lab=vss}
T {dn flop, clocked by fb} 160 2560 0 0 0.4 0.4 {}
C {pfet.sym} 200 2700 0 0 {name=Ndn_precharge model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 2670 0 1 {name=l129 lab=dn_precharge}
C {lab_pin.sym} 180 2700 0 0 {name=l130 lab=reset}
C {lab_pin.sym} 220 2730 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 220 2700 0 1 {name=l132 lab=vdd}
T {2 fins: precharge, cut by reset} 160 2750 0 0 0.2 0.2 {}
C {pfet.sym} 600 2700 0 0 {name=Ndn_clock_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 2670 0 1 {name=l133 lab=dn_hold}
C {lab_pin.sym} 580 2700 0 0 {name=l134 lab=fb}
C {lab_pin.sym} 620 2730 0 1 {name=l135 lab=dn_precharge}
C {lab_pin.sym} 620 2700 0 1 {name=l136 lab=vdd}
T {2 fins: precharge while the clock is low} 560 2750 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2700 0 0 {name=Ndn_reset model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1020 2670 0 1 {name=l137 lab=dn_hold}
C {lab_pin.sym} 980 2700 0 0 {name=l138 lab=reset}
C {lab_pin.sym} 1020 2730 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1020 2700 0 1 {name=l140 lab=vss}
T {4 fins: fast reset of hold} 960 2750 0 0 0.2 0.2 {}
C {pfet.sym} 1400 2700 0 0 {name=Ndn_restore model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 2670 0 1 {name=l141 lab=dn_state}
C {lab_pin.sym} 1380 2700 0 0 {name=l142 lab=dn_hold}
C {lab_pin.sym} 1420 2730 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1420 2700 0 1 {name=l144 lab=vdd}
T {4 fins: restores state after reset} 1360 2750 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2700 0 0 {name=Ndn_clock_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 2670 0 1 {name=l145 lab=dn_state}
C {lab_pin.sym} 1780 2700 0 0 {name=l146 lab=fb}
C {lab_pin.sym} 1820 2730 0 1 {name=l147 lab=dn_stack}
C {lab_pin.sym} 1820 2700 0 1 {name=l148 lab=vss}
T {4 fins: state down before reset} 1760 2750 0 0 0.2 0.2 {}
C {nfet.sym} 2200 2700 0 0 {name=Ndn_evaluate model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 2670 0 1 {name=l149 lab=dn_stack}
C {lab_pin.sym} 2180 2700 0 0 {name=l150 lab=dn_hold}
C {lab_pin.sym} 2220 2730 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2220 2700 0 1 {name=l152 lab=vss}
T {4 fins: in series with the clock} 2160 2750 0 0 0.2 0.2 {}
C {pfet.sym} 2600 2700 0 0 {name=Ndn_keep_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 2620 2670 0 1 {name=l153 lab=dn_state}
C {lab_pin.sym} 2580 2700 0 0 {name=l154 lab=dn_true}
C {lab_pin.sym} 2620 2730 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2620 2700 0 1 {name=l156 lab=vdd}
T {1 fin rvt: weak keeper} 2560 2750 0 0 0.2 0.2 {}
C {nfet.sym} 3000 2700 0 0 {name=Ndn_keep_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 3020 2670 0 1 {name=l157 lab=dn_state}
C {lab_pin.sym} 2980 2700 0 0 {name=l158 lab=dn_true}
C {lab_pin.sym} 3020 2730 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3020 2700 0 1 {name=l160 lab=vss}
T {1 fin rvt: weak keeper} 2960 2750 0 0 0.2 0.2 {}
C {pfet.sym} 200 3000 0 0 {name=Ndn_true_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 2970 0 1 {name=l161 lab=dn_true}
C {lab_pin.sym} 180 3000 0 0 {name=l162 lab=dn_state}
C {lab_pin.sym} 220 3030 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 220 3000 0 1 {name=l164 lab=vdd}
T {4 fins: drives the reset NAND and the keepers} 160 3050 0 0 0.2 0.2 {}
C {nfet.sym} 600 3000 0 0 {name=Ndn_true_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 2970 0 1 {name=l165 lab=dn_true}
C {lab_pin.sym} 580 3000 0 0 {name=l166 lab=dn_state}
C {lab_pin.sym} 620 3030 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 620 3000 0 1 {name=l168 lab=vss}
T {4 fins: light load on state} 560 3050 0 0 0.2 0.2 {}
T {dn gate, opened by a delayed copy of the state and closed by reset} 160 3460 0 0 0.4 0.4 {}
C {pfet.sym} 200 3600 0 0 {name=Ndn_late_b_p model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 220 3570 0 1 {name=l169 lab=dn_late_b}
C {lab_pin.sym} 180 3600 0 0 {name=l170 lab=dn_state}
C {lab_pin.sym} 220 3630 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 220 3600 0 1 {name=l172 lab=vdd}
T {1 fin: light load on state} 160 3650 0 0 0.2 0.2 {}
C {nfet.sym} 600 3600 0 0 {name=Ndn_late_b_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 620 3570 0 1 {name=l173 lab=dn_late_b}
C {lab_pin.sym} 580 3600 0 0 {name=l174 lab=dn_state}
C {lab_pin.sym} 620 3630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 620 3600 0 1 {name=l176 lab=vss}
C {pfet.sym} 1000 3600 0 0 {name=Ndn_late_p model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1020 3570 0 1 {name=l177 lab=dn_late}
C {lab_pin.sym} 980 3600 0 0 {name=l178 lab=dn_late_b}
C {lab_pin.sym} 1020 3630 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1020 3600 0 1 {name=l180 lab=vdd}
T {1 fin into 12: slow on purpose, so the opening path tracks the reset path over corners} 960 3650 0 0 0.2 0.2 {}
C {nfet.sym} 1400 3600 0 0 {name=Ndn_late_n model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1420 3570 0 1 {name=l181 lab=dn_late}
C {lab_pin.sym} 1380 3600 0 0 {name=l182 lab=dn_late_b}
C {lab_pin.sym} 1420 3630 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1420 3600 0 1 {name=l184 lab=vss}
C {pfet.sym} 1800 3600 0 0 {name=Ndn_open_p model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 1820 3570 0 1 {name=l185 lab=dn_open}
C {lab_pin.sym} 1780 3600 0 0 {name=l186 lab=dn_late}
C {lab_pin.sym} 1820 3630 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1820 3600 0 1 {name=l188 lab=vdd}
T {6 fins: opens the gate} 1760 3650 0 0 0.2 0.2 {}
C {nfet.sym} 2200 3600 0 0 {name=Ndn_open_n model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 2220 3570 0 1 {name=l189 lab=dn_open}
C {lab_pin.sym} 2180 3600 0 0 {name=l190 lab=dn_late}
C {lab_pin.sym} 2220 3630 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2220 3600 0 1 {name=l192 lab=vss}
C {nfet.sym} 2600 3600 0 0 {name=Ndn_gate_na model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 2620 3570 0 1 {name=l193 lab=dn_gate}
C {lab_pin.sym} 2580 3600 0 0 {name=l194 lab=dn_open}
C {lab_pin.sym} 2620 3630 0 1 {name=l195 lab=dn_gate_stack}
C {lab_pin.sym} 2620 3600 0 1 {name=l196 lab=vss}
T {16 fins: NAND of the delayed state and reset_b, opening input next to the output} 2560 3650 0 0 0.2 0.2 {}
C {nfet.sym} 3000 3600 0 0 {name=Ndn_gate_nb model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 3020 3570 0 1 {name=l197 lab=dn_gate_stack}
C {lab_pin.sym} 2980 3600 0 0 {name=l198 lab=reset_b}
C {lab_pin.sym} 3020 3630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 3020 3600 0 1 {name=l200 lab=vss}
T {16 fins: on between pulses, so the stack node is low before the gate opens} 2960 3650 0 0 0.2 0.2 {}
C {pfet.sym} 200 3900 0 0 {name=Ndn_gate_pa model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 3870 0 1 {name=l201 lab=dn_gate}
C {lab_pin.sym} 180 3900 0 0 {name=l202 lab=dn_open}
C {lab_pin.sym} 220 3930 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 220 3900 0 1 {name=l204 lab=vdd}
T {2 fins: holds the gate high after reset} 160 3950 0 0 0.2 0.2 {}
C {pfet.sym} 600 3900 0 0 {name=Ndn_gate_pb model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 620 3870 0 1 {name=l205 lab=dn_gate}
C {lab_pin.sym} 580 3900 0 0 {name=l206 lab=reset_b}
C {lab_pin.sym} 620 3930 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 620 3900 0 1 {name=l208 lab=vdd}
T {16 fins: reset closes the pulse through one device} 560 3950 0 0 0.2 0.2 {}
T {dn outputs, three stages to the true output and a pass gate and two to the complement} 160 4360 0 0 0.4 0.4 {}
C {pfet.sym} 200 4500 0 0 {name=Ndn_drive_p model=pmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 220 4470 0 1 {name=l209 lab=dn_drive}
C {lab_pin.sym} 180 4500 0 0 {name=l210 lab=dn_gate}
C {lab_pin.sym} 220 4530 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 220 4500 0 1 {name=l212 lab=vdd}
T {6 fins: taper} 160 4550 0 0 0.2 0.2 {}
C {nfet.sym} 600 4500 0 0 {name=Ndn_drive_n model=nmos_lvt nfin=6 l=21n}
C {lab_pin.sym} 620 4470 0 1 {name=l213 lab=dn_drive}
C {lab_pin.sym} 580 4500 0 0 {name=l214 lab=dn_gate}
C {lab_pin.sym} 620 4530 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 620 4500 0 1 {name=l216 lab=vss}
C {pfet.sym} 1000 4500 0 0 {name=Ndn_mid_p model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 1020 4470 0 1 {name=l217 lab=dn_mid}
C {lab_pin.sym} 980 4500 0 0 {name=l218 lab=dn_drive}
C {lab_pin.sym} 1020 4530 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1020 4500 0 1 {name=l220 lab=vdd}
T {12 fins: taper} 960 4550 0 0 0.2 0.2 {}
C {nfet.sym} 1400 4500 0 0 {name=Ndn_mid_n model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 1420 4470 0 1 {name=l221 lab=dn_mid}
C {lab_pin.sym} 1380 4500 0 0 {name=l222 lab=dn_drive}
C {lab_pin.sym} 1420 4530 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1420 4500 0 1 {name=l224 lab=vss}
C {pfet.sym} 1800 4500 0 0 {name=Ndn_out_p model=pmos_lvt nfin=28 l=21n}
C {lab_pin.sym} 1820 4470 0 1 {name=l225 lab=dn}
C {lab_pin.sym} 1780 4500 0 0 {name=l226 lab=dn_mid}
C {lab_pin.sym} 1820 4530 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1820 4500 0 1 {name=l228 lab=vdd}
T {28 fins: 128-fin pump switch gates} 1760 4550 0 0 0.2 0.2 {}
C {nfet.sym} 2200 4500 0 0 {name=Ndn_out_n model=nmos_lvt nfin=28 l=21n}
C {lab_pin.sym} 2220 4470 0 1 {name=l229 lab=dn}
C {lab_pin.sym} 2180 4500 0 0 {name=l230 lab=dn_mid}
C {lab_pin.sym} 2220 4530 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2220 4500 0 1 {name=l232 lab=vss}
C {nfet.sym} 2600 4500 0 0 {name=Ndn_pass_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2620 4470 0 1 {name=l233 lab=dn_pass}
C {lab_pin.sym} 2580 4500 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 2620 4530 0 1 {name=l235 lab=dn_gate}
C {lab_pin.sym} 2620 4500 0 1 {name=l236 lab=vss}
T {4 fins: one inverter of delay for the complement} 2560 4550 0 0 0.2 0.2 {}
C {pfet.sym} 3000 4500 0 0 {name=Ndn_pass_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 3020 4470 0 1 {name=l237 lab=dn_pass}
C {lab_pin.sym} 2980 4500 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 3020 4530 0 1 {name=l239 lab=dn_gate}
C {lab_pin.sym} 3020 4500 0 1 {name=l240 lab=vdd}
C {pfet.sym} 200 4800 0 0 {name=Ndn_midb_p model=pmos_lvt nfin=7 l=21n}
C {lab_pin.sym} 220 4770 0 1 {name=l241 lab=dn_midb}
C {lab_pin.sym} 180 4800 0 0 {name=l242 lab=dn_pass}
C {lab_pin.sym} 220 4830 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 220 4800 0 1 {name=l244 lab=vdd}
T {7 fins: taper} 160 4850 0 0 0.2 0.2 {}
C {nfet.sym} 600 4800 0 0 {name=Ndn_midb_n model=nmos_lvt nfin=7 l=21n}
C {lab_pin.sym} 620 4770 0 1 {name=l245 lab=dn_midb}
C {lab_pin.sym} 580 4800 0 0 {name=l246 lab=dn_pass}
C {lab_pin.sym} 620 4830 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 620 4800 0 1 {name=l248 lab=vss}
C {pfet.sym} 1000 4800 0 0 {name=Ndn_outb_p model=pmos_lvt nfin=28 l=21n}
C {lab_pin.sym} 1020 4770 0 1 {name=l249 lab=dnb}
C {lab_pin.sym} 980 4800 0 0 {name=l250 lab=dn_midb}
C {lab_pin.sym} 1020 4830 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1020 4800 0 1 {name=l252 lab=vdd}
T {28 fins: same as the true output} 960 4850 0 0 0.2 0.2 {}
C {nfet.sym} 1400 4800 0 0 {name=Ndn_outb_n model=nmos_lvt nfin=28 l=21n}
C {lab_pin.sym} 1420 4770 0 1 {name=l253 lab=dnb}
C {lab_pin.sym} 1380 4800 0 0 {name=l254 lab=dn_midb}
C {lab_pin.sym} 1420 4830 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1420 4800 0 1 {name=l256 lab=vss}
T {reset when both flops are set, delayed through a resistor into gate capacitance} 160 5260 0 0 0.4 0.4 {}
C {pfet.sym} 200 5400 0 0 {name=Nreset_nand_pa model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 5370 0 1 {name=l257 lab=reset_n}
C {lab_pin.sym} 180 5400 0 0 {name=l258 lab=up_true}
C {lab_pin.sym} 220 5430 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 220 5400 0 1 {name=l260 lab=vdd}
T {2 fins: NAND of the two flops} 160 5450 0 0 0.2 0.2 {}
C {pfet.sym} 600 5400 0 0 {name=Nreset_nand_pb model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 5370 0 1 {name=l261 lab=reset_n}
C {lab_pin.sym} 580 5400 0 0 {name=l262 lab=dn_true}
C {lab_pin.sym} 620 5430 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 620 5400 0 1 {name=l264 lab=vdd}
C {nfet.sym} 1000 5400 0 0 {name=Nreset_nand_na model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1020 5370 0 1 {name=l265 lab=reset_n}
C {lab_pin.sym} 980 5400 0 0 {name=l266 lab=up_true}
C {lab_pin.sym} 1020 5430 0 1 {name=l267 lab=reset_stack}
C {lab_pin.sym} 1020 5400 0 1 {name=l268 lab=vss}
T {4 fins: series pair, small against the resistor} 960 5450 0 0 0.2 0.2 {}
C {nfet.sym} 1400 5400 0 0 {name=Nreset_nand_nb model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 5370 0 1 {name=l269 lab=reset_stack}
C {lab_pin.sym} 1380 5400 0 0 {name=l270 lab=dn_true}
C {lab_pin.sym} 1420 5430 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1420 5400 0 1 {name=l272 lab=vss}
C {res.sym} 1800 5400 0 0 {name=Rreset_delay value=22k}
C {lab_pin.sym} 1800 5370 0 1 {name=l273 lab=reset_n}
C {lab_pin.sym} 1800 5430 0 1 {name=l274 lab=reset_n_late}
T {22k: about 20% high at ss, where the gate capacitance below is about 17% low, so the delay holds over corners} 1760 5450 0 0 0.2 0.2 {}
C {nfet.sym} 2200 5400 0 0 {name=Nreset_delay_cap model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 2220 5370 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 2180 5400 0 0 {name=l276 lab=reset_n_late}
C {lab_pin.sym} 2220 5430 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 2220 5400 0 1 {name=l278 lab=vss}
T {16 fins: gate capacitance of the delay} 2160 5450 0 0 0.2 0.2 {}
C {pfet.sym} 2600 5400 0 0 {name=Nreset_p model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 2620 5370 0 1 {name=l279 lab=reset}
C {lab_pin.sym} 2580 5400 0 0 {name=l280 lab=reset_n_late}
C {lab_pin.sym} 2620 5430 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 2620 5400 0 1 {name=l282 lab=vdd}
T {8 fins: both flops and reset_b} 2560 5450 0 0 0.2 0.2 {}
C {nfet.sym} 3000 5400 0 0 {name=Nreset_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 3020 5370 0 1 {name=l283 lab=reset}
C {lab_pin.sym} 2980 5400 0 0 {name=l284 lab=reset_n_late}
C {lab_pin.sym} 3020 5430 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 3020 5400 0 1 {name=l286 lab=vss}
C {pfet.sym} 200 5700 0 0 {name=Nreset_b_p model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 220 5670 0 1 {name=l287 lab=reset_b}
C {lab_pin.sym} 180 5700 0 0 {name=l288 lab=reset}
C {lab_pin.sym} 220 5730 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 220 5700 0 1 {name=l290 lab=vdd}
T {16 fins: both gates} 160 5750 0 0 0.2 0.2 {}
C {nfet.sym} 600 5700 0 0 {name=Nreset_b_n model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 620 5670 0 1 {name=l291 lab=reset_b}
C {lab_pin.sym} 580 5700 0 0 {name=l292 lab=reset}
C {lab_pin.sym} 620 5730 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 620 5700 0 1 {name=l294 lab=vss}
T {wire loads} 160 6160 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 6300 0 0 {name=Cw1}
C {lab_pin.sym} 200 6270 0 1 {name=l295 lab=up_precharge}
C {lab_pin.sym} 200 6330 0 1 {name=l296 lab=vss}
C {wire_cap.sym} 600 6300 0 0 {name=Cw2}
C {lab_pin.sym} 600 6270 0 1 {name=l297 lab=up_hold}
C {lab_pin.sym} 600 6330 0 1 {name=l298 lab=vss}
C {wire_cap.sym} 1000 6300 0 0 {name=Cw3}
C {lab_pin.sym} 1000 6270 0 1 {name=l299 lab=up_state}
C {lab_pin.sym} 1000 6330 0 1 {name=l300 lab=vss}
C {wire_cap.sym} 1400 6300 0 0 {name=Cw4}
C {lab_pin.sym} 1400 6270 0 1 {name=l301 lab=up_stack}
C {lab_pin.sym} 1400 6330 0 1 {name=l302 lab=vss}
C {wire_cap.sym} 1800 6300 0 0 {name=Cw5}
C {lab_pin.sym} 1800 6270 0 1 {name=l303 lab=up_true}
C {lab_pin.sym} 1800 6330 0 1 {name=l304 lab=vss}
C {wire_cap.sym} 2200 6300 0 0 {name=Cw6}
C {lab_pin.sym} 2200 6270 0 1 {name=l305 lab=up_late_b}
C {lab_pin.sym} 2200 6330 0 1 {name=l306 lab=vss}
C {wire_cap.sym} 2600 6300 0 0 {name=Cw7}
C {lab_pin.sym} 2600 6270 0 1 {name=l307 lab=up_late}
C {lab_pin.sym} 2600 6330 0 1 {name=l308 lab=vss}
C {wire_cap.sym} 3000 6300 0 0 {name=Cw8}
C {lab_pin.sym} 3000 6270 0 1 {name=l309 lab=up_open}
C {lab_pin.sym} 3000 6330 0 1 {name=l310 lab=vss}
C {wire_cap.sym} 200 6600 0 0 {name=Cw9}
C {lab_pin.sym} 200 6570 0 1 {name=l311 lab=up_gate}
C {lab_pin.sym} 200 6630 0 1 {name=l312 lab=vss}
C {wire_cap.sym} 600 6600 0 0 {name=Cw10}
C {lab_pin.sym} 600 6570 0 1 {name=l313 lab=up_gate_stack}
C {lab_pin.sym} 600 6630 0 1 {name=l314 lab=vss}
C {wire_cap.sym} 1000 6600 0 0 {name=Cw11}
C {lab_pin.sym} 1000 6570 0 1 {name=l315 lab=up_drive}
C {lab_pin.sym} 1000 6630 0 1 {name=l316 lab=vss}
C {wire_cap.sym} 1400 6600 0 0 {name=Cw12}
C {lab_pin.sym} 1400 6570 0 1 {name=l317 lab=up_mid}
C {lab_pin.sym} 1400 6630 0 1 {name=l318 lab=vss}
C {wire_cap.sym} 1800 6600 0 0 {name=Cw13}
C {lab_pin.sym} 1800 6570 0 1 {name=l319 lab=up_pass}
C {lab_pin.sym} 1800 6630 0 1 {name=l320 lab=vss}
C {wire_cap.sym} 2200 6600 0 0 {name=Cw14}
C {lab_pin.sym} 2200 6570 0 1 {name=l321 lab=up_midb}
C {lab_pin.sym} 2200 6630 0 1 {name=l322 lab=vss}
C {wire_cap.sym} 2600 6600 0 0 {name=Cw15}
C {lab_pin.sym} 2600 6570 0 1 {name=l323 lab=up}
C {lab_pin.sym} 2600 6630 0 1 {name=l324 lab=vss}
C {wire_cap.sym} 3000 6600 0 0 {name=Cw16}
C {lab_pin.sym} 3000 6570 0 1 {name=l325 lab=upb}
C {lab_pin.sym} 3000 6630 0 1 {name=l326 lab=vss}
C {wire_cap.sym} 200 6900 0 0 {name=Cw17}
C {lab_pin.sym} 200 6870 0 1 {name=l327 lab=dn_precharge}
C {lab_pin.sym} 200 6930 0 1 {name=l328 lab=vss}
C {wire_cap.sym} 600 6900 0 0 {name=Cw18}
C {lab_pin.sym} 600 6870 0 1 {name=l329 lab=dn_hold}
C {lab_pin.sym} 600 6930 0 1 {name=l330 lab=vss}
C {wire_cap.sym} 1000 6900 0 0 {name=Cw19}
C {lab_pin.sym} 1000 6870 0 1 {name=l331 lab=dn_state}
C {lab_pin.sym} 1000 6930 0 1 {name=l332 lab=vss}
C {wire_cap.sym} 1400 6900 0 0 {name=Cw20}
C {lab_pin.sym} 1400 6870 0 1 {name=l333 lab=dn_stack}
C {lab_pin.sym} 1400 6930 0 1 {name=l334 lab=vss}
C {wire_cap.sym} 1800 6900 0 0 {name=Cw21}
C {lab_pin.sym} 1800 6870 0 1 {name=l335 lab=dn_true}
C {lab_pin.sym} 1800 6930 0 1 {name=l336 lab=vss}
C {wire_cap.sym} 2200 6900 0 0 {name=Cw22}
C {lab_pin.sym} 2200 6870 0 1 {name=l337 lab=dn_late_b}
C {lab_pin.sym} 2200 6930 0 1 {name=l338 lab=vss}
C {wire_cap.sym} 2600 6900 0 0 {name=Cw23}
C {lab_pin.sym} 2600 6870 0 1 {name=l339 lab=dn_late}
C {lab_pin.sym} 2600 6930 0 1 {name=l340 lab=vss}
C {wire_cap.sym} 3000 6900 0 0 {name=Cw24}
C {lab_pin.sym} 3000 6870 0 1 {name=l341 lab=dn_open}
C {lab_pin.sym} 3000 6930 0 1 {name=l342 lab=vss}
C {wire_cap.sym} 200 7200 0 0 {name=Cw25}
C {lab_pin.sym} 200 7170 0 1 {name=l343 lab=dn_gate}
C {lab_pin.sym} 200 7230 0 1 {name=l344 lab=vss}
C {wire_cap.sym} 600 7200 0 0 {name=Cw26}
C {lab_pin.sym} 600 7170 0 1 {name=l345 lab=dn_gate_stack}
C {lab_pin.sym} 600 7230 0 1 {name=l346 lab=vss}
C {wire_cap.sym} 1000 7200 0 0 {name=Cw27}
C {lab_pin.sym} 1000 7170 0 1 {name=l347 lab=dn_drive}
C {lab_pin.sym} 1000 7230 0 1 {name=l348 lab=vss}
C {wire_cap.sym} 1400 7200 0 0 {name=Cw28}
C {lab_pin.sym} 1400 7170 0 1 {name=l349 lab=dn_mid}
C {lab_pin.sym} 1400 7230 0 1 {name=l350 lab=vss}
C {wire_cap.sym} 1800 7200 0 0 {name=Cw29}
C {lab_pin.sym} 1800 7170 0 1 {name=l351 lab=dn_pass}
C {lab_pin.sym} 1800 7230 0 1 {name=l352 lab=vss}
C {wire_cap.sym} 2200 7200 0 0 {name=Cw30}
C {lab_pin.sym} 2200 7170 0 1 {name=l353 lab=dn_midb}
C {lab_pin.sym} 2200 7230 0 1 {name=l354 lab=vss}
C {wire_cap.sym} 2600 7200 0 0 {name=Cw31}
C {lab_pin.sym} 2600 7170 0 1 {name=l355 lab=dn}
C {lab_pin.sym} 2600 7230 0 1 {name=l356 lab=vss}
C {wire_cap.sym} 3000 7200 0 0 {name=Cw32}
C {lab_pin.sym} 3000 7170 0 1 {name=l357 lab=dnb}
C {lab_pin.sym} 3000 7230 0 1 {name=l358 lab=vss}
C {wire_cap.sym} 200 7500 0 0 {name=Cw33}
C {lab_pin.sym} 200 7470 0 1 {name=l359 lab=reset}
C {lab_pin.sym} 200 7530 0 1 {name=l360 lab=vss}
C {wire_cap.sym} 600 7500 0 0 {name=Cw34}
C {lab_pin.sym} 600 7470 0 1 {name=l361 lab=reset_b}
C {lab_pin.sym} 600 7530 0 1 {name=l362 lab=vss}
C {wire_cap.sym} 1000 7500 0 0 {name=Cw35}
C {lab_pin.sym} 1000 7470 0 1 {name=l363 lab=reset_n}
C {lab_pin.sym} 1000 7530 0 1 {name=l364 lab=vss}
C {wire_cap.sym} 1400 7500 0 0 {name=Cw36}
C {lab_pin.sym} 1400 7470 0 1 {name=l365 lab=reset_stack}
C {lab_pin.sym} 1400 7530 0 1 {name=l366 lab=vss}
C {wire_cap.sym} 1800 7500 0 0 {name=Cw37}
C {lab_pin.sym} 1800 7470 0 1 {name=l367 lab=reset_n_late}
C {lab_pin.sym} 1800 7530 0 1 {name=l368 lab=vss}
