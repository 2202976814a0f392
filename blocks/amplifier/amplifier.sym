v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=INP dir=in}
T {INP} -55 -85 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INN dir=in}
T {INN} -55 -45 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
T {OUT} 30 -45 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VREF dir=in}
T {VREF} -55 -5 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IREF dir=in}
T {IREF} -55 35 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=RST dir=in}
T {RST} -55 75 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
T {VDD} 30 -5 0 0 0.15 0.15 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {VSS} 30 35 0 0 0.15 0.15 {}
T {@symname} -50 -115 0 0 0.2 0.2 {}
T {@name} -50 125 0 0 0.2 0.2 {}
