v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 30 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=INP}
C {devices/iopin.sym} -400 90 0 0 {name=p3 lab=VTHR}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=HIT}
C {devices/iopin.sym} -400 150 0 0 {name=p5 lab=TA}
C {devices/iopin.sym} -400 180 0 0 {name=p6 lab=TB}
C {devices/iopin.sym} -400 210 0 0 {name=p7 lab=ICMP}
C {devices/iopin.sym} -400 240 0 0 {name=p8 lab=PD}
C {devices/iopin.sym} -400 270 0 0 {name=p9 lab=RST}
T {Comparator with trim inputs and hysteresis} -400 360 0 0 0.3 0.3 {}
T {TA is the VTHR side of the input pair, so current pulled from TA raises the threshold.} -400 385 0 0 0.3 0.3 {}
T {Hysteresis current is pulled from TB while ABOVE is high and steered to VDD otherwise.} -400 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MBIAS
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {2 uA diode, L=2 for mirror accuracy} 260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MTAIL1
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 160 0 0 {name=l6 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 220 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {one diode copy, two give 4 uA tail} 260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MTAIL2
L=2
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 320 0 0 {name=l10 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 220 350 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {one diode copy, two give 4 uA tail} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MINP
L=2.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 450 0 1 {name=l13 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 180 480 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 220 510 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {20 um2 for 0.8 mV offset, wide for weak-inversion gm} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MREF
L=2.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 0 1 {name=l17 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 180 640 0 0 {name=l18 sig_type=std_logic lab=VTHR}
C {devices/lab_pin.sym} 220 670 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 640 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {20 um2 for 0.8 mV offset, wide for weak-inversion gm} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MLOADB
L=8
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 830 0 1 {name=l21 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 180 800 0 0 {name=l22 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 220 770 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 800 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {20 um2, long L keeps load gm and offset low} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=MLOADA
L=8
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 990 0 1 {name=l25 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 180 960 0 0 {name=l26 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 220 930 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 960 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {20 um2, long L keeps load gm and offset low} 260 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1120 0 0 {name=MCOPYB
L=8
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l29 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l30 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {matches load for 1:1 copy} 260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MCOPYA
L=8
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 30 0 1 {name=l33 sig_type=std_logic lab=SECOND}
C {devices/lab_pin.sym} 600 0 0 0 {name=l34 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {matches load for 1:1 copy} 680 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 160 0 0 {name=MSINK
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 130 0 1 {name=l37 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 640 190 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {16 um2, long L for matching} 680 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=MPULL
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 290 0 1 {name=l41 sig_type=std_logic lab=SECOND}
C {devices/lab_pin.sym} 600 320 0 0 {name=l42 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 640 350 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {16 um2, long L for matching} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=MHYS
L=5.3
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 450 0 1 {name=l45 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 600 480 0 0 {name=l46 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 640 510 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {1/25 of diode, 80 nA sets 2.5 mV hysteresis} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=MHYSON
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 610 0 1 {name=l49 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 600 640 0 0 {name=l50 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 640 670 0 1 {name=l51 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 640 640 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {switch, 80 nA needs minimum size} 680 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=MHYSOFF
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 770 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 800 0 0 {name=l54 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 640 830 0 1 {name=l55 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 640 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {switch, 80 nA needs minimum size} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 960 0 0 {name=MPDN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 930 0 1 {name=l57 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 600 960 0 0 {name=l58 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 640 990 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 960 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {holds bias gate low, minimum size} 680 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1120 0 0 {name=MPDP
L=0.75
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1150 0 1 {name=l61 sig_type=std_logic lab=SECOND}
C {devices/lab_pin.sym} 600 1120 0 0 {name=l62 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 640 1090 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1120 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {L=0.75 limits leakage into SECOND} 680 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPDINVP
L=0.75
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l65 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l66 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {lvt leaks 0.6 uA/um at L=0.35 ff hot, so L=0.75} 1100 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MPDINVN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l69 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l70 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {logic, minimum size} 1100 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 320 0 0 {name=MINV1P
L=0.75
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l73 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l74 sig_type=std_logic lab=SECOND}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {long L limits crowbar and leakage} 1100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MINV1N
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l77 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l78 sig_type=std_logic lab=SECOND}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {L=0.5 limits crowbar on slow SECOND edge} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 640 0 0 {name=MINV2P
L=0.75
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l81 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l82 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {L=0.75 for leakage, wider to keep edges} 1100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MINV2N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l85 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l86 sig_type=std_logic lab=ABOVE}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {logic, minimum size} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 960 0 0 {name=MNORP1
L=0.75
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l89 sig_type=std_logic lab=NOR1}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l90 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {wide for three in series, L=0.75 for leakage} 1100 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1120 0 0 {name=MNORP2
L=0.75
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1150 0 1 {name=l93 sig_type=std_logic lab=NOR2}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l94 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l95 sig_type=std_logic lab=NOR1}
C {devices/lab_pin.sym} 1060 1120 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {wide for three in series, L=0.75 for leakage} 1100 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 0 0 0 {name=MNORP3
L=0.75
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l97 sig_type=std_logic lab=GATED}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l98 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l99 sig_type=std_logic lab=NOR2}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {wide for three in series, L=0.75 for leakage} 1520 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 160 0 0 {name=MNORN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l101 sig_type=std_logic lab=GATED}
C {devices/lab_pin.sym} 1440 160 0 0 {name=l102 sig_type=std_logic lab=BELOW}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 160 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {logic, minimum size} 1520 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=MNORN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l105 sig_type=std_logic lab=GATED}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l106 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1480 350 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {logic, minimum size} 1520 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 480 0 0 {name=MNORN3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l109 sig_type=std_logic lab=GATED}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l110 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {logic, minimum size} 1520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 640 0 0 {name=MINV3P
L=0.75
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 670 0 1 {name=l113 sig_type=std_logic lab=HITB}
C {devices/lab_pin.sym} 1440 640 0 0 {name=l114 sig_type=std_logic lab=GATED}
C {devices/lab_pin.sym} 1480 610 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 640 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {L=0.75 for leakage, wider to keep edges} 1520 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=MINV3N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l117 sig_type=std_logic lab=HITB}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l118 sig_type=std_logic lab=GATED}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {logic, minimum size} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 960 0 0 {name=MINV4P
L=0.75
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 990 0 1 {name=l121 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1440 960 0 0 {name=l122 sig_type=std_logic lab=HITB}
C {devices/lab_pin.sym} 1480 930 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 960 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {ns edges into flip-flop and route, L=0.75 for leakage} 1520 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1120 0 0 {name=MINV4N
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1090 0 1 {name=l125 sig_type=std_logic lab=HIT}
C {devices/lab_pin.sym} 1440 1120 0 0 {name=l126 sig_type=std_logic lab=HITB}
C {devices/lab_pin.sym} 1480 1150 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1120 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {1 ns edges into flip-flop and route} 1520 1080 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1880 0 0 0 {name=Cw_TAIL gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1880 -10 0 0 {name=l129 sig_type=std_logic lab=TAIL}
C {devices/parax_cap.sym} 1880 160 0 0 {name=Cw_TA gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l130 sig_type=std_logic lab=TA}
C {devices/parax_cap.sym} 1880 320 0 0 {name=Cw_TB gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1880 310 0 0 {name=l131 sig_type=std_logic lab=TB}
C {devices/parax_cap.sym} 1880 480 0 0 {name=Cw_MIRROR gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1880 470 0 0 {name=l132 sig_type=std_logic lab=MIRROR}
C {devices/parax_cap.sym} 1880 640 0 0 {name=Cw_SECOND gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1880 630 0 0 {name=l133 sig_type=std_logic lab=SECOND}
C {devices/parax_cap.sym} 1880 800 0 0 {name=Cw_HYST gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1880 790 0 0 {name=l134 sig_type=std_logic lab=HYST}
C {devices/parax_cap.sym} 1880 960 0 0 {name=Cw_ABOVE gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l135 sig_type=std_logic lab=ABOVE}
C {devices/parax_cap.sym} 1880 1120 0 0 {name=Cw_BELOW gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1880 1110 0 0 {name=l136 sig_type=std_logic lab=BELOW}
C {devices/parax_cap.sym} 2300 0 0 0 {name=Cw_NOR1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2300 -10 0 0 {name=l137 sig_type=std_logic lab=NOR1}
C {devices/parax_cap.sym} 2300 160 0 0 {name=Cw_NOR2 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2300 150 0 0 {name=l138 sig_type=std_logic lab=NOR2}
C {devices/parax_cap.sym} 2300 320 0 0 {name=Cw_GATED gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2300 310 0 0 {name=l139 sig_type=std_logic lab=GATED}
C {devices/parax_cap.sym} 2300 480 0 0 {name=Cw_HITB gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2300 470 0 0 {name=l140 sig_type=std_logic lab=HITB}
C {devices/parax_cap.sym} 2300 640 0 0 {name=Cw_PDB gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2300 630 0 0 {name=l141 sig_type=std_logic lab=PDB}
C {devices/parax_cap.sym} 2300 800 0 0 {name=Cw_ICMP gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2300 790 0 0 {name=l142 sig_type=std_logic lab=ICMP}
