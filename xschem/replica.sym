v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 210 {}
T {@symname} -60 215 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 4 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=IREF dir=in}
L 4 -100 50 -80 50 {}
T {IREF} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=REN dir=in}
L 4 -100 70 -80 70 {}
T {REN} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=CODE5 dir=in}
L 4 -100 90 -80 90 {}
T {CODE5} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=CODE4 dir=in}
L 4 -100 110 -80 110 {}
T {CODE4} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=CODE3 dir=in}
L 4 -100 130 -80 130 {}
T {CODE3} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=CODE2 dir=in}
L 4 -100 150 -80 150 {}
T {CODE2} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=CODE1 dir=in}
L 4 -100 170 -80 170 {}
T {CODE1} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=CODE0 dir=in}
L 4 -100 190 -80 190 {}
T {CODE0} -75 184 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=VREP dir=out}
L 4 80 10 100 10 {}
T {VREP} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=VREF dir=out}
L 4 80 30 100 30 {}
T {VREF} 75 24 0 1 0.15 0.15 {}
