v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} -200 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {opin.sym} -200 120 0 0 {name=p4 lab=out}
C {pfet.sym} 200 0 0 0 {name=Np1 model=pmos_slvt nfin=24 l=21n}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {24 fins: trip point matches the ring} 240 40 0 0 0.2 0.2 {}
C {nfet.sym} 680 0 0 0 {name=Nn1 model=nmos_slvt nfin=8 l=21n}
C {lab_pin.sym} 700 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 700 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l8 lab=vss}
T {8 fins: input about 1% of the ring node} 720 40 0 0 0.2 0.2 {}
C {pfet.sym} 1160 0 0 0 {name=Np2 model=pmos_slvt nfin=64 l=21n}
C {lab_pin.sym} 1180 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 1140 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1180 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l12 lab=vdd}
T {64 fins: taper 3.5 into 20 fF} 1200 40 0 0 0.2 0.2 {}
C {nfet.sym} 1640 0 0 0 {name=Nn2 model=nmos_slvt nfin=48 l=21n}
C {lab_pin.sym} 1660 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1620 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1660 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l16 lab=vss}
T {48 fins: taper 3.5 into 20 fF} 1680 40 0 0 0.2 0.2 {}
T {Wire loads} 160 220 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 340 0 0 {name=Cw1}
C {lab_pin.sym} 200 310 0 1 {name=l17 lab=mid}
C {lab_pin.sym} 200 370 0 1 {name=l18 lab=vss}
C {wire_cap.sym} 400 340 0 0 {name=Cw2}
C {lab_pin.sym} 400 310 0 1 {name=l19 lab=out}
C {lab_pin.sym} 400 370 0 1 {name=l20 lab=vss}
