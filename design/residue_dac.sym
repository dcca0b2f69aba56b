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
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
L 4 -100 40 -80 40 {}
T {vbn} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=nbias dir=in}
L 4 -100 60 -80 60 {}
T {nbias} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=icp[4:0] dir=in}
L 4 -100 80 -80 80 {}
T {icp[4:0]} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim[7:0] dir=in}
L 4 -100 100 -80 100 {}
T {trim[7:0]} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code[6:0] dir=in}
L 4 -100 120 -80 120 {}
T {code[6:0]} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=r0en dir=in}
L 4 -100 140 -80 140 {}
T {r0en} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=offset[7:0] dir=in}
L 4 -100 160 -80 160 {}
T {offset[7:0]} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=dwin dir=in}
L 4 -100 180 -80 180 {}
T {dwin} -75 174 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {@symname} -30 70.0 0 0 0.25 0.25 {}
T {@name} -30 205 0 0 0.2 0.2 {}
