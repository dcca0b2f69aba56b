v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 280 80 280 {}
L 4 -80 -20 -80 280 {}
L 4 80 -20 80 280 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
L 4 -100 40 -80 40 {}
T {vbn} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=icp[4:0] dir=in}
L 4 -100 60 -80 60 {}
T {icp[4:0]} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=up dir=in}
L 4 -100 80 -80 80 {}
T {up} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=upb dir=in}
L 4 -100 100 -80 100 {}
T {upb} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=dn dir=in}
L 4 -100 120 -80 120 {}
T {dn} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=dnb dir=in}
L 4 -100 140 -80 140 {}
T {dnb} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=hold dir=in}
L 4 -100 160 -80 160 {}
T {hold} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=hold_mid dir=in}
L 4 -100 180 -80 180 {}
T {hold_mid} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vlow dir=in}
L 4 -100 200 -80 200 {}
T {vlow} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=vmid dir=in}
L 4 -100 220 -80 220 {}
T {vmid} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=out dir=out}
L 4 -100 240 -80 240 {}
T {out} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=nbias dir=out}
L 4 -100 260 -80 260 {}
T {nbias} -75 254 0 0 0.2 0.2 {}
T {@symname} -40 285 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.3 0.3 {}
