v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=MP dir=in}
T {MP} -55 -45 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=MN dir=in}
T {MN} -55 -5 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IREF dir=in}
T {IREF} -55 35 0 0 0.15 0.15 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=WP dir=out}
T {WP} 30 -65 0 0 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=WN dir=out}
T {WN} 30 -25 0 0 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
T {VDD} 30 15 0 0 0.15 0.15 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {VSS} 30 55 0 0 0.15 0.15 {}
T {@symname} -50 -95 0 0 0.2 0.2 {}
T {@name} -50 105 0 0 0.2 0.2 {}
