v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -10 130 -10 {}
L 4 -130 350 130 350 {}
L 4 -130 -10 -130 350 {}
L 4 130 -10 130 350 {}
T {@symname} -60 355 0 0 0.3 0.3 {}
T {@name} 135 -25 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 7 -150 10 -130 10 {}
T {VDD} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 7 -150 30 -130 30 {}
T {VSS} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=IN dir=inout}
L 7 -150 50 -130 50 {}
T {IN} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=TP dir=inout}
L 7 -150 70 -130 70 {}
T {TP} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=OUT dir=inout}
L 7 -150 90 -130 90 {}
T {OUT} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=SUM dir=inout}
L 7 -150 110 -130 110 {}
T {SUM} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=VBL dir=inout}
L 7 -150 130 -130 130 {}
T {VBL} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=PD dir=inout}
L 7 -150 150 -130 150 {}
T {PD} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=RST dir=inout}
L 7 -150 170 -130 170 {}
T {RST} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=ICSA dir=inout}
L 7 -150 190 -130 190 {}
T {ICSA} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=ICAS dir=inout}
L 7 -150 210 -130 210 {}
T {ICAS} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=IAON dir=inout}
L 7 -150 230 -130 230 {}
T {IAON} -125 226 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=SHO dir=inout}
L 7 -150 250 -130 250 {}
T {SHO} -125 246 0 0 0.2 0.2 {}
B 5 -152.5 267.5 -147.5 272.5 {name=VG dir=inout}
L 7 -150 270 -130 270 {}
T {VG} -125 266 0 0 0.2 0.2 {}
B 5 -152.5 287.5 -147.5 292.5 {name=VLG dir=inout}
L 7 -150 290 -130 290 {}
T {VLG} -125 286 0 0 0.2 0.2 {}
B 5 -152.5 307.5 -147.5 312.5 {name=VCG dir=inout}
L 7 -150 310 -130 310 {}
T {VCG} -125 306 0 0 0.2 0.2 {}
B 5 -152.5 327.5 -147.5 332.5 {name=VNC dir=inout}
L 7 -150 330 -130 330 {}
T {VNC} -125 326 0 0 0.2 0.2 {}
