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
C {ipin.sym} -200 160 0 0 {name=p5 lab=fb1}
C {ipin.sym} -200 200 0 0 {name=p6 lab=sel}
C {opin.sym} -200 240 0 0 {name=p7 lab=q}
T {Bang-bang sampler} -200 -560 0 0 0.6 0.6 {}
T {input buffers, a fixed load on fb and fb1 whichever is selected} 160 -440 0 0 0.4 0.4 {}
C {pfet.sym} 200 -300 0 0 {name=Nbuffer_fb_p model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 220 -330 0 1 {name=l171 lab=fb_b}
C {lab_pin.sym} 180 -300 0 0 {name=l172 lab=fb}
C {lab_pin.sym} 220 -270 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l174 lab=vdd}
T {16 fins: the sample node would otherwise load only the selected input and skew fb1 against fb} 160 -250 0 0 0.2 0.2 {}
C {nfet.sym} 600 -300 0 0 {name=Nbuffer_fb_n model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 620 -330 0 1 {name=l175 lab=fb_b}
C {lab_pin.sym} 580 -300 0 0 {name=l176 lab=fb}
C {lab_pin.sym} 620 -270 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l178 lab=vss}
T {16 fins} 560 -250 0 0 0.2 0.2 {}
C {pfet.sym} 1000 -300 0 0 {name=Nbuffer_fb1_p model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1020 -330 0 1 {name=l179 lab=fb1_b}
C {lab_pin.sym} 980 -300 0 0 {name=l180 lab=fb1}
C {lab_pin.sym} 1020 -270 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l182 lab=vdd}
T {16 fins: matches the fb buffer} 960 -250 0 0 0.2 0.2 {}
C {nfet.sym} 1400 -300 0 0 {name=Nbuffer_fb1_n model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1420 -330 0 1 {name=l183 lab=fb1_b}
C {lab_pin.sym} 1380 -300 0 0 {name=l184 lab=fb1}
C {lab_pin.sym} 1420 -270 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1420 -300 0 1 {name=l186 lab=vss}
T {16 fins} 1360 -250 0 0 0.2 0.2 {}
T {matched select of the inverted inputs} 160 -140 0 0 0.4 0.4 {}
C {pfet.sym} 200 0 0 0 {name=Nsel_n_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=sel_n}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {4 fins: both gate rails from equal drivers} 160 50 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=Nsel_n_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=sel_n}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {4 fins} 560 50 0 0 0.2 0.2 {}
C {pfet.sym} 1000 0 0 0 {name=Nsel_p_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=sel_p}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=sel_n}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {4 fins: equal to the first driver} 960 50 0 0 0.2 0.2 {}
C {nfet.sym} 1400 0 0 0 {name=Nsel_p_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=sel_p}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=sel_n}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
T {4 fins} 1360 50 0 0 0.2 0.2 {}
C {nfet.sym} 1800 0 0 0 {name=Nfb_n model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=sample}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=sel_n}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=fb_b}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
T {16 fins: matched pass gate} 1760 50 0 0 0.2 0.2 {}
C {pfet.sym} 2200 0 0 0 {name=Nfb_p model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=sample}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=sel_p}
C {lab_pin.sym} 2220 30 0 1 {name=l23 lab=fb_b}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=vdd}
T {16 fins: matched pass gate} 2160 50 0 0 0.2 0.2 {}
C {nfet.sym} 2600 0 0 0 {name=Nfb1_n model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 2620 -30 0 1 {name=l25 lab=sample}
C {lab_pin.sym} 2580 0 0 0 {name=l26 lab=sel_p}
C {lab_pin.sym} 2620 30 0 1 {name=l27 lab=fb1_b}
C {lab_pin.sym} 2620 0 0 1 {name=l28 lab=vss}
T {16 fins: mirror of the fb gate} 2560 50 0 0 0.2 0.2 {}
C {pfet.sym} 3000 0 0 0 {name=Nfb1_p model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 3020 -30 0 1 {name=l29 lab=sample}
C {lab_pin.sym} 2980 0 0 0 {name=l30 lab=sel_n}
C {lab_pin.sym} 3020 30 0 1 {name=l31 lab=fb1_b}
C {lab_pin.sym} 3020 0 0 1 {name=l32 lab=vdd}
T {16 fins: mirror of the fb gate} 2960 50 0 0 0.2 0.2 {}
C {pfet.sym} 200 300 0 0 {name=Ncomplement_p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=sample_n}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=sample}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=vdd}
T {4 fins: complement for a differential decision} 160 350 0 0 0.2 0.2 {}
C {nfet.sym} 600 300 0 0 {name=Ncomplement_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=sample_n}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=sample}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vss}
T {4 fins} 560 350 0 0 0.2 0.2 {}
T {sense amplifier clocked by ref} 160 460 0 0 0.4 0.4 {}
C {nfet.sym} 200 600 0 0 {name=Ntail model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 220 570 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l42 lab=ref}
C {lab_pin.sym} 220 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l44 lab=vss}
T {16 fins: short integration} 160 650 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=Ninput_p model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 620 570 0 1 {name=l45 lab=sense_p}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=sample_n}
C {lab_pin.sym} 620 630 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 620 600 0 1 {name=l48 lab=vss}
T {8 fins: offset about 0.2 ps sigma} 560 650 0 0 0.2 0.2 {}
C {nfet.sym} 1000 600 0 0 {name=Ninput_n model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1020 570 0 1 {name=l49 lab=sense_n}
C {lab_pin.sym} 980 600 0 0 {name=l50 lab=sample}
C {lab_pin.sym} 1020 630 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1020 600 0 1 {name=l52 lab=vss}
T {8 fins: matches Ninput_p} 960 650 0 0 0.2 0.2 {}
C {nfet.sym} 1400 600 0 0 {name=Nlatch_np model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 570 0 1 {name=l53 lab=decide_p}
C {lab_pin.sym} 1380 600 0 0 {name=l54 lab=decide_n}
C {lab_pin.sym} 1420 630 0 1 {name=l55 lab=sense_p}
C {lab_pin.sym} 1420 600 0 1 {name=l56 lab=vss}
T {4 fins: regeneration} 1360 650 0 0 0.2 0.2 {}
C {nfet.sym} 1800 600 0 0 {name=Nlatch_nn model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 570 0 1 {name=l57 lab=decide_n}
C {lab_pin.sym} 1780 600 0 0 {name=l58 lab=decide_p}
C {lab_pin.sym} 1820 630 0 1 {name=l59 lab=sense_n}
C {lab_pin.sym} 1820 600 0 1 {name=l60 lab=vss}
T {4 fins: regeneration} 1760 650 0 0 0.2 0.2 {}
C {pfet.sym} 2200 600 0 0 {name=Nlatch_pp model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 570 0 1 {name=l61 lab=decide_p}
C {lab_pin.sym} 2180 600 0 0 {name=l62 lab=decide_n}
C {lab_pin.sym} 2220 630 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2220 600 0 1 {name=l64 lab=vdd}
T {4 fins: regeneration} 2160 650 0 0 0.2 0.2 {}
C {pfet.sym} 2600 600 0 0 {name=Nlatch_pn model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2620 570 0 1 {name=l65 lab=decide_n}
C {lab_pin.sym} 2580 600 0 0 {name=l66 lab=decide_p}
C {lab_pin.sym} 2620 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2620 600 0 1 {name=l68 lab=vdd}
T {4 fins: regeneration} 2560 650 0 0 0.2 0.2 {}
C {pfet.sym} 3000 600 0 0 {name=Nprecharge_dp model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3020 570 0 1 {name=l69 lab=decide_p}
C {lab_pin.sym} 2980 600 0 0 {name=l70 lab=ref}
C {lab_pin.sym} 3020 630 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 3020 600 0 1 {name=l72 lab=vdd}
T {2 fins: precharge while ref is low} 2960 650 0 0 0.2 0.2 {}
C {pfet.sym} 200 900 0 0 {name=Nprecharge_dn model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 870 0 1 {name=l73 lab=decide_n}
C {lab_pin.sym} 180 900 0 0 {name=l74 lab=ref}
C {lab_pin.sym} 220 930 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 220 900 0 1 {name=l76 lab=vdd}
T {2 fins} 160 950 0 0 0.2 0.2 {}
C {pfet.sym} 600 900 0 0 {name=Nprecharge_sp model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 870 0 1 {name=l77 lab=sense_p}
C {lab_pin.sym} 580 900 0 0 {name=l78 lab=ref}
C {lab_pin.sym} 620 930 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 620 900 0 1 {name=l80 lab=vdd}
T {2 fins} 560 950 0 0 0.2 0.2 {}
C {pfet.sym} 1000 900 0 0 {name=Nprecharge_sn model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1020 870 0 1 {name=l81 lab=sense_n}
C {lab_pin.sym} 980 900 0 0 {name=l82 lab=ref}
C {lab_pin.sym} 1020 930 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1020 900 0 1 {name=l84 lab=vdd}
T {2 fins} 960 950 0 0 0.2 0.2 {}
C {nfet.sym} 1400 900 0 0 {name=Npull_sp model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1420 870 0 1 {name=l163 lab=sense_p}
C {lab_pin.sym} 1380 900 0 0 {name=l164 lab=ref}
C {lab_pin.sym} 1420 930 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l166 lab=vss}
T {1 fin: the side whose input turns off keeps a path to vss and regenerates in picoseconds} 1360 950 0 0 0.2 0.2 {}
C {nfet.sym} 1800 900 0 0 {name=Npull_sn model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1820 870 0 1 {name=l167 lab=sense_n}
C {lab_pin.sym} 1780 900 0 0 {name=l168 lab=ref}
C {lab_pin.sym} 1820 930 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l170 lab=vss}
T {1 fin: matches Npull_sp} 1760 950 0 0 0.2 0.2 {}
T {buffers and the set-reset latch} 160 1060 0 0 0.4 0.4 {}
C {pfet.sym} 200 1200 0 0 {name=Nbuffer_set_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 1170 0 1 {name=l85 lab=set}
C {lab_pin.sym} 180 1200 0 0 {name=l86 lab=decide_p}
C {lab_pin.sym} 220 1230 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l88 lab=vdd}
T {2 fins: equal loads on both decisions} 160 1250 0 0 0.2 0.2 {}
C {nfet.sym} 600 1200 0 0 {name=Nbuffer_set_n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 1170 0 1 {name=l89 lab=set}
C {lab_pin.sym} 580 1200 0 0 {name=l90 lab=decide_p}
C {lab_pin.sym} 620 1230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 620 1200 0 1 {name=l92 lab=vss}
T {2 fins} 560 1250 0 0 0.2 0.2 {}
C {pfet.sym} 1000 1200 0 0 {name=Nbuffer_clear_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1020 1170 0 1 {name=l93 lab=clear}
C {lab_pin.sym} 980 1200 0 0 {name=l94 lab=decide_n}
C {lab_pin.sym} 1020 1230 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1020 1200 0 1 {name=l96 lab=vdd}
T {2 fins: equal loads on both decisions} 960 1250 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1200 0 0 {name=Nbuffer_clear_n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1420 1170 0 1 {name=l97 lab=clear}
C {lab_pin.sym} 1380 1200 0 0 {name=l98 lab=decide_n}
C {lab_pin.sym} 1420 1230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1420 1200 0 1 {name=l100 lab=vss}
T {2 fins} 1360 1250 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1200 0 0 {name=Nset_pa model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1820 1170 0 1 {name=l101 lab=set_stack}
C {lab_pin.sym} 1780 1200 0 0 {name=l102 lab=set}
C {lab_pin.sym} 1820 1230 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1820 1200 0 1 {name=l104 lab=vdd}
T {2 fins: NOR latch} 1760 1250 0 0 0.2 0.2 {}
C {pfet.sym} 2200 1200 0 0 {name=Nset_pb model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2220 1170 0 1 {name=l105 lab=q_n}
C {lab_pin.sym} 2180 1200 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2220 1230 0 1 {name=l107 lab=set_stack}
C {lab_pin.sym} 2220 1200 0 1 {name=l108 lab=vdd}
T {2 fins} 2160 1250 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1200 0 0 {name=Nset_na model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2620 1170 0 1 {name=l109 lab=q_n}
C {lab_pin.sym} 2580 1200 0 0 {name=l110 lab=set}
C {lab_pin.sym} 2620 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2620 1200 0 1 {name=l112 lab=vss}
T {1 fin} 2560 1250 0 0 0.2 0.2 {}
C {nfet.sym} 3000 1200 0 0 {name=Nset_nb model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3020 1170 0 1 {name=l113 lab=q_n}
C {lab_pin.sym} 2980 1200 0 0 {name=l114 lab=q}
C {lab_pin.sym} 3020 1230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 3020 1200 0 1 {name=l116 lab=vss}
T {1 fin} 2960 1250 0 0 0.2 0.2 {}
C {pfet.sym} 200 1500 0 0 {name=Nclear_pa model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 1470 0 1 {name=l117 lab=clear_stack}
C {lab_pin.sym} 180 1500 0 0 {name=l118 lab=clear}
C {lab_pin.sym} 220 1530 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 220 1500 0 1 {name=l120 lab=vdd}
T {2 fins: NOR latch} 160 1550 0 0 0.2 0.2 {}
C {pfet.sym} 600 1500 0 0 {name=Nclear_pb model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 1470 0 1 {name=l121 lab=q}
C {lab_pin.sym} 580 1500 0 0 {name=l122 lab=q_n}
C {lab_pin.sym} 620 1530 0 1 {name=l123 lab=clear_stack}
C {lab_pin.sym} 620 1500 0 1 {name=l124 lab=vdd}
T {2 fins} 560 1550 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1500 0 0 {name=Nclear_na model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1020 1470 0 1 {name=l125 lab=q}
C {lab_pin.sym} 980 1500 0 0 {name=l126 lab=clear}
C {lab_pin.sym} 1020 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l128 lab=vss}
T {1 fin: drives a kit inverter} 960 1550 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1500 0 0 {name=Nclear_nb model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1420 1470 0 1 {name=l129 lab=q}
C {lab_pin.sym} 1380 1500 0 0 {name=l130 lab=q_n}
C {lab_pin.sym} 1420 1530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1420 1500 0 1 {name=l132 lab=vss}
T {1 fin} 1360 1550 0 0 0.2 0.2 {}
T {wire loads} 160 1660 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 1800 0 0 {name=Cw1}
C {lab_pin.sym} 200 1770 0 1 {name=l133 lab=sel_n}
C {lab_pin.sym} 200 1830 0 1 {name=l134 lab=vss}
C {wire_cap.sym} 600 1800 0 0 {name=Cw2}
C {lab_pin.sym} 600 1770 0 1 {name=l135 lab=sel_p}
C {lab_pin.sym} 600 1830 0 1 {name=l136 lab=vss}
C {wire_cap.sym} 1000 1800 0 0 {name=Cw3}
C {lab_pin.sym} 1000 1770 0 1 {name=l137 lab=sample}
C {lab_pin.sym} 1000 1830 0 1 {name=l138 lab=vss}
C {wire_cap.sym} 1400 1800 0 0 {name=Cw4}
C {lab_pin.sym} 1400 1770 0 1 {name=l139 lab=sample_n}
C {lab_pin.sym} 1400 1830 0 1 {name=l140 lab=vss}
C {wire_cap.sym} 1800 1800 0 0 {name=Cw5}
C {lab_pin.sym} 1800 1770 0 1 {name=l141 lab=tail}
C {lab_pin.sym} 1800 1830 0 1 {name=l142 lab=vss}
C {wire_cap.sym} 2200 1800 0 0 {name=Cw6}
C {lab_pin.sym} 2200 1770 0 1 {name=l143 lab=sense_p}
C {lab_pin.sym} 2200 1830 0 1 {name=l144 lab=vss}
C {wire_cap.sym} 2600 1800 0 0 {name=Cw7}
C {lab_pin.sym} 2600 1770 0 1 {name=l145 lab=sense_n}
C {lab_pin.sym} 2600 1830 0 1 {name=l146 lab=vss}
C {wire_cap.sym} 3000 1800 0 0 {name=Cw8}
C {lab_pin.sym} 3000 1770 0 1 {name=l147 lab=decide_p}
C {lab_pin.sym} 3000 1830 0 1 {name=l148 lab=vss}
C {wire_cap.sym} 200 2100 0 0 {name=Cw9}
C {lab_pin.sym} 200 2070 0 1 {name=l149 lab=decide_n}
C {lab_pin.sym} 200 2130 0 1 {name=l150 lab=vss}
C {wire_cap.sym} 600 2100 0 0 {name=Cw10}
C {lab_pin.sym} 600 2070 0 1 {name=l151 lab=set}
C {lab_pin.sym} 600 2130 0 1 {name=l152 lab=vss}
C {wire_cap.sym} 1000 2100 0 0 {name=Cw11}
C {lab_pin.sym} 1000 2070 0 1 {name=l153 lab=clear}
C {lab_pin.sym} 1000 2130 0 1 {name=l154 lab=vss}
C {wire_cap.sym} 1400 2100 0 0 {name=Cw12}
C {lab_pin.sym} 1400 2070 0 1 {name=l155 lab=set_stack}
C {lab_pin.sym} 1400 2130 0 1 {name=l156 lab=vss}
C {wire_cap.sym} 1800 2100 0 0 {name=Cw13}
C {lab_pin.sym} 1800 2070 0 1 {name=l157 lab=q_n}
C {lab_pin.sym} 1800 2130 0 1 {name=l158 lab=vss}
C {wire_cap.sym} 2200 2100 0 0 {name=Cw14}
C {lab_pin.sym} 2200 2070 0 1 {name=l159 lab=q}
C {lab_pin.sym} 2200 2130 0 1 {name=l160 lab=vss}
C {wire_cap.sym} 2600 2100 0 0 {name=Cw15}
C {lab_pin.sym} 2600 2070 0 1 {name=l161 lab=clear_stack}
C {lab_pin.sym} 2600 2130 0 1 {name=l162 lab=vss}
C {wire_cap.sym} 3000 2100 0 0 {name=Cw16}
C {lab_pin.sym} 3000 2070 0 1 {name=l187 lab=fb_b}
C {lab_pin.sym} 3000 2130 0 1 {name=l188 lab=vss}
C {wire_cap.sym} 200 2400 0 0 {name=Cw17}
C {lab_pin.sym} 200 2370 0 1 {name=l189 lab=fb1_b}
C {lab_pin.sym} 200 2430 0 1 {name=l190 lab=vss}
