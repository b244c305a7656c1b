v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -820 -560 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -820 -520 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} -860 280 0 1 {name=p2 lab=IDAC}
C {devices/iopin.sym} 90 60 0 0 {name=p3 lab=TRIM0}
C {devices/iopin.sym} 530 60 0 0 {name=p4 lab=TRIM1}
C {devices/iopin.sym} 970 60 0 0 {name=p5 lab=TRIM2}
C {devices/iopin.sym} 1410 60 0 0 {name=p6 lab=TRIM3}
C {devices/iopin.sym} 1850 60 0 0 {name=p7 lab=TRIM4}
C {devices/iopin.sym} 2290 60 0 0 {name=p8 lab=TRIM5}
C {devices/iopin.sym} -300 -300 0 1 {name=p9 lab=TA}
C {devices/iopin.sym} 2740 -300 0 0 {name=p10 lab=TB}
C {sky130_fd_pr/nfet_01v8.sym} -600 330 0 1 {name=MREF
L=4
W=11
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
C {sky130_fd_pr/nfet_01v8.sym} -400 330 0 0 {name=MDIV
L=4
W=1.25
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -200 0 1 {name=MFOLD
L=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=MFEED
L=4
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
C {sky130_fd_pr/nfet_01v8.sym} -160 330 0 1 {name=MU_REF[0:7]
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} -20 330 0 0 {name=MU_B0[0:0]
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 420 330 0 0 {name=MU_B1[0:1]
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 860 330 0 0 {name=MU_B2[0:3]
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 330 0 0 {name=MU_B3[0:7]
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1740 330 0 0 {name=MU_B4[0:15]
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2180 330 0 0 {name=MU_B5[0:31]
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2720 330 0 0 {name=MU_FIX[0:31]
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 20 120 0 1 {name=MSA0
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
C {sky130_fd_pr/nfet_01v8.sym} 220 120 0 0 {name=MSV0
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -180 0 0 {name=MIP0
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
C {sky130_fd_pr/nfet_01v8.sym} 120 -60 0 0 {name=MIN0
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
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 1 {name=MSA1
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
C {sky130_fd_pr/nfet_01v8.sym} 660 120 0 0 {name=MSV1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -180 0 0 {name=MIP1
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
C {sky130_fd_pr/nfet_01v8.sym} 560 -60 0 0 {name=MIN1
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
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 1 {name=MSA2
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 120 0 0 {name=MSV2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -180 0 0 {name=MIP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MIN2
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
C {sky130_fd_pr/nfet_01v8.sym} 1340 120 0 1 {name=MSA3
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
C {sky130_fd_pr/nfet_01v8.sym} 1540 120 0 0 {name=MSV3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -180 0 0 {name=MIP3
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
C {sky130_fd_pr/nfet_01v8.sym} 1440 -60 0 0 {name=MIN3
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
C {sky130_fd_pr/nfet_01v8.sym} 1780 120 0 1 {name=MSA4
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 120 0 0 {name=MSV4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 -180 0 0 {name=MIP4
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 -60 0 0 {name=MIN4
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
C {sky130_fd_pr/nfet_01v8.sym} 2220 120 0 1 {name=MSA5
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 120 0 0 {name=MSV5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2320 -180 0 0 {name=MIP5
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
C {sky130_fd_pr/nfet_01v8.sym} 2320 -60 0 0 {name=MIN5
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
C {sky130_fd_pr/nfet_01v8.sym} 2760 120 0 1 {name=MSB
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
C {devices/parax_cap.sym} -330 -110 0 0 {name=Cw_FOLD gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} -60 460 0 0 {name=Cw_UNITS gnd=VSS value=20f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} -800 300 0 0 {name=Cw_IDAC gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 120 220 0 0 {name=Cw_SUM0 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 240 -90 0 0 {name=Cw_TRIMB0 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 560 220 0 0 {name=Cw_SUM1 gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 680 -90 0 0 {name=Cw_TRIMB1 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1000 220 0 0 {name=Cw_SUM2 gnd=VSS value=4f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1120 -90 0 0 {name=Cw_TRIMB2 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1440 220 0 0 {name=Cw_SUM3 gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1560 -90 0 0 {name=Cw_TRIMB3 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1880 220 0 0 {name=Cw_SUM4 gnd=VSS value=6f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2000 -90 0 0 {name=Cw_TRIMB4 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2320 220 0 0 {name=Cw_SUM5 gnd=VSS value=7f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2440 -90 0 0 {name=Cw_TRIMB5 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2800 220 0 0 {name=Cw_SUMFIX gnd=VSS value=7f m=1 lvs_ignore=open}
N -620 330 -620 360 {lab=VSS}
N -620 360 -620 380 {lab=VSS}
C {devices/gnd.sym} -620 380 0 0 {name=l1 sig_type=std_logic lab=VSS global=false}
N -380 330 -380 360 {lab=VSS}
N -380 360 -380 380 {lab=VSS}
C {devices/gnd.sym} -380 380 0 0 {name=l2 sig_type=std_logic lab=VSS global=false}
N -580 330 -420 330 {lab=IDAC}
N -620 300 -620 280 {lab=IDAC}
N -620 280 -500 280 {lab=IDAC}
N -500 280 -500 330 {lab=IDAC}
N -620 280 -860 280 {lab=IDAC}
T {1 uA diode, 11x the divider
sets 0.25 mV LSB} -800 400 0 0 0.2 0.2 {}
T {1/8.8 of diode, 114 nA for eight units} -370 400 0 0 0.2 0.2 {}
N -380 -200 -380 -230 {lab=VDD}
N -380 -230 -380 -250 {lab=VDD}
C {devices/vdd.sym} -380 -250 0 0 {name=l3 sig_type=std_logic lab=VDD global=false}
N -180 -200 -180 -230 {lab=VDD}
N -180 -230 -180 -250 {lab=VDD}
C {devices/vdd.sym} -180 -250 0 0 {name=l4 sig_type=std_logic lab=VDD global=false}
N -340 -200 -220 -200 {lab=FOLD}
N -380 -170 -380 300 {lab=FOLD}
N -380 -140 -280 -140 {lab=FOLD}
N -280 -140 -280 -200 {lab=FOLD}
C {devices/lab_wire.sym} -380 100 1 0 {name=l5 sig_type=std_logic lab=FOLD}
T {PMOS diode, long L for 1:1 copy} -560 -300 0 0 0.2 0.2 {}
T {matches FOLD diode for 1:1 copy} -170 -260 0 0 0.2 0.2 {}
N -180 330 -180 360 {lab=VSS}
N -180 360 -180 380 {lab=VSS}
C {devices/gnd.sym} -180 380 0 0 {name=l6 sig_type=std_logic lab=VSS global=false}
N -180 -170 -180 300 {lab=UNITS}
N -180 280 -100 280 {lab=UNITS}
N -100 280 -100 330 {lab=UNITS}
N -140 330 -100 330 {lab=UNITS}
N -100 330 -100 440 {lab=UNITS}
C {devices/lab_wire.sym} -180 100 1 0 {name=l7 sig_type=std_logic lab=UNITS}
T {diode units, eight give 14 nA LSB} -330 480 0 0 0.2 0.2 {}
N 0 330 0 360 {lab=VSS}
N 0 360 0 380 {lab=VSS}
C {devices/gnd.sym} 0 380 0 0 {name=l8 sig_type=std_logic lab=VSS global=false}
N -60 440 -60 330 {lab=UNITS}
N -60 330 -40 330 {lab=UNITS}
N 0 120 -100 120 {lab=VSS}
C {devices/gnd.sym} -100 120 0 0 {name=l9 sig_type=std_logic lab=VSS global=false}
N 0 90 0 -300 {lab=TA}
N 0 150 0 300 {lab=SUM0}
C {devices/lab_wire.sym} 0 250 1 0 {name=l10 sig_type=std_logic lab=SUM0}
N 240 120 340 120 {lab=VSS}
C {devices/gnd.sym} 340 120 0 0 {name=l11 sig_type=std_logic lab=VSS global=false}
N 240 90 240 70 {lab=VDD}
C {devices/vdd.sym} 240 70 0 0 {name=l12 sig_type=std_logic lab=VDD global=false}
N 240 150 240 200 {lab=SUM0}
N 240 200 0 200 {lab=SUM0}
N 140 -180 140 -210 {lab=VDD}
N 140 -210 140 -230 {lab=VDD}
C {devices/vdd.sym} 140 -230 0 0 {name=l13 sig_type=std_logic lab=VDD global=false}
N 140 -60 140 -30 {lab=VSS}
N 140 -30 140 -10 {lab=VSS}
C {devices/gnd.sym} 140 -10 0 0 {name=l14 sig_type=std_logic lab=VSS global=false}
N 100 -180 100 -60 {lab=TRIM0}
N 140 -150 140 -90 {lab=TRIMB0}
N 100 -120 60 -120 {lab=TRIM0}
N 60 -120 60 120 {lab=TRIM0}
N 60 120 40 120 {lab=TRIM0}
N 60 60 90 60 {lab=TRIM0}
N 140 -120 200 -120 {lab=TRIMB0}
N 200 -120 200 120 {lab=TRIMB0}
C {devices/lab_wire.sym} 200 20 1 0 {name=l15 sig_type=std_logic lab=TRIMB0}
N 200 -100 240 -100 {lab=TRIMB0}
N 120 200 120 210 {lab=SUM0}
N 240 -100 240 -100 {lab=TRIMB0}
T {unit, 2 um2 for 5% match} 30 380 0 0 0.2 0.2 {}
T {switch, 0.4 uA at most} 250 170 0 0 0.2 0.2 {}
T {static logic, L=0.75 for leakage} 170 -245 0 0 0.2 0.2 {}
T {static logic, minimum size} 215 -30 0 0 0.2 0.2 {}
N 440 330 440 360 {lab=VSS}
N 440 360 440 380 {lab=VSS}
C {devices/gnd.sym} 440 380 0 0 {name=l16 sig_type=std_logic lab=VSS global=false}
N 380 440 380 330 {lab=UNITS}
N 380 330 400 330 {lab=UNITS}
N 440 120 340 120 {lab=VSS}
N 440 90 440 -300 {lab=TA}
N 440 150 440 300 {lab=SUM1}
C {devices/lab_wire.sym} 440 250 1 0 {name=l17 sig_type=std_logic lab=SUM1}
N 680 120 780 120 {lab=VSS}
C {devices/gnd.sym} 780 120 0 0 {name=l18 sig_type=std_logic lab=VSS global=false}
N 680 90 680 70 {lab=VDD}
C {devices/vdd.sym} 680 70 0 0 {name=l19 sig_type=std_logic lab=VDD global=false}
N 680 150 680 200 {lab=SUM1}
N 680 200 440 200 {lab=SUM1}
N 580 -180 580 -210 {lab=VDD}
N 580 -210 580 -230 {lab=VDD}
C {devices/vdd.sym} 580 -230 0 0 {name=l20 sig_type=std_logic lab=VDD global=false}
N 580 -60 580 -30 {lab=VSS}
N 580 -30 580 -10 {lab=VSS}
C {devices/gnd.sym} 580 -10 0 0 {name=l21 sig_type=std_logic lab=VSS global=false}
N 540 -180 540 -60 {lab=TRIM1}
N 580 -150 580 -90 {lab=TRIMB1}
N 540 -120 500 -120 {lab=TRIM1}
N 500 -120 500 120 {lab=TRIM1}
N 500 120 480 120 {lab=TRIM1}
N 500 60 530 60 {lab=TRIM1}
N 580 -120 640 -120 {lab=TRIMB1}
N 640 -120 640 120 {lab=TRIMB1}
C {devices/lab_wire.sym} 640 20 1 0 {name=l22 sig_type=std_logic lab=TRIMB1}
N 640 -100 680 -100 {lab=TRIMB1}
N 560 200 560 210 {lab=SUM1}
N 680 -100 680 -100 {lab=TRIMB1}
T {unit, 2 um2 for 5% match} 470 380 0 0 0.2 0.2 {}
N 880 330 880 360 {lab=VSS}
N 880 360 880 380 {lab=VSS}
C {devices/gnd.sym} 880 380 0 0 {name=l23 sig_type=std_logic lab=VSS global=false}
N 820 440 820 330 {lab=UNITS}
N 820 330 840 330 {lab=UNITS}
N 880 120 780 120 {lab=VSS}
N 880 90 880 -300 {lab=TA}
N 880 150 880 300 {lab=SUM2}
C {devices/lab_wire.sym} 880 250 1 0 {name=l24 sig_type=std_logic lab=SUM2}
N 1120 120 1220 120 {lab=VSS}
C {devices/gnd.sym} 1220 120 0 0 {name=l25 sig_type=std_logic lab=VSS global=false}
N 1120 90 1120 70 {lab=VDD}
C {devices/vdd.sym} 1120 70 0 0 {name=l26 sig_type=std_logic lab=VDD global=false}
N 1120 150 1120 200 {lab=SUM2}
N 1120 200 880 200 {lab=SUM2}
N 1020 -180 1020 -210 {lab=VDD}
N 1020 -210 1020 -230 {lab=VDD}
C {devices/vdd.sym} 1020 -230 0 0 {name=l27 sig_type=std_logic lab=VDD global=false}
N 1020 -60 1020 -30 {lab=VSS}
N 1020 -30 1020 -10 {lab=VSS}
C {devices/gnd.sym} 1020 -10 0 0 {name=l28 sig_type=std_logic lab=VSS global=false}
N 980 -180 980 -60 {lab=TRIM2}
N 1020 -150 1020 -90 {lab=TRIMB2}
N 980 -120 940 -120 {lab=TRIM2}
N 940 -120 940 120 {lab=TRIM2}
N 940 120 920 120 {lab=TRIM2}
N 940 60 970 60 {lab=TRIM2}
N 1020 -120 1080 -120 {lab=TRIMB2}
N 1080 -120 1080 120 {lab=TRIMB2}
C {devices/lab_wire.sym} 1080 20 1 0 {name=l29 sig_type=std_logic lab=TRIMB2}
N 1080 -100 1120 -100 {lab=TRIMB2}
N 1000 200 1000 210 {lab=SUM2}
N 1120 -100 1120 -100 {lab=TRIMB2}
T {unit, 2 um2 for 5% match} 910 380 0 0 0.2 0.2 {}
N 1320 330 1320 360 {lab=VSS}
N 1320 360 1320 380 {lab=VSS}
C {devices/gnd.sym} 1320 380 0 0 {name=l30 sig_type=std_logic lab=VSS global=false}
N 1260 440 1260 330 {lab=UNITS}
N 1260 330 1280 330 {lab=UNITS}
N 1320 120 1220 120 {lab=VSS}
N 1320 90 1320 -300 {lab=TA}
N 1320 150 1320 300 {lab=SUM3}
C {devices/lab_wire.sym} 1320 250 1 0 {name=l31 sig_type=std_logic lab=SUM3}
N 1560 120 1660 120 {lab=VSS}
C {devices/gnd.sym} 1660 120 0 0 {name=l32 sig_type=std_logic lab=VSS global=false}
N 1560 90 1560 70 {lab=VDD}
C {devices/vdd.sym} 1560 70 0 0 {name=l33 sig_type=std_logic lab=VDD global=false}
N 1560 150 1560 200 {lab=SUM3}
N 1560 200 1320 200 {lab=SUM3}
N 1460 -180 1460 -210 {lab=VDD}
N 1460 -210 1460 -230 {lab=VDD}
C {devices/vdd.sym} 1460 -230 0 0 {name=l34 sig_type=std_logic lab=VDD global=false}
N 1460 -60 1460 -30 {lab=VSS}
N 1460 -30 1460 -10 {lab=VSS}
C {devices/gnd.sym} 1460 -10 0 0 {name=l35 sig_type=std_logic lab=VSS global=false}
N 1420 -180 1420 -60 {lab=TRIM3}
N 1460 -150 1460 -90 {lab=TRIMB3}
N 1420 -120 1380 -120 {lab=TRIM3}
N 1380 -120 1380 120 {lab=TRIM3}
N 1380 120 1360 120 {lab=TRIM3}
N 1380 60 1410 60 {lab=TRIM3}
N 1460 -120 1520 -120 {lab=TRIMB3}
N 1520 -120 1520 120 {lab=TRIMB3}
C {devices/lab_wire.sym} 1520 20 1 0 {name=l36 sig_type=std_logic lab=TRIMB3}
N 1520 -100 1560 -100 {lab=TRIMB3}
N 1440 200 1440 210 {lab=SUM3}
N 1560 -100 1560 -100 {lab=TRIMB3}
T {unit, 2 um2 for 5% match} 1350 380 0 0 0.2 0.2 {}
N 1760 330 1760 360 {lab=VSS}
N 1760 360 1760 380 {lab=VSS}
C {devices/gnd.sym} 1760 380 0 0 {name=l37 sig_type=std_logic lab=VSS global=false}
N 1700 440 1700 330 {lab=UNITS}
N 1700 330 1720 330 {lab=UNITS}
N 1760 120 1660 120 {lab=VSS}
N 1760 90 1760 -300 {lab=TA}
N 1760 150 1760 300 {lab=SUM4}
C {devices/lab_wire.sym} 1760 250 1 0 {name=l38 sig_type=std_logic lab=SUM4}
N 2000 120 2100 120 {lab=VSS}
C {devices/gnd.sym} 2100 120 0 0 {name=l39 sig_type=std_logic lab=VSS global=false}
N 2000 90 2000 70 {lab=VDD}
C {devices/vdd.sym} 2000 70 0 0 {name=l40 sig_type=std_logic lab=VDD global=false}
N 2000 150 2000 200 {lab=SUM4}
N 2000 200 1760 200 {lab=SUM4}
N 1900 -180 1900 -210 {lab=VDD}
N 1900 -210 1900 -230 {lab=VDD}
C {devices/vdd.sym} 1900 -230 0 0 {name=l41 sig_type=std_logic lab=VDD global=false}
N 1900 -60 1900 -30 {lab=VSS}
N 1900 -30 1900 -10 {lab=VSS}
C {devices/gnd.sym} 1900 -10 0 0 {name=l42 sig_type=std_logic lab=VSS global=false}
N 1860 -180 1860 -60 {lab=TRIM4}
N 1900 -150 1900 -90 {lab=TRIMB4}
N 1860 -120 1820 -120 {lab=TRIM4}
N 1820 -120 1820 120 {lab=TRIM4}
N 1820 120 1800 120 {lab=TRIM4}
N 1820 60 1850 60 {lab=TRIM4}
N 1900 -120 1960 -120 {lab=TRIMB4}
N 1960 -120 1960 120 {lab=TRIMB4}
C {devices/lab_wire.sym} 1960 20 1 0 {name=l43 sig_type=std_logic lab=TRIMB4}
N 1960 -100 2000 -100 {lab=TRIMB4}
N 1880 200 1880 210 {lab=SUM4}
N 2000 -100 2000 -100 {lab=TRIMB4}
T {unit, 2 um2 for 5% match} 1790 380 0 0 0.2 0.2 {}
N 2200 330 2200 360 {lab=VSS}
N 2200 360 2200 380 {lab=VSS}
C {devices/gnd.sym} 2200 380 0 0 {name=l44 sig_type=std_logic lab=VSS global=false}
N 2140 440 2140 330 {lab=UNITS}
N 2140 330 2160 330 {lab=UNITS}
N 2200 120 2100 120 {lab=VSS}
N 2200 90 2200 -300 {lab=TA}
N 2200 150 2200 300 {lab=SUM5}
C {devices/lab_wire.sym} 2200 250 1 0 {name=l45 sig_type=std_logic lab=SUM5}
N 2440 120 2540 120 {lab=VSS}
C {devices/gnd.sym} 2540 120 0 0 {name=l46 sig_type=std_logic lab=VSS global=false}
N 2440 90 2440 70 {lab=VDD}
C {devices/vdd.sym} 2440 70 0 0 {name=l47 sig_type=std_logic lab=VDD global=false}
N 2440 150 2440 200 {lab=SUM5}
N 2440 200 2200 200 {lab=SUM5}
N 2340 -180 2340 -210 {lab=VDD}
N 2340 -210 2340 -230 {lab=VDD}
C {devices/vdd.sym} 2340 -230 0 0 {name=l48 sig_type=std_logic lab=VDD global=false}
N 2340 -60 2340 -30 {lab=VSS}
N 2340 -30 2340 -10 {lab=VSS}
C {devices/gnd.sym} 2340 -10 0 0 {name=l49 sig_type=std_logic lab=VSS global=false}
N 2300 -180 2300 -60 {lab=TRIM5}
N 2340 -150 2340 -90 {lab=TRIMB5}
N 2300 -120 2260 -120 {lab=TRIM5}
N 2260 -120 2260 120 {lab=TRIM5}
N 2260 120 2240 120 {lab=TRIM5}
N 2260 60 2290 60 {lab=TRIM5}
N 2340 -120 2400 -120 {lab=TRIMB5}
N 2400 -120 2400 120 {lab=TRIMB5}
C {devices/lab_wire.sym} 2400 20 1 0 {name=l50 sig_type=std_logic lab=TRIMB5}
N 2400 -100 2440 -100 {lab=TRIMB5}
N 2320 200 2320 210 {lab=SUM5}
N 2440 -100 2440 -100 {lab=TRIMB5}
T {unit, 2 um2 for 5% match} 2230 380 0 0 0.2 0.2 {}
N -300 -300 2200 -300 {lab=TA}
N -100 440 2580 440 {lab=UNITS}
N 2740 330 2740 360 {lab=VSS}
N 2740 360 2740 380 {lab=VSS}
C {devices/gnd.sym} 2740 380 0 0 {name=l51 sig_type=std_logic lab=VSS global=false}
N 2580 440 2680 440 {lab=UNITS}
N 2680 440 2680 330 {lab=UNITS}
N 2680 330 2700 330 {lab=UNITS}
N 2740 120 2640 120 {lab=VSS}
C {devices/gnd.sym} 2640 120 0 0 {name=l52 sig_type=std_logic lab=VSS global=false}
N 2740 90 2740 -300 {lab=TB}
N 2740 150 2740 300 {lab=SUMFIX}
C {devices/lab_wire.sym} 2740 250 1 0 {name=l53 sig_type=std_logic lab=SUMFIX}
N 2780 120 2820 120 {lab=VDD}
C {devices/vdd.sym} 2820 120 0 0 {name=l54 sig_type=std_logic lab=VDD global=false}
T {always on, same drop
as a TA switch} 2540 -100 0 0 0.2 0.2 {}
T {32 units cancel TA at mid-code} 2460 455 0 0 0.2 0.2 {}
N 2740 200 2800 200 {lab=SUMFIX}
N 2800 200 2800 210 {lab=SUMFIX}
N -800 280 -800 290 {lab=IDAC}
N -330 -140 -330 -120 {lab=FOLD}
N -60 440 -60 450 {lab=UNITS}
T {Six-bit trim current DAC} -700 -560 0 0 0.3 0.3 {}
T {Every bit sinks from TA when set and from VDD when clear, so the total DAC current stays the same for every code.} -700 -525 0 0 0.2 0.2 {}
T {The 32 fixed units always sink from TB, which cancels TA at mid-code (32).} -700 -500 0 0 0.2 0.2 {}
T {Supply symbols are local (global=false), so VDD and VSS stay pins of the subcircuit.} -700 -475 0 0 0.2 0.2 {}
