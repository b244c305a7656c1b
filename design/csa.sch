v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 140 -1300 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} 140 -1260 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} 140 -420 0 1 {name=p2 lab=IN}
C {devices/iopin.sym} 140 -540 0 1 {name=p3 lab=TP}
C {devices/iopin.sym} 2800 260 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 2800 -510 0 0 {name=p5 lab=SUM}
C {devices/iopin.sym} 620 -760 0 1 {name=p6 lab=VBL}
C {devices/iopin.sym} 2200 480 0 1 {name=p7 lab=PD}
C {devices/iopin.sym} 2200 580 0 1 {name=p8 lab=RST}
C {devices/iopin.sym} 140 820 0 1 {name=p9 lab=ICSA}
C {devices/iopin.sym} 140 20 0 1 {name=p10 lab=ICAS}
C {devices/iopin.sym} 140 -970 0 1 {name=p11 lab=IAON}
C {devices/iopin.sym} 2800 -190 0 0 {name=p12 lab=SHO}
C {devices/iopin.sym} 1580 -960 0 0 {name=p13 lab=VG}
C {devices/iopin.sym} 1100 680 0 0 {name=p14 lab=VLG}
C {devices/iopin.sym} 1100 -60 0 0 {name=p15 lab=VCG}
C {devices/iopin.sym} 1240 530 0 1 {name=p16 lab=VNC}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1600 0 0 0 {name=M1
L=0.7
W=150
body=VDD
nf=30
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1600 160 0 0 {name=M2
L=1.5
W=480
body=VDD
nf=96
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
C {sky130_fd_pr/nfet3_01v8.sym} 1600 560 0 0 {name=M3C
L=3
W=240
body=VSS
nf=48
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
C {sky130_fd_pr/nfet3_01v8.sym} 1600 720 0 0 {name=M3
L=8
W=204
body=VSS
nf=51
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
C {sky130_fd_pr/nfet3_01v8.sym} 260 900 0 0 {name=M4
L=8
W=6
body=VSS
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 990 0 0 {name=CLF model=cap_mim_m3_1 W=100 L=130 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 940 1 1 {name=MLS
L=0.15
W=2
body=VSS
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 760 3 1 {name=MLSP
L=0.35
W=0.42
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 820 620 1 0 {name=MLR
L=12
W=0.42
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 680 560 0 0 {name=MLRR
L=0.5
W=20
body=VSS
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 680 440 0 0 {name=MLRP
L=4
W=8.4
body=VDD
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 430 -100 0 0 {name=M5
L=1.5
W=20
body=VDD
nf=4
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
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -300 0 0 {name=RCS1
W=0.35
L=28
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -210 0 0 {name=RCS2
W=0.35
L=28
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 2 1 {name=CCF model=cap_mim_m3_1 W=90 L=120 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 0 3 1 {name=MCS
L=0.35
W=0.42
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 880 200 1 1 {name=MCSN
L=0.15
W=2
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 820 -120 1 0 {name=MCR
L=12
W=0.42
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 680 -200 0 0 {name=MCRR
L=0.5
W=20
body=VSS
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 680 -330 0 0 {name=MCRP
L=4
W=8.4
body=VDD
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -390 3 0 {name=CF model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -480 0 0 {name=CINJ model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1520 -530 3 1 {name=MF
L=4
W=0.42
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -900 0 0 {name=MR
L=4
W=4.2
body=VSS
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -910 0 0 {name=CVG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -910 0 0 {name=MA0
L=4
W=2
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 2180 330 0 0 {name=MHD
L=4
W=10
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 960 -670 0 0 {name=MLB
L=4
W=2
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 430 140 0 0 {name=MKA
L=4
W=6
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 720 -760 0 0 {name=MLF
L=8
W=0.42
body=VSS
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 -790 0 1 {name=MLM
L=1
W=18
body=VSS
nf=4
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -1040 0 1 {name=MLP
L=4
W=2.1
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 520 -910 0 0 {name=MRS
L=4
W=0.42
body=VSS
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 520 -1040 0 0 {name=MRP
L=4
W=8.4
body=VDD
nf=2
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1240 -1040 0 0 {name=MRO
L=4
W=4.2
body=VDD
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1400 -270 1 0 {name=MSW
L=0.35
W=0.84
body=VDD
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1140 -270 0 0 {name=MDM
L=0.35
W=0.63
body=VDD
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 -250 3 0 {name=RSW1
W=0.35
L=1200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 -250 3 0 {name=RSW2
W=0.35
L=1200
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 440 900 0 0 {name=MPD
L=0.15
W=0.42
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 2300 720 0 0 {name=MN1
L=0.15
W=0.42
body=VSS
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
C {sky130_fd_pr/nfet3_01v8.sym} 2520 720 0 0 {name=MN2
L=0.15
W=0.42
body=VSS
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2300 480 0 0 {name=MP1
L=0.35
W=0.84
body=VDD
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2300 580 0 0 {name=MP2
L=0.35
W=0.84
body=VDD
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
C {sky130_fd_pr/nfet3_01v8.sym} 2700 720 0 0 {name=MN3
L=0.15
W=0.42
body=VSS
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2700 560 0 0 {name=MP3
L=0.35
W=0.84
body=VDD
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -350 3 0 {name=CC[1:20] model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2200 -530 1 0 {name=MC[1:20]
L=4
W=0.42
body=VSS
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1380 300 0 0 {name=MNB
L=0.5
W=2
body=VDD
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 390 0 0 {name=RNB1
W=0.35
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 480 0 0 {name=RNB2
W=0.35
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 640 0 0 {name=MND
L=8
W=0.42
body=VSS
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
C {devices/parax_cap.sym} 1450 590 0 0 {name=Cw_vnc gnd=VSS value=2f m=1 lvs_ignore=open}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 610 0 0 {name=CNF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/parax_cap.sym} 1680 670 0 0 {name=Cw_n3 gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 600 -390 0 0 {name=Cw_in gnd=VSS value=20f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2100 290 0 0 {name=Cw_out gnd=VSS value=15f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2480 -480 0 0 {name=Cw_sum gnd=VSS value=8f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1760 110 0 0 {name=Cw_n1 gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1800 -570 0 0 {name=Cw_vg gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1120 -810 0 0 {name=Cw_vls gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1100 750 0 0 {name=Cw_vlg gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 370 850 0 0 {name=Cw_vld gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1100 190 0 0 {name=Cw_vcg gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 520 90 0 0 {name=Cw_vcd gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1480 -220 0 0 {name=Cw_swm gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2430 680 0 0 {name=Cw_rstn gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2800 670 0 0 {name=Cw_rsta gnd=VSS value=3f m=1 lvs_ignore=open}
C {sky130_fd_pr/nfet3_01v8.sym} 2650 -310 3 1 {name=MSH
L=0.15
W=0.42
body=VSS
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2650 -70 1 1 {name=MSHP
L=0.35
W=0.42
body=VDD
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
C {devices/gnd.sym} 1620 750 0 0 {name=l2 lab=VSS global=false}
C {devices/lab_pin.sym} 2140 330 0 0 {name=l4 sig_type=std_logic lab=IAON}
C {devices/gnd.sym} 2200 360 0 0 {name=l5 lab=VSS global=false}
C {devices/gnd.sym} 1560 -230 0 0 {name=l6 lab=VSS global=false}
C {devices/gnd.sym} 1760 -230 0 0 {name=l7 lab=VSS global=false}
C {devices/lab_pin.sym} 1400 -310 0 1 {name=l8 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l9 sig_type=std_logic lab=RSTA}
C {devices/lab_pin.sym} 2650 -350 0 1 {name=l10 sig_type=std_logic lab=RSTA}
C {devices/lab_pin.sym} 2650 -30 0 1 {name=l11 sig_type=std_logic lab=RSTN}
C {devices/gnd.sym} 320 -880 0 0 {name=l12 lab=VSS global=false}
C {devices/gnd.sym} 540 -880 0 0 {name=l13 lab=VSS global=false}
C {devices/vdd.sym} 540 -1070 0 0 {name=l14 lab=VDD global=false}
C {devices/vdd.sym} 740 -790 0 0 {name=l15 lab=VDD global=false}
C {devices/gnd.sym} 980 -640 0 0 {name=l16 lab=VSS global=false}
C {devices/vdd.sym} 980 -1070 0 0 {name=l17 lab=VDD global=false}
C {devices/vdd.sym} 1260 -1070 0 0 {name=l18 lab=VDD global=false}
C {devices/gnd.sym} 1420 -880 0 0 {name=l19 lab=VSS global=false}
C {devices/gnd.sym} 430 -300 0 1 {name=l21 lab=VSS global=false}
C {devices/gnd.sym} 430 -210 0 1 {name=l22 lab=VSS global=false}
C {devices/lab_pin.sym} 390 140 0 0 {name=l23 sig_type=std_logic lab=IAON}
C {devices/gnd.sym} 450 170 0 0 {name=l24 lab=VSS global=false}
C {devices/vdd.sym} 700 -360 0 0 {name=l25 lab=VDD global=false}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l26 sig_type=std_logic lab=VRP}
C {devices/vdd.sym} 1000 -230 0 0 {name=l27 lab=VDD global=false}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l28 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 880 240 0 1 {name=l29 sig_type=std_logic lab=RSTA}
C {devices/vdd.sym} 1400 270 0 0 {name=l30 lab=VDD global=false}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l31 sig_type=std_logic lab=PD}
C {devices/gnd.sym} 1380 390 0 1 {name=l32 lab=VSS global=false}
C {devices/gnd.sym} 1380 480 0 1 {name=l33 lab=VSS global=false}
C {devices/gnd.sym} 1320 670 0 0 {name=l34 lab=VSS global=false}
C {devices/gnd.sym} 1520 640 0 0 {name=l35 lab=VSS global=false}
C {devices/gnd.sym} 280 930 0 0 {name=l36 lab=VSS global=false}
C {devices/lab_pin.sym} 400 900 0 0 {name=l37 sig_type=std_logic lab=PD}
C {devices/gnd.sym} 460 930 0 0 {name=l38 lab=VSS global=false}
C {devices/vdd.sym} 700 410 0 0 {name=l39 lab=VDD global=false}
C {devices/lab_pin.sym} 640 440 0 0 {name=l40 sig_type=std_logic lab=VRP}
C {devices/gnd.sym} 1000 1020 0 0 {name=l41 lab=VSS global=false}
C {devices/lab_pin.sym} 700 720 0 1 {name=l42 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 880 980 0 1 {name=l43 sig_type=std_logic lab=RSTA}
C {devices/vdd.sym} 2320 450 0 0 {name=l44 lab=VDD global=false}
C {devices/lab_pin.sym} 2260 720 0 0 {name=l45 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2480 720 0 0 {name=l46 sig_type=std_logic lab=RST}
C {devices/gnd.sym} 2320 750 0 0 {name=l47 lab=VSS global=false}
C {devices/gnd.sym} 2540 750 0 0 {name=l48 lab=VSS global=false}
C {devices/lab_pin.sym} 2840 640 0 1 {name=l49 sig_type=std_logic lab=RSTA}
C {devices/vdd.sym} 2720 530 0 0 {name=l50 lab=VDD global=false}
C {devices/gnd.sym} 2720 750 0 0 {name=l51 lab=VSS global=false}
C {devices/lab_wire.sym} 2480 650 0 0 {name=l52 sig_type=std_logic lab=RSTN}
C {devices/lab_wire.sym} 1700 80 0 0 {name=l57 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 1650 640 0 0 {name=l58 sig_type=std_logic lab=n3}
C {devices/lab_wire.sym} 450 -160 0 0 {name=l59 sig_type=std_logic lab=VCS}
C {devices/lab_wire.sym} 450 -255 0 0 {name=l60 sig_type=std_logic lab=VCS1}
C {devices/lab_wire.sym} 760 485 0 0 {name=l61 sig_type=std_logic lab=LRG}
C {devices/lab_wire.sym} 760 -270 0 0 {name=l62 sig_type=std_logic lab=CRG}
C {devices/lab_wire.sym} 860 -730 0 0 {name=l63 sig_type=std_logic lab=LSA}
C {devices/lab_wire.sym} 1180 -840 0 0 {name=l64 sig_type=std_logic lab=VLS}
C {devices/lab_wire.sym} 1510 -250 0 0 {name=l65 sig_type=std_logic lab=SWM}
C {devices/lab_wire.sym} 1660 -250 0 0 {name=l66 sig_type=std_logic lab=SWR}
C {devices/lab_wire.sym} 2320 530 0 0 {name=l67 sig_type=std_logic lab=NORM}
C {devices/lab_wire.sym} 1400 345 0 0 {name=l68 sig_type=std_logic lab=NBS}
C {devices/lab_wire.sym} 1400 435 0 0 {name=l69 sig_type=std_logic lab=NB1}
C {devices/lab_wire.sym} 800 -1130 0 0 {name=l70 sig_type=std_logic lab=VRP}
N 1450 560 1450 580 {lab=VNC}
N 1680 640 1680 660 {lab=n3}
N 600 -420 600 -400 {lab=IN}
N 2100 260 2100 280 {lab=OUT}
N 2480 -510 2480 -490 {lab=SUM}
N 1760 80 1760 100 {lab=n1}
N 1800 -600 1800 -580 {lab=VG}
N 1120 -840 1120 -820 {lab=VLS}
N 1100 720 1100 740 {lab=VLG}
N 370 820 370 840 {lab=ICSA}
N 1100 160 1100 180 {lab=VCG}
N 520 60 520 80 {lab=ICAS}
N 1480 -250 1480 -230 {lab=SWM}
N 2430 650 2430 670 {lab=RSTN}
N 2800 640 2800 660 {lab=RSTA}
N 1300 0 1580 0 {lab=IN}
N 1620 30 1620 130 {lab=n1}
N 1620 80 1900 80 {lab=n1}
N 1620 190 1620 530 {lab=OUT}
N 1620 260 2800 260 {lab=OUT}
N 1620 590 1620 690 {lab=n3}
N 1620 640 1680 640 {lab=n3}
N 1000 160 1580 160 {lab=VCG}
N 1400 560 1580 560 {lab=VNC}
N 1000 720 1580 720 {lab=VLG}
N 2200 260 2200 300 {lab=OUT}
N 2160 330 2140 330 {lab=IAON}
N 1300 -510 1300 0 {lab=IN}
N 2000 -510 2000 260 {lab=OUT}
N 1300 -510 1490 -510 {lab=IN}
N 1550 -510 2000 -510 {lab=OUT}
N 1300 -390 1630 -390 {lab=IN}
N 1690 -390 2000 -390 {lab=OUT}
N 1300 -250 1370 -250 {lab=IN}
N 1430 -250 1530 -250 {lab=SWM}
N 1590 -250 1730 -250 {lab=SWR}
N 1790 -250 2000 -250 {lab=OUT}
N 1400 -290 1400 -310 {lab=RSTN}
N 1160 -300 1300 -300 {lab=IN}
N 1160 -240 1300 -240 {lab=IN}
N 1120 -270 1100 -270 {lab=RSTA}
N 140 -420 1300 -420 {lab=IN}
N 400 -450 400 -420 {lab=IN}
N 140 -540 400 -540 {lab=TP}
N 400 -540 400 -510 {lab=TP}
N 1520 -600 2200 -600 {lab=VG}
N 2200 -600 2200 -550 {lab=VG}
N 2000 -510 2170 -510 {lab=OUT}
N 2000 -350 2370 -350 {lab=OUT}
N 2230 -510 2550 -510 {lab=SUM}
N 2550 -510 2800 -510 {lab=SUM}
N 2430 -350 2550 -350 {lab=SUM}
N 2550 -510 2550 -90 {lab=SUM}
N 2550 -290 2620 -290 {lab=SUM}
N 2550 -90 2620 -90 {lab=SUM}
N 2680 -290 2750 -290 {lab=SHO}
N 2750 -290 2750 -90 {lab=SHO}
N 2750 -90 2680 -90 {lab=SHO}
N 2750 -190 2800 -190 {lab=SHO}
N 2650 -330 2650 -350 {lab=RSTA}
N 2650 -50 2650 -30 {lab=RSTN}
N 140 -970 320 -970 {lab=IAON}
N 320 -970 320 -940 {lab=IAON}
N 280 -910 260 -910 {lab=IAON}
N 260 -910 260 -970 {lab=IAON}
N 260 -970 320 -970 {lab=IAON}
N 320 -970 460 -970 {lab=IAON}
N 460 -970 460 -670 {lab=IAON}
N 460 -670 940 -670 {lab=IAON}
N 460 -910 500 -910 {lab=IAON}
N 540 -1010 540 -940 {lab=VRP}
N 500 -1040 480 -1040 {lab=VRP}
N 480 -1040 480 -980 {lab=VRP}
N 480 -980 540 -980 {lab=VRP}
N 480 -1040 480 -1130 {lab=VRP}
N 480 -1130 1120 -1130 {lab=VRP}
N 1120 -1130 1120 -1040 {lab=VRP}
N 1020 -1040 1220 -1040 {lab=VRP}
N 620 -760 700 -760 {lab=VBL}
N 740 -730 980 -730 {lab=LSA}
N 980 -760 980 -700 {lab=LSA}
N 980 -1010 980 -820 {lab=VLS}
N 980 -840 1260 -840 {lab=VLS}
N 1260 -840 1260 -870 {lab=VLS}
N 1020 -790 1040 -790 {lab=VLS}
N 1040 -790 1040 -840 {lab=VLS}
N 1260 -1010 1260 -930 {lab=VG}
N 1220 -900 1200 -900 {lab=VG}
N 1200 -900 1200 -980 {lab=VG}
N 1200 -980 1260 -980 {lab=VG}
N 1260 -960 1520 -960 {lab=VG}
N 1520 -960 1580 -960 {lab=VG}
N 1420 -960 1420 -940 {lab=VG}
N 1520 -960 1520 -600 {lab=VG}
N 1520 -600 1520 -550 {lab=VG}
N 450 -270 450 -240 {lab=VCS1}
N 450 -180 450 -130 {lab=VCS}
N 450 -70 450 110 {lab=ICAS}
N 410 -100 390 -100 {lab=ICAS}
N 390 -100 390 -40 {lab=ICAS}
N 390 -40 450 -40 {lab=ICAS}
N 140 20 450 20 {lab=ICAS}
N 450 60 600 60 {lab=ICAS}
N 600 -100 600 180 {lab=ICAS}
N 410 140 390 140 {lab=IAON}
N 600 -100 790 -100 {lab=ICAS}
N 700 -170 700 -100 {lab=ICAS}
N 660 -330 640 -330 {lab=VRP}
N 700 -300 700 -230 {lab=CRG}
N 660 -200 640 -200 {lab=CRG}
N 640 -200 640 -250 {lab=CRG}
N 640 -250 700 -250 {lab=CRG}
N 700 -270 820 -270 {lab=CRG}
N 820 -270 820 -140 {lab=CRG}
N 600 20 670 20 {lab=ICAS}
N 600 180 850 180 {lab=ICAS}
N 850 -100 1000 -100 {lab=VCG}
N 730 20 1000 20 {lab=VCG}
N 910 180 1000 180 {lab=VCG}
N 1000 -170 1000 180 {lab=VCG}
N 1000 -60 1100 -60 {lab=VCG}
N 700 -20 700 -40 {lab=RSTN}
N 880 220 880 240 {lab=RSTA}
N 1360 300 1340 300 {lab=PD}
N 1400 330 1400 360 {lab=NBS}
N 1400 420 1400 450 {lab=NB1}
N 1400 510 1400 560 {lab=VNC}
N 1320 530 1320 610 {lab=VNC}
N 1280 640 1260 640 {lab=VNC}
N 1260 640 1260 580 {lab=VNC}
N 1260 580 1320 580 {lab=VNC}
N 1520 560 1520 580 {lab=VNC}
N 1400 530 1240 530 {lab=VNC}
N 140 820 600 820 {lab=ICSA}
N 280 820 280 870 {lab=ICSA}
N 240 900 220 900 {lab=ICSA}
N 220 900 220 850 {lab=ICSA}
N 220 850 280 850 {lab=ICSA}
N 460 820 460 870 {lab=ICSA}
N 420 900 400 900 {lab=PD}
N 600 640 600 920 {lab=ICSA}
N 600 640 790 640 {lab=ICSA}
N 700 590 700 640 {lab=ICSA}
N 660 440 640 440 {lab=VRP}
N 700 470 700 530 {lab=LRG}
N 660 560 640 560 {lab=LRG}
N 640 560 640 515 {lab=LRG}
N 640 515 700 515 {lab=LRG}
N 700 485 820 485 {lab=LRG}
N 820 485 820 600 {lab=LRG}
N 600 780 670 780 {lab=ICSA}
N 600 920 850 920 {lab=ICSA}
N 850 640 1000 640 {lab=VLG}
N 730 780 1000 780 {lab=VLG}
N 910 920 1000 920 {lab=VLG}
N 1000 640 1000 960 {lab=VLG}
N 1000 680 1100 680 {lab=VLG}
N 700 740 700 720 {lab=RSTN}
N 880 960 880 980 {lab=RSTA}
N 2200 480 2280 480 {lab=PD}
N 2200 580 2280 580 {lab=RST}
N 2320 510 2320 550 {lab=NORM}
N 2320 610 2320 690 {lab=RSTN}
N 2320 650 2540 650 {lab=RSTN}
N 2540 650 2540 690 {lab=RSTN}
N 2280 720 2260 720 {lab=PD}
N 2500 720 2480 720 {lab=RST}
N 2540 650 2640 650 {lab=RSTN}
N 2680 560 2640 560 {lab=RSTN}
N 2640 560 2640 720 {lab=RSTN}
N 2640 720 2680 720 {lab=RSTN}
N 2720 590 2720 690 {lab=RSTA}
N 2720 640 2840 640 {lab=RSTA}
T {Charge amplifier with continuous reset and N = 20 copy} 300 -1310 0 0 0.3 0.3 {}
T {Bodies are set on the kit's three-terminal symbols (body=VDD or VSS). Supply symbols are local (global=false).} 300 -1265 0 0 0.2 0.2 {}
T {Cw_* are estimated wire loads, left out of the LVS netlist (lvs_ignore=open).} 300 -1240 0 0 0.2 0.2 {}
T {reference diode,
about 100 nA} 240 -845 0 0 0.2 0.2 {}
T {21 nA from IAON} 490 -845 0 0 0.2 0.2 {}
T {always-on PMOS
reference diode} 630 -1050 0 0 0.2 0.2 {}
T {5 nA into MLM} 860 -985 0 0 0.2 0.2 {}
T {10 nA, 1/2 of
the reference} 1340 -1050 0 0 0.2 0.2 {}
T {replica of Mf, 10 units at 1 nA each} 1275 -860 0 0 0.2 0.2 {}
T {0.2 pF hold} 1435 -860 0 0 0.2 0.2 {}
T {lvt diode at low density,
VLS about 0.4 V below VBL} 1060 -775 0 0 0.2 0.2 {}
T {standard-VT follower,
0.42/8 at high density} 600 -715 0 0 0.2 0.2 {}
T {level-shift sink} 1080 -670 0 0 0.2 0.2 {}
T {Mf, 0.42/4 unit} 1340 -550 0 0 0.2 0.2 {}
T {Cf, one 3.4 um MIM unit (25 fF)} 1320 -375 0 0 0.2 0.2 {}
T {reset switch, minimum lvt} 1320 -135 0 0 0.2 0.2 {}
T {dummy in antiphase, 0.75 of the switch
because the series resistor slows the far side} 980 -370 0 0 0.2 0.2 {}
T {RSW1, RSW2: 2 x 1200 um, 2.6 Mohm,
set the reset level with MRD} 2020 -290 0 0 0.2 0.2 {}
T {Cinj, same unit as Cf} 500 -480 0 0 0.2 0.2 {}
T {input, lvt so IN sits 0.45 V below VDD,
150/0.7 trades gm for gate capacitance} 1720 -10 0 0 0.2 0.2 {}
T {cascode, W/L 320 for a saturation
voltage near 0.13 V, L 1.5 for gm*ro} 1330 95 0 0 0.2 0.2 {}
T {load cascode, 240/3 for gm*ro,
fits under OUT at 160 pA} 1720 550 0 0 0.2 0.2 {}
T {load, L 8 for low 1/f noise,
saturation voltage 0.2 V, mirrors M4 34:1} 1720 710 0 0 0.2 0.2 {}
T {sink of the hold replica, about 0.6 uA,
always on} 2300 320 0 0 0.2 0.2 {}
T {feed switch, off in power-down} 1140 330 0 0 0.2 0.2 {}
T {2 x 300 um from VDD, about 1 uA,
quieter than a mirror of the bias} 1120 405 0 0 0.2 0.2 {}
T {0.42/8, puts the load drain
0.05 V above its saturation voltage} 1040 630 0 0 0.2 0.2 {}
T {0.2 pF
decoupling} 1540 664 0 0 0.2 0.2 {}
T {replica of M2 at
1/24 of its current} 230 -130 0 0 0.2 0.2 {}
T {source drop 0.37 V: RCS1, RCS2 at 6.3 uA while
awake, RCSB added in power-down at 0.3 uA} 150 -290 0 0 0.2 0.2 {}
T {22 pF to VDD} 1015 -150 0 0 0.2 0.2 {}
T {filter resistor in weak
inversion, pole near 200 Hz} 840 -180 0 0 0.2 0.2 {}
T {replica diode for MCR} 830 -262 0 0 0.2 0.2 {}
T {21 nA from VRP} 800 -330 0 0 0.2 0.2 {}
T {bypass gate (MCS, MCSN), closed while
PD or RST is high; NMOS 2 um to pass the line at -40 C} 1020 60 0 0 0.2 0.2 {}
T {0.3 uA keeps M5 biased
in power-down} 300 205 0 0 0.2 0.2 {}
T {load diode, 5 uA,
same L as the load} 200 960 0 0 0.2 0.2 {}
T {turns M4 off in power-down} 380 960 0 0 0.2 0.2 {}
T {filter resistor in weak inversion,
about 0.2 Gohm, pole near 100 Hz} 840 545 0 0 0.2 0.2 {}
T {biases MLR, 1100 times its W/L,
so R is about Vt over 21 nA} 380 520 0 0 0.2 0.2 {}
T {21 nA from VRP} 800 450 0 0 0.2 0.2 {}
T {bypass gate (MLS, MLSP), closed while
PD or RST is high; NMOS 2 um to pass the line at -40 C} 1020 800 0 0 0.2 0.2 {}
T {26 pF, large against
the load gate-drain capacitance} 1110 1010 0 0 0.2 0.2 {}
T {N*Cf, 20 units of Cf} 2100 -330 0 0 0.2 0.2 {}
T {N*Mf, 20 units of Mf} 2030 -550 0 0 0.2 0.2 {}
T {shaper1 reset, shorts SUM to SHO
while PD or RST is high} 2560 20 0 0 0.2 0.2 {}
T {reset NOR} 2380 800 0 0 0.2 0.2 {}
T {RSTA inverter} 2660 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -100 0 0 {name=MSS
L=0.15
W=200
body=VDD
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/vdd.sym} 1620 -130 0 0 {name=l80 lab=VDD global=false}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l81 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 1620 -45 0 0 {name=l82 sig_type=std_logic lab=S1}
N 1620 -70 1620 -30 {lab=S1}
N 1580 -100 1560 -100 {lab=PD}
T {source switch, off in
power-down, drops 3 mV} 1700 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2080 20 0 1 {name=MH
L=2.1
W=1.5
body=VDD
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
C {devices/vdd.sym} 2060 -10 0 0 {name=l83 lab=VDD global=false}
C {devices/lab_pin.sym} 2120 20 0 1 {name=l84 sig_type=std_logic lab=IN}
N 2060 50 2060 80 {lab=n1}
N 1900 80 2060 80 {lab=n1}
N 2100 20 2120 20 {lab=IN}
T {hold replica of M1, holds IN at its active
level in power-down with MHD; 1.5/2.1 keeps
the narrow-width shift small} 2130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2160 -160 0 0 {name=MRD
L=4
W=38.4
body=VDD
nf=4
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2160 -80 0 0 {name=MDS
L=2
W=0.42
body=VDD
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
C {devices/vdd.sym} 2180 -190 0 0 {name=l85 lab=VDD global=false}
C {devices/lab_pin.sym} 2120 -160 0 0 {name=l86 sig_type=std_logic lab=VRP}
C {devices/lab_pin.sym} 2120 -80 0 0 {name=l87 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 2180 -120 0 0 {name=l88 sig_type=std_logic lab=SWD}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l89 sig_type=std_logic lab=SWM}
N 2180 -130 2180 -110 {lab=SWD}
N 2140 -160 2120 -160 {lab=VRP}
N 2140 -80 2120 -80 {lab=PD}
N 2180 -50 2180 -30 {lab=SWM}
T {reset level: about 0.1 uA into SWM puts OUT
about 0.25 V below IN while RST is high;
off in power-down, not switched at release} 2220 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -175 3 0 {name=CRS model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
N 1850 -175 2000 -175 {lab=OUT}
N 1790 -175 1510 -175 {lab=SWM}
N 1510 -175 1510 -250 {lab=SWM}
T {CRS keeps the reset-loop
phase margin at full gain} 1700 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -360 0 0 {name=MCSB
L=0.15
W=2
body=VDD
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -360 0 0 {name=RCSB
W=0.35
L=1500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/vdd.sym} 300 -390 0 0 {name=l90 lab=VDD global=false}
C {devices/gnd.sym} 280 -360 0 1 {name=l91 lab=VSS global=false}
C {devices/lab_pin.sym} 150 -360 0 0 {name=l92 sig_type=std_logic lab=PD}
C {devices/lab_wire.sym} 440 -330 0 0 {name=l93 sig_type=std_logic lab=VCSB}
N 200 -390 300 -390 {lab=VDD}
N 200 -330 300 -330 {lab=VCSB}
N 300 -330 450 -330 {lab=VCSB}
N 160 -360 150 -360 {lab=PD}
