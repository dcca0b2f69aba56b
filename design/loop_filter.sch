v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter} -200 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
T {second-order filter} 160 -140 0 0 0.4 0.4 {}
C {res.sym} 200 0 0 0 {name=Rzero value=3.66k}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=zero}
T {3.66k: 7 MHz crossover at code 24} 160 50 0 0 0.2 0.2 {}
C {cap.sym} 600 0 0 0 {name=Cint value=21.7p}
C {lab_pin.sym} 600 -30 0 1 {name=l3 lab=zero}
C {lab_pin.sym} 600 30 0 1 {name=l4 lab=vss}
T {21.7 pF: C1, zero at 2 MHz} 560 50 0 0 0.2 0.2 {}
C {cap.sym} 1000 0 0 0 {name=Cripple value=285f}
C {lab_pin.sym} 1000 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 1000 30 0 1 {name=l6 lab=vss}
T {285 fF: with 620 fF of ring, pump and DAC on vctrl, C1/C2 = 24} 960 50 0 0 0.2 0.2 {}
T {wire loads} 160 160 0 0 0.4 0.4 {}
C {wire_cap.sym} 200 300 0 0 {name=Cw1}
C {lab_pin.sym} 200 270 0 1 {name=l7 lab=vctrl}
C {lab_pin.sym} 200 330 0 1 {name=l8 lab=vss}
C {wire_cap.sym} 400 300 0 0 {name=Cw2}
C {lab_pin.sym} 400 270 0 1 {name=l9 lab=zero}
C {lab_pin.sym} 400 330 0 1 {name=l10 lab=vss}
T {Sized for a 7 MHz crossover at N = 28, code 24 (Icp = 78.1 uA) and Kvco = 4.35 GHz/V, the ring's gain} 1400 -60 0 0 0.25 0.25 {}
T {at the N = 28 lock point at tt. R is solved for unity loop gain at 7 MHz with the zero and pole in place.} 1400 -30 0 0 0.25 0.25 {}
T {Zero at 7 MHz / 3.5 = 2 MHz gives C1 = 21.7 pF and a ripple capacitance of C1 / 24 = 905 fF, pole at 50 MHz.} 1400 0 0 0 0.25 0.25 {}
T {The ring's varactors, the pump and the DAC put 620 fF on vctrl at tt, so Cripple is the other 285 fF.} 1400 30 0 0 0.25 0.25 {}
T {Margin 74.1 - 8.0 - 5.0 (half-period detector delay) = 61 degrees.} 1400 60 0 0 0.25 0.25 {}
T {The pump code keeps Icp Kvco near 78.1 uA x 4.35 GHz/V = 340 uA GHz/V at N = 28.} 1400 90 0 0 0.25 0.25 {}
