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
L 4 -130 210 130 210 {}
L 4 -130 -10 -130 210 {}
L 4 130 -10 130 210 {}
T {@symname} -60 215 0 0 0.3 0.3 {}
T {@name} 135 -25 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=VDD dir=inout}
L 7 -150 10 -130 10 {}
T {VDD} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=VSS dir=inout}
L 7 -150 30 -130 30 {}
T {VSS} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=INP dir=inout}
L 7 -150 50 -130 50 {}
T {INP} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=VTHR dir=inout}
L 7 -150 70 -130 70 {}
T {VTHR} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=HIT dir=inout}
L 7 -150 90 -130 90 {}
T {HIT} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=TA dir=inout}
L 7 -150 110 -130 110 {}
T {TA} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=TB dir=inout}
L 7 -150 130 -130 130 {}
T {TB} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=ICMP dir=inout}
L 7 -150 150 -130 150 {}
T {ICMP} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=PD dir=inout}
L 7 -150 170 -130 170 {}
T {PD} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=RST dir=inout}
L 7 -150 190 -130 190 {}
T {RST} -125 186 0 0 0.2 0.2 {}
