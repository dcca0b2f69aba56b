v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist \{@value\\\\*rscale\}"
template="name=R1 value=1k"
}
V {}
S {}
E {}
L 4 0 -30 0 -15 {}
L 4 0 15 0 30 {}
P 4 7 0 -15 7 -10 -7 -5 7 0 -7 5 7 10 0 15 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@value} 15 -15 0 0 0.2 0.2 {}
T {@name} 15 0 0 0 0.2 0.2 {}
