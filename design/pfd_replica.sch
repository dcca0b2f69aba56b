v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=fb}
T {Replica of the detector's fb input} -200 -260 0 0 0.6 0.6 {}
T {dn flop's clock pair, its nets held as in a detector with ref low: flop set, reset off} 160 -140 0 0 0.4 0.4 {}
C {pfet.sym} 200 0 0 0 {name=Nclock_p model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=hold}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=fb}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=precharge}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {2 fins: the detector's clock pmos on fb} 160 50 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=Nclock_n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=state}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=stack}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {4 fins: the detector's clock nmos on fb} 560 50 0 0 0.2 0.2 {}
C {pfet.sym} 1000 0 0 0 {name=Nprecharge model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=precharge}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {2 fins: the detector's precharge, on as while reset is low} 960 50 0 0 0.2 0.2 {}
C {nfet.sym} 1400 0 0 0 {name=Nreset model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 lab=hold}
C {lab_pin.sym} 1380 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l16 lab=vss}
T {4 fins: the detector's reset, held off, for its junction on hold} 1360 50 0 0 0.2 0.2 {}
C {pfet.sym} 1800 0 0 0 {name=Nrestore model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=state}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
T {4 fins: the detector's restore gate on hold} 1760 50 0 0 0.2 0.2 {}
C {nfet.sym} 2200 0 0 0 {name=Nevaluate model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=stack}
C {lab_pin.sym} 2180 0 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 2220 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l24 lab=vss}
T {4 fins: the detector's evaluate gate on hold; it holds stack low} 2160 50 0 0 0.2 0.2 {}
C {nfet.sym} 2600 0 0 0 {name=Nkeep_n model=nmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 2620 -30 0 1 {name=l25 lab=state}
C {lab_pin.sym} 2580 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 2620 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l28 lab=vss}
T {1 fin rvt: the keeper that holds state low once the flop is set} 2560 50 0 0 0.2 0.2 {}
C {pfet.sym} 3000 0 0 0 {name=Nkeep_p model=pmos_rvt nfin=1 l=21n}
C {lab_pin.sym} 3020 -30 0 1 {name=l29 lab=state}
C {lab_pin.sym} 2980 0 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l32 lab=vdd}
T {1 fin rvt: the off keeper's junction} 2960 50 0 0 0.2 0.2 {}
C {pfet.sym} 200 300 0 0 {name=Nstate_gates_p model=pmos_lvt nfin=5 l=21n}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=state}
C {lab_pin.sym} 220 330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l36 lab=vdd}
T {5 fins: the pmos gates on state (4 + 1)} 160 350 0 0 0.2 0.2 {}
C {nfet.sym} 600 300 0 0 {name=Nstate_gates_n model=nmos_lvt nfin=5 l=21n}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=state}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vss}
T {5 fins: the nmos gates on state (4 + 1)} 560 350 0 0 0.2 0.2 {}
T {wire loads} 160 560 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 700 0 0 {name=Cw1}
C {lab_pin.sym} 200 670 0 1 {name=l41 lab=precharge}
C {lab_pin.sym} 200 730 0 1 {name=l42 lab=vss}
C {wire_cap.sym} 600 700 0 0 {name=Cw2}
C {lab_pin.sym} 600 670 0 1 {name=l43 lab=hold}
C {lab_pin.sym} 600 730 0 1 {name=l44 lab=vss}
C {wire_cap.sym} 1000 700 0 0 {name=Cw3}
C {lab_pin.sym} 1000 670 0 1 {name=l45 lab=state}
C {lab_pin.sym} 1000 730 0 1 {name=l46 lab=vss}
C {wire_cap.sym} 1400 700 0 0 {name=Cw4}
C {lab_pin.sym} 1400 670 0 1 {name=l47 lab=stack}
C {lab_pin.sym} 1400 730 0 1 {name=l48 lab=vss}
