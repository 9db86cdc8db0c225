v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 290 {}
T {@symname} -60 295 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 4 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CLK dir=in}
L 4 -100 50 -80 50 {}
T {CLK} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=DONE dir=in}
L 4 -100 70 -80 70 {}
T {DONE} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=CEN dir=in}
L 4 -100 90 -80 90 {}
T {CEN} -75 84 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=P1 dir=out}
L 4 80 10 100 10 {}
T {P1} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=P1B dir=out}
L 4 80 30 100 30 {}
T {P1B} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=P1E dir=out}
L 4 80 50 100 50 {}
T {P1E} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=P1EB dir=out}
L 4 80 70 100 70 {}
T {P1EB} 75 64 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=P2 dir=out}
L 4 80 90 100 90 {}
T {P2} 75 84 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=P2B dir=out}
L 4 80 110 100 110 {}
T {P2B} 75 104 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=P2E dir=out}
L 4 80 130 100 130 {}
T {P2E} 75 124 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=P2EB dir=out}
L 4 80 150 100 150 {}
T {P2EB} 75 144 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=CP1 dir=out}
L 4 80 170 100 170 {}
T {CP1} 75 164 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=CP1B dir=out}
L 4 80 190 100 190 {}
T {CP1B} 75 184 0 1 0.15 0.15 {}
B 5 97.5 207.5 102.5 212.5 {name=CP2 dir=out}
L 4 80 210 100 210 {}
T {CP2} 75 204 0 1 0.15 0.15 {}
B 5 97.5 227.5 102.5 232.5 {name=CP2B dir=out}
L 4 80 230 100 230 {}
T {CP2B} 75 224 0 1 0.15 0.15 {}
B 5 97.5 247.5 102.5 252.5 {name=QCLK dir=out}
L 4 80 250 100 250 {}
T {QCLK} 75 244 0 1 0.15 0.15 {}
B 5 97.5 267.5 102.5 272.5 {name=CCLK dir=out}
L 4 80 270 100 270 {}
T {CCLK} 75 264 0 1 0.15 0.15 {}
