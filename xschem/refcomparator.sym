v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 130 {}
T {@symname} -60 135 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 4 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=INP dir=in}
L 4 -100 50 -80 50 {}
T {INP} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=INN dir=in}
L 4 -100 70 -80 70 {}
T {INN} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=CLK dir=in}
L 4 -100 90 -80 90 {}
T {CLK} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=LE dir=in}
L 4 -100 110 -80 110 {}
T {LE} -75 104 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=OUT dir=out}
L 4 80 10 100 10 {}
T {OUT} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=OUTB dir=out}
L 4 80 30 100 30 {}
T {OUTB} 75 24 0 1 0.15 0.15 {}
