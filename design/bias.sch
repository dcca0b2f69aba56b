v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -200 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {opin.sym} -200 120 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 160 0 0 {name=p5 lab=vmid}
C {opin.sym} -200 200 0 0 {name=p6 lab=vlow}
T {enable} 160 -140 0 0 0.4 0.4 {}
C {pfet.sym} 200 0 0 0 {name=Nen_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {2 fins: static logic} 160 50 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=Nen_n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {2 fins: static logic} 560 50 0 0 0.2 0.2 {}
C {pfet.sym} 1000 0 0 0 {name=Noff_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {2 fins: holds pgate at vdd when off} 960 50 0 0 0.2 0.2 {}
C {nfet.sym} 1400 0 0 0 {name=Noff_n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
T {2 fins: holds vbn at vss when off} 1360 50 0 0 0.2 0.2 {}
T {beta multiplier} 160 160 0 0 0.4 0.4 {}
C {pfet.sym} 200 300 0 0 {name=Nload_a1 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=pgate}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=load_a}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=vdd}
T {4 fins, two in series: 6 uA, long for ro} 160 350 0 0 0.2 0.2 {}
C {pfet.sym} 600 300 0 0 {name=Nload_a2 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 270 0 1 {name=l21 lab=load_a}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 620 330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l24 lab=vdd}
T {4 fins: lower half of the stack} 560 350 0 0 0.2 0.2 {}
C {pfet.sym} 1000 300 0 0 {name=Nload_b1 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=load_b}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=vdd}
T {4 fins: copies Nload_a, 1:1} 960 350 0 0 0.2 0.2 {}
C {pfet.sym} 1400 300 0 0 {name=Nload_b2 model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 270 0 1 {name=l29 lab=load_b}
C {lab_pin.sym} 1380 300 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 1420 330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 300 0 1 {name=l32 lab=vdd}
T {4 fins: lower half of the stack} 1360 350 0 0 0.2 0.2 {}
C {nfet.sym} 1800 300 0 0 {name=Nwide model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1820 270 0 1 {name=l33 lab=pgate}
C {lab_pin.sym} 1780 300 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1820 330 0 1 {name=l35 lab=degen}
C {lab_pin.sym} 1820 300 0 1 {name=l36 lab=vss}
T {8 fins: 4x Nnarrow} 1760 350 0 0 0.2 0.2 {}
C {nfet.sym} 2200 300 0 0 {name=Nnarrow model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2220 270 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 2180 300 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 2220 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l40 lab=vss}
T {2 fins: 3 uA per fin sets vbn} 2160 350 0 0 0.2 0.2 {}
C {res.sym} 2600 300 0 0 {name=Rbeta value=10k}
C {lab_pin.sym} 2600 270 0 1 {name=l41 lab=degen}
C {lab_pin.sym} 2600 330 0 1 {name=l42 lab=vss}
T {10k: 6 uA from the 4:1 pair} 2560 350 0 0 0.2 0.2 {}
C {cap.sym} 3000 300 0 0 {name=Cdecap value=53.5f}
C {lab_pin.sym} 3000 270 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 3000 330 0 1 {name=l44 lab=vss}
T {53.5 fF decap on vbn, was 1000 fins of MOS} 2960 350 0 0 0.2 0.2 {}
T {start-up} 160 460 0 0 0.4 0.4 {}
C {pfet.sym} 200 600 0 0 {name=Nsense_p1 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 220 570 0 1 {name=l47 lab=sense}
C {lab_pin.sym} 180 600 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 220 630 0 1 {name=l49 lab=sense_a}
C {lab_pin.sym} 220 600 0 1 {name=l50 lab=vdd}
T {1 fin rvt, three in series: weak pull-up} 160 650 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=Nsense_p2 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 620 570 0 1 {name=l51 lab=sense_a}
C {lab_pin.sym} 580 600 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 620 630 0 1 {name=l53 lab=sense_b}
C {lab_pin.sym} 620 600 0 1 {name=l54 lab=vdd}
T {1 fin: middle of the stack} 560 650 0 0 0.2 0.2 {}
C {pfet.sym} 1000 600 0 0 {name=Nsense_p3 model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 1020 570 0 1 {name=l55 lab=sense_b}
C {lab_pin.sym} 980 600 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1020 630 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l58 lab=vdd}
T {1 fin: top of the stack} 960 650 0 0 0.2 0.2 {}
C {nfet.sym} 1400 600 0 0 {name=Nsense_n model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1420 570 0 1 {name=l59 lab=sense}
C {lab_pin.sym} 1380 600 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1420 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l62 lab=vss}
T {2 fins: trips near 0.25 V, below vbn} 1360 650 0 0 0.2 0.2 {}
C {nfet.sym} 1800 600 0 0 {name=Nkick model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1820 570 0 1 {name=l63 lab=pgate}
C {lab_pin.sym} 1780 600 0 0 {name=l64 lab=sense}
C {lab_pin.sym} 1820 630 0 1 {name=l65 lab=kick}
C {lab_pin.sym} 1820 600 0 1 {name=l66 lab=vss}
T {2 fins: pulls pgate down until vbn rises} 1760 650 0 0 0.2 0.2 {}
C {nfet.sym} 2200 600 0 0 {name=Nkick_en model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 2220 570 0 1 {name=l67 lab=kick}
C {lab_pin.sym} 2180 600 0 0 {name=l68 lab=en}
C {lab_pin.sym} 2220 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2220 600 0 1 {name=l70 lab=vss}
T {2 fins: no kick while disabled} 2160 650 0 0 0.2 0.2 {}
T {ratio divider} 160 760 0 0 0.4 0.4 {}
C {pfet.sym} 200 900 0 0 {name=Ndivider model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 220 870 0 1 {name=l71 lab=top}
C {lab_pin.sym} 180 900 0 0 {name=l72 lab=enb}
C {lab_pin.sym} 220 930 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 220 900 0 1 {name=l74 lab=vdd}
T {4 fins: about 1.8k, both taps 0.26% low} 160 950 0 0 0.2 0.2 {}
C {res.sym} 600 900 0 0 {name=Rmid value=350k}
C {lab_pin.sym} 600 870 0 1 {name=l75 lab=top}
C {lab_pin.sym} 600 930 0 1 {name=l76 lab=vmid}
T {350k: 0.5 of vdd, 1 uA chain} 560 950 0 0 0.2 0.2 {}
C {res.sym} 1000 900 0 0 {name=Rlow value=140k}
C {lab_pin.sym} 1000 870 0 1 {name=l77 lab=vmid}
C {lab_pin.sym} 1000 930 0 1 {name=l78 lab=vlow}
T {140k: 0.2 of vdd} 960 950 0 0 0.2 0.2 {}
C {res.sym} 1400 900 0 0 {name=Rbottom value=210k}
C {lab_pin.sym} 1400 870 0 1 {name=l79 lab=vlow}
C {lab_pin.sym} 1400 930 0 1 {name=l80 lab=vss}
T {210k: 0.3 of vdd} 1360 950 0 0 0.2 0.2 {}
T {wire loads} 160 1060 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 1200 0 0 {name=Cw1}
C {lab_pin.sym} 200 1170 0 1 {name=l81 lab=degen}
C {lab_pin.sym} 200 1230 0 1 {name=l82 lab=vss}
C {wire_cap.sym} 400 1200 0 0 {name=Cw2}
C {lab_pin.sym} 400 1170 0 1 {name=l83 lab=enb}
C {lab_pin.sym} 400 1230 0 1 {name=l84 lab=vss}
C {wire_cap.sym} 600 1200 0 0 {name=Cw3}
C {lab_pin.sym} 600 1170 0 1 {name=l85 lab=kick}
C {lab_pin.sym} 600 1230 0 1 {name=l86 lab=vss}
C {wire_cap.sym} 800 1200 0 0 {name=Cw4}
C {lab_pin.sym} 800 1170 0 1 {name=l87 lab=load_a}
C {lab_pin.sym} 800 1230 0 1 {name=l88 lab=vss}
C {wire_cap.sym} 1000 1200 0 0 {name=Cw5}
C {lab_pin.sym} 1000 1170 0 1 {name=l89 lab=load_b}
C {lab_pin.sym} 1000 1230 0 1 {name=l90 lab=vss}
C {wire_cap.sym} 1200 1200 0 0 {name=Cw6}
C {lab_pin.sym} 1200 1170 0 1 {name=l91 lab=pgate}
C {lab_pin.sym} 1200 1230 0 1 {name=l92 lab=vss}
C {wire_cap.sym} 1400 1200 0 0 {name=Cw7}
C {lab_pin.sym} 1400 1170 0 1 {name=l93 lab=sense}
C {lab_pin.sym} 1400 1230 0 1 {name=l94 lab=vss}
C {wire_cap.sym} 1600 1200 0 0 {name=Cw8}
C {lab_pin.sym} 1600 1170 0 1 {name=l95 lab=sense_a}
C {lab_pin.sym} 1600 1230 0 1 {name=l96 lab=vss}
C {wire_cap.sym} 200 1320 0 0 {name=Cw9}
C {lab_pin.sym} 200 1290 0 1 {name=l97 lab=sense_b}
C {lab_pin.sym} 200 1350 0 1 {name=l98 lab=vss}
C {wire_cap.sym} 400 1320 0 0 {name=Cw10}
C {lab_pin.sym} 400 1290 0 1 {name=l99 lab=top}
C {lab_pin.sym} 400 1350 0 1 {name=l100 lab=vss}
C {wire_cap.sym} 600 1320 0 0 {name=Cw11}
C {lab_pin.sym} 600 1290 0 1 {name=l101 lab=vbn}
C {lab_pin.sym} 600 1350 0 1 {name=l102 lab=vss}
C {wire_cap.sym} 800 1320 0 0 {name=Cw12}
C {lab_pin.sym} 800 1290 0 1 {name=l103 lab=vlow}
C {lab_pin.sym} 800 1350 0 1 {name=l104 lab=vss}
C {wire_cap.sym} 1000 1320 0 0 {name=Cw13}
C {lab_pin.sym} 1000 1290 0 1 {name=l105 lab=vmid}
C {lab_pin.sym} 1000 1350 0 1 {name=l106 lab=vss}
