v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 490 {}
T {@symname} -60 495 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 4 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=IN dir=in}
L 4 -100 50 -80 50 {}
T {IN} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=REFP dir=in}
L 4 -100 70 -80 70 {}
T {REFP} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=REFN dir=in}
L 4 -100 90 -80 90 {}
T {REFN} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=START dir=in}
L 4 -100 110 -80 110 {}
T {START} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=CODE5 dir=in}
L 4 -100 130 -80 130 {}
T {CODE5} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=CODE4 dir=in}
L 4 -100 150 -80 150 {}
T {CODE4} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=CODE3 dir=in}
L 4 -100 170 -80 170 {}
T {CODE3} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=CODE2 dir=in}
L 4 -100 190 -80 190 {}
T {CODE2} -75 184 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=CODE1 dir=in}
L 4 -100 210 -80 210 {}
T {CODE1} -75 204 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=CODE0 dir=in}
L 4 -100 230 -80 230 {}
T {CODE0} -75 224 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=P1 dir=in}
L 4 -100 250 -80 250 {}
T {P1} -75 244 0 0 0.15 0.15 {}
B 5 -102.5 267.5 -97.5 272.5 {name=P1B dir=in}
L 4 -100 270 -80 270 {}
T {P1B} -75 264 0 0 0.15 0.15 {}
B 5 -102.5 287.5 -97.5 292.5 {name=P1E dir=in}
L 4 -100 290 -80 290 {}
T {P1E} -75 284 0 0 0.15 0.15 {}
B 5 -102.5 307.5 -97.5 312.5 {name=P1EB dir=in}
L 4 -100 310 -80 310 {}
T {P1EB} -75 304 0 0 0.15 0.15 {}
B 5 -102.5 327.5 -97.5 332.5 {name=P2 dir=in}
L 4 -100 330 -80 330 {}
T {P2} -75 324 0 0 0.15 0.15 {}
B 5 -102.5 347.5 -97.5 352.5 {name=P2B dir=in}
L 4 -100 350 -80 350 {}
T {P2B} -75 344 0 0 0.15 0.15 {}
B 5 -102.5 367.5 -97.5 372.5 {name=P2E dir=in}
L 4 -100 370 -80 370 {}
T {P2E} -75 364 0 0 0.15 0.15 {}
B 5 -102.5 387.5 -97.5 392.5 {name=P2EB dir=in}
L 4 -100 390 -80 390 {}
T {P2EB} -75 384 0 0 0.15 0.15 {}
B 5 -102.5 407.5 -97.5 412.5 {name=CP dir=in}
L 4 -100 410 -80 410 {}
T {CP} -75 404 0 0 0.15 0.15 {}
B 5 -102.5 427.5 -97.5 432.5 {name=CPB dir=in}
L 4 -100 430 -80 430 {}
T {CPB} -75 424 0 0 0.15 0.15 {}
B 5 -102.5 447.5 -97.5 452.5 {name=D dir=in}
L 4 -100 450 -80 450 {}
T {D} -75 444 0 0 0.15 0.15 {}
B 5 -102.5 467.5 -97.5 472.5 {name=DB dir=in}
L 4 -100 470 -80 470 {}
T {DB} -75 464 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=OUT dir=out}
L 4 80 10 100 10 {}
T {OUT} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=G dir=out}
L 4 80 30 100 30 {}
T {G} 75 24 0 1 0.15 0.15 {}
