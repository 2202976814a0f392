v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 50 0 70 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=OP dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=ON dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -30 -45 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
T {OP} -35 -25 0 0 0.15 0.15 {}
T {ON} -35 15 0 0 0.15 0.15 {}
T {OUT} 12 -5 0 0 0.15 0.15 {}
T {VSS} 5 35 0 0 0.15 0.15 {}
