v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 30 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=PD}
C {devices/iopin.sym} -400 90 0 0 {name=p3 lab=ICSA}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=ICAS}
C {devices/iopin.sym} -400 150 0 0 {name=p5 lab=ISH1}
C {devices/iopin.sym} -400 180 0 0 {name=p6 lab=ISH2}
C {devices/iopin.sym} -400 210 0 0 {name=p7 lab=ICMP}
C {devices/iopin.sym} -400 240 0 0 {name=p8 lab=IDAC}
C {devices/iopin.sym} -400 270 0 0 {name=p9 lab=IAON}
T {Bias reference and mirrors} -400 360 0 0 0.3 0.3 {}
T {Core: MN2 is an lvt unit against two standard diode units, so the current is set by the threshold offset and the PTAT term across R1. The mix holds the current within a few percent over the corners, where a plain beta multiplier drifts by 25 percent.} -400 385 0 0 0.3 0.3 {}
T {Start-up: XMSTART injects from PG into NG until NG turns XMSTOFF on. Without it the core stays off after PD falls.} -400 410 0 0 0.3 0.3 {}
T {Always-on: the RA chain feeds MPA1 from VDD and needs no start-up. IAON tracks VDD and the resistor corner (about 70 to 130 nA).} -400 435 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPINV
L=1
W=0.84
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {long L cuts leakage while PD is high} 260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MNINV
L=1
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
C {devices/lab_pin.sym} 220 130 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 180 160 0 0 {name=l6 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum width, speed not needed} 260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN1A
L=4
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
C {devices/lab_pin.sym} 220 290 0 1 {name=l9 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 180 320 0 0 {name=l10 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 220 350 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {diode unit, long L for matching and noise} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MN1B
L=4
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
C {devices/lab_pin.sym} 220 450 0 1 {name=l13 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 180 480 0 0 {name=l14 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 220 510 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {second diode unit, K = 1/2} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 640 0 0 {name=MN2
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 0 1 {name=l17 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 180 640 0 0 {name=l18 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 220 670 0 1 {name=l19 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 220 640 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {same unit in lvt, about 60 mV offset} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 800 0 0 {name=R1
W=0.35
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l21 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 200 830 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 800 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {56k sets 1 uA per branch} 230 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=MP1
L=4
W=2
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
C {devices/lab_pin.sym} 220 990 0 1 {name=l24 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 180 960 0 0 {name=l25 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 930 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 960 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {mirror unit, 1 uA} 260 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1120 0 0 {name=MP2
L=4
W=2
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
C {devices/lab_pin.sym} 220 1150 0 1 {name=l28 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l29 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {mirror unit, 1 uA} 260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=MSTART
L=1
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
C {devices/lab_pin.sym} 640 -30 0 1 {name=l32 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 600 0 0 0 {name=l33 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 640 30 0 1 {name=l34 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 640 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {start-up device, a few uA while ST is high} 680 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 160 0 0 {name=MSTPU1
L=20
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
C {devices/lab_pin.sym} 640 190 0 1 {name=l36 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 600 160 0 0 {name=l37 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 640 130 0 1 {name=l38 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 640 160 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {weak pull-up, about 0.6 uA} 680 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 320 0 0 {name=MSTPU2
L=20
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
C {devices/lab_pin.sym} 640 350 0 1 {name=l40 sig_type=std_logic lab=pu}
C {devices/lab_pin.sym} 600 320 0 0 {name=l41 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 640 290 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 320 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {second half of the weak pull-up} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=MSTOFF
L=0.5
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
C {devices/lab_pin.sym} 640 450 0 1 {name=l44 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 600 480 0 0 {name=l45 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 640 510 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 480 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {overpowers the pull-up once NG is up} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=MSTPD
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
C {devices/lab_pin.sym} 640 610 0 1 {name=l48 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 600 640 0 0 {name=l49 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 640 670 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 640 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {holds the start-up off in power-down} 680 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 800 0 0 {name=MPPD
L=0.5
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
C {devices/lab_pin.sym} 640 830 0 1 {name=l52 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 600 800 0 0 {name=l53 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 640 770 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 800 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {parks PG at VDD} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 960 0 0 {name=MNPD
L=0.5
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
C {devices/lab_pin.sym} 640 930 0 1 {name=l56 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 600 960 0 0 {name=l57 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 640 990 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 960 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {parks NG at VSS} 680 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1120 0 0 {name=MICSA1
L=4
W=2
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
C {devices/lab_pin.sym} 640 1150 0 1 {name=l60 sig_type=std_logic lab=ICSA}
C {devices/lab_pin.sym} 600 1120 0 0 {name=l61 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 640 1090 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 1120 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {unit of 1 uA, five for ICSA} 680 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MICSA2
L=4
W=2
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
C {devices/lab_pin.sym} 1060 30 0 1 {name=l64 sig_type=std_logic lab=ICSA}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l65 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {unit of 1 uA} 1100 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 160 0 0 {name=MICSA3
L=4
W=2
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
C {devices/lab_pin.sym} 1060 190 0 1 {name=l68 sig_type=std_logic lab=ICSA}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l69 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {unit of 1 uA} 1100 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 320 0 0 {name=MICSA4
L=4
W=2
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
C {devices/lab_pin.sym} 1060 350 0 1 {name=l72 sig_type=std_logic lab=ICSA}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l73 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {unit of 1 uA} 1100 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 480 0 0 {name=MICSA5
L=4
W=2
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
C {devices/lab_pin.sym} 1060 510 0 1 {name=l76 sig_type=std_logic lab=ICSA}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l77 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {unit of 1 uA} 1100 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 640 0 0 {name=MISH1A
L=4
W=2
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
C {devices/lab_pin.sym} 1060 670 0 1 {name=l80 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l81 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {unit of 1 uA, two for ISH1} 1100 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 800 0 0 {name=MISH1B
L=4
W=2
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
C {devices/lab_pin.sym} 1060 830 0 1 {name=l84 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l85 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {unit of 1 uA} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 960 0 0 {name=MISH2A
L=4
W=2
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
C {devices/lab_pin.sym} 1060 990 0 1 {name=l88 sig_type=std_logic lab=ISH2}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l89 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {unit of 1 uA, two for ISH2} 1100 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1120 0 0 {name=MISH2B
L=4
W=2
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
C {devices/lab_pin.sym} 1060 1150 0 1 {name=l92 sig_type=std_logic lab=ISH2}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l93 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 1090 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 1120 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {unit of 1 uA} 1100 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 0 0 0 {name=MICMPA
L=4
W=2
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
C {devices/lab_pin.sym} 1480 30 0 1 {name=l96 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l97 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {unit of 1 uA, two for ICMP} 1520 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 160 0 0 {name=MICMPB
L=4
W=2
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
C {devices/lab_pin.sym} 1480 190 0 1 {name=l100 sig_type=std_logic lab=ICMP}
C {devices/lab_pin.sym} 1440 160 0 0 {name=l101 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 160 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {unit of 1 uA} 1520 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 320 0 0 {name=MIDAC
L=4
W=2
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
C {devices/lab_pin.sym} 1480 350 0 1 {name=l104 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l105 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {unit of 1 uA} 1520 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 480 0 0 {name=MICASA
L=4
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
C {devices/lab_pin.sym} 1480 450 0 1 {name=l108 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l109 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {copy of MN1A, 0.5 uA} 1520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 640 0 0 {name=MICASB
L=4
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
C {devices/lab_pin.sym} 1480 610 0 1 {name=l112 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1440 640 0 0 {name=l113 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1480 670 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 640 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {copy of MN1B, 0.5 uA} 1520 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 800 0 0 {name=MPA1
L=8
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
C {devices/lab_pin.sym} 1480 830 0 1 {name=l116 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l117 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {diode at 0.1 uA, long L for output match} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 960 0 0 {name=RA1
W=0.35
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l120 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l121 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 1440 960 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {one of four segments, 11M in all} 1490 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 1120 0 0 {name=RA2
W=0.35
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 1090 0 0 {name=l123 sig_type=std_logic lab=ra1}
C {devices/lab_pin.sym} 1460 1150 0 0 {name=l124 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 1440 1120 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {segment of RA} 1490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 0 0 0 {name=RA3
W=0.35
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l126 sig_type=std_logic lab=ra2}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l127 sig_type=std_logic lab=ra3}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {segment of RA} 1910 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1880 160 0 0 {name=RA4
W=0.35
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 130 0 0 {name=l129 sig_type=std_logic lab=ra3}
C {devices/lab_pin.sym} 1880 190 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 160 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {segment of RA} 1910 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 320 0 0 {name=MIAON
L=8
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
C {devices/lab_pin.sym} 1900 350 0 1 {name=l132 sig_type=std_logic lab=IAON}
C {devices/lab_pin.sym} 1860 320 0 0 {name=l133 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {copy of MPA1, 0.1 uA} 1940 280 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1880 480 0 0 {name=Cw_pg gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 1880 470 0 0 {name=l136 sig_type=std_logic lab=pg}
T {long run to every output mirror} 1910 470 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1880 640 0 0 {name=Cw_ng gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 1880 630 0 0 {name=l137 sig_type=std_logic lab=ng}
T {runs to the ICAS mirror} 1910 630 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1880 800 0 0 {name=Cw_ns gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1880 790 0 0 {name=l138 sig_type=std_logic lab=ns}
C {devices/parax_cap.sym} 1880 960 0 0 {name=Cw_st gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l139 sig_type=std_logic lab=st}
C {devices/parax_cap.sym} 1880 1120 0 0 {name=Cw_pu gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1880 1110 0 0 {name=l140 sig_type=std_logic lab=pu}
C {devices/parax_cap.sym} 2300 0 0 0 {name=Cw_pdb gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 2300 -10 0 0 {name=l141 sig_type=std_logic lab=pdb}
C {devices/parax_cap.sym} 2300 160 0 0 {name=Cw_pa gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 2300 150 0 0 {name=l142 sig_type=std_logic lab=pa}
C {devices/parax_cap.sym} 2300 320 0 0 {name=Cw_ra1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2300 310 0 0 {name=l143 sig_type=std_logic lab=ra1}
C {devices/parax_cap.sym} 2300 480 0 0 {name=Cw_ra2 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2300 470 0 0 {name=l144 sig_type=std_logic lab=ra2}
C {devices/parax_cap.sym} 2300 640 0 0 {name=Cw_ra3 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 2300 630 0 0 {name=l145 sig_type=std_logic lab=ra3}
