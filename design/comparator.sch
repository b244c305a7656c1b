v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -440 -520 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -440 -480 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} 240 -40 0 1 {name=p2 lab=INP}
C {devices/iopin.sym} 680 -40 0 0 {name=p3 lab=VTHR}
C {devices/iopin.sym} 2520 0 0 0 {name=p4 lab=HIT}
C {devices/iopin.sym} 520 -250 0 1 {name=p5 lab=TA}
C {devices/iopin.sym} 400 -250 0 0 {name=p6 lab=TB}
C {devices/iopin.sym} -240 40 0 1 {name=p7 lab=ICMP}
C {devices/iopin.sym} 1500 -380 0 0 {name=p8 lab=PD}
C {devices/iopin.sym} 1600 -300 0 1 {name=p9 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} -80 100 0 1 {name=MBIAS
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
C {sky130_fd_pr/nfet_01v8.sym} 460 120 0 0 {name=MTAIL[1:2]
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
C {sky130_fd_pr/nfet_01v8.sym} 320 -40 0 0 {name=MINP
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 1 {name=MREF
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -300 0 0 {name=MLOADB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 1 {name=MLOADA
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 1 {name=MCOPYB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=MCOPYA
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
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 1 {name=MSINK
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MPULL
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
C {sky130_fd_pr/nfet_01v8.sym} 60 100 0 0 {name=MHYS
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
C {sky130_fd_pr/nfet_01v8.sym} 220 -120 0 1 {name=MHYSON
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
C {sky130_fd_pr/nfet_01v8.sym} -60 -120 0 0 {name=MHYSOFF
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
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=MPDN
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -160 0 1 {name=MPDP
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -340 0 1 {name=MPDINVP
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 1 {name=MPDINVN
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -80 0 0 {name=MINV1P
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
C {sky130_fd_pr/nfet_01v8.sym} 1280 80 0 0 {name=MINV1N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -80 0 0 {name=MINV2P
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
C {sky130_fd_pr/nfet_01v8.sym} 1460 80 0 0 {name=MINV2N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -320 0 0 {name=MNORP1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -200 0 0 {name=MNORP2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -80 0 0 {name=MNORP3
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MNORN1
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
C {sky130_fd_pr/nfet_01v8.sym} 1830 100 0 0 {name=MNORN2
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MNORN3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -80 0 0 {name=MINV3P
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
C {sky130_fd_pr/nfet_01v8.sym} 2220 80 0 0 {name=MINV3N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -80 0 0 {name=MINV4P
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
C {sky130_fd_pr/nfet_01v8.sym} 2380 80 0 0 {name=MINV4N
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
C {devices/parax_cap.sym} 540 60 0 0 {name=Cw_TAIL gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 640 -190 0 0 {name=Cw_TA gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 280 -160 0 0 {name=Cw_TB gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} -280 -40 0 0 {name=Cw_MIRROR gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1160 40 0 0 {name=Cw_SECOND gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 130 -20 0 0 {name=Cw_HYST gnd=VSS value=1f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1360 40 0 0 {name=Cw_ABOVE gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1580 40 0 0 {name=Cw_BELOW gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1760 -250 0 0 {name=Cw_NOR1 gnd=VSS value=1f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1760 -130 0 0 {name=Cw_NOR2 gnd=VSS value=1f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2100 70 0 0 {name=Cw_GATED gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2300 40 0 0 {name=Cw_HITB gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1270 -230 0 0 {name=Cw_PDB gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} -210 70 0 0 {name=Cw_ICMP gnd=VSS value=3f m=1 lvs_ignore=open}
N -320 -300 -320 -330 {lab=VDD}
N -320 -330 -320 -350 {lab=VDD}
C {devices/vdd.sym} -320 -350 0 0 {name=l1 sig_type=std_logic lab=VDD global=false}
N -320 300 -320 330 {lab=VSS}
N -320 330 -320 350 {lab=VSS}
C {devices/gnd.sym} -320 350 0 0 {name=l2 sig_type=std_logic lab=VSS global=false}
N -320 -270 -320 270 {lab=MIRROR}
C {devices/lab_wire.sym} -320 -150 1 0 {name=l3 sig_type=std_logic lab=MIRROR}
N -280 300 1080 300 {lab=MIRROR}
N -240 300 -240 240 {lab=MIRROR}
N -240 240 -320 240 {lab=MIRROR}
T {matches load for 1:1 copy} -470 -250 0 0 0.2 0.2 {}
T {16 um2, long L for matching} -470 360 0 0 0.2 0.2 {}
N 340 -300 340 -330 {lab=VDD}
N 340 -330 340 -350 {lab=VDD}
C {devices/vdd.sym} 340 -350 0 0 {name=l4 sig_type=std_logic lab=VDD global=false}
N 580 -300 580 -330 {lab=VDD}
N 580 -330 580 -350 {lab=VDD}
C {devices/vdd.sym} 580 -350 0 0 {name=l5 sig_type=std_logic lab=VDD global=false}
N -280 -300 300 -300 {lab=TB}
N 340 -230 220 -230 {lab=TB}
N 220 -230 220 -300 {lab=TB}
N 620 -300 1080 -300 {lab=TA}
N 580 -230 700 -230 {lab=TA}
N 700 -230 700 -300 {lab=TA}
N 340 -250 400 -250 {lab=TB}
N 580 -250 520 -250 {lab=TA}
T {20 um2, long L keeps load gm and offset low} 260 -410 0 0 0.2 0.2 {}
N 340 -270 340 -70 {lab=TB}
N 580 -270 580 -70 {lab=TA}
N 240 -40 300 -40 {lab=INP}
N 620 -40 680 -40 {lab=VTHR}
N 340 -40 460 -40 {lab=VSS}
N 460 -40 580 -40 {lab=VSS}
C {devices/gnd.sym} 460 -40 0 0 {name=l6 sig_type=std_logic lab=VSS global=false}
N 340 -10 340 20 {lab=TAIL}
N 340 20 580 20 {lab=TAIL}
N 580 20 580 -10 {lab=TAIL}
C {devices/lab_wire.sym} 400 20 0 0 {name=l7 sig_type=std_logic lab=TAIL}
N 480 20 480 90 {lab=TAIL}
T {20 um2, 0.8 mV rms of pair Vt mismatch,
wide for weak-inversion gm} 360 -150 0 0 0.2 0.2 {}
N 480 120 480 150 {lab=VSS}
N 480 150 480 170 {lab=VSS}
C {devices/gnd.sym} 480 170 0 0 {name=l8 sig_type=std_logic lab=VSS global=false}
T {one diode copy each, two give 4 uA tail} 500 170 0 0 0.2 0.2 {}
N -100 100 -100 130 {lab=VSS}
N -100 130 -100 150 {lab=VSS}
C {devices/gnd.sym} -100 150 0 0 {name=l9 sig_type=std_logic lab=VSS global=false}
N -60 100 40 100 {lab=ICMP}
N -100 70 -100 40 {lab=ICMP}
N -100 40 -20 40 {lab=ICMP}
N -20 40 -20 100 {lab=ICMP}
N -100 40 -240 40 {lab=ICMP}
N 0 100 0 200 {lab=ICMP}
N 0 200 420 200 {lab=ICMP}
N 420 200 420 120 {lab=ICMP}
N 420 120 440 120 {lab=ICMP}
T {2 uA diode, L=2 for mirror accuracy} -180 0 0 0 0.2 0.2 {}
N -180 160 -180 190 {lab=VSS}
N -180 190 -180 210 {lab=VSS}
C {devices/gnd.sym} -180 210 0 0 {name=l10 sig_type=std_logic lab=VSS global=false}
N -180 130 -180 40 {lab=ICMP}
N -220 160 -260 160 {lab=PD}
C {devices/lab_pin.sym} -260 160 0 0 {name=l11 sig_type=std_logic lab=PD}
T {holds bias gate low, minimum size} -130 240 0 0 0.2 0.2 {}
N 80 100 80 130 {lab=VSS}
N 80 130 80 150 {lab=VSS}
C {devices/gnd.sym} 80 150 0 0 {name=l12 sig_type=std_logic lab=VSS global=false}
N -40 -120 80 -120 {lab=VSS}
N 80 -120 200 -120 {lab=VSS}
C {devices/gnd.sym} 80 -120 0 0 {name=l13 sig_type=std_logic lab=VSS global=false}
N -40 -150 -40 -170 {lab=VDD}
C {devices/vdd.sym} -40 -170 0 0 {name=l14 sig_type=std_logic lab=VDD global=false}
N 200 -150 200 -200 {lab=TB}
N 200 -200 340 -200 {lab=TB}
N -40 -90 -40 -60 {lab=HYST}
N -40 -60 200 -60 {lab=HYST}
N 200 -60 200 -90 {lab=HYST}
C {devices/lab_wire.sym} 20 -60 0 0 {name=l15 sig_type=std_logic lab=HYST}
N 80 -60 80 70 {lab=HYST}
N 240 -120 270 -120 {lab=ABOVE}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l16 sig_type=std_logic lab=ABOVE}
N -80 -120 -120 -120 {lab=BELOW}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l17 sig_type=std_logic lab=BELOW}
T {1/25 of diode, 80 nA sets 2.5 mV hysteresis} 120 165 0 0 0.2 0.2 {}
T {switches, 80 nA needs minimum size} -200 -30 0 0 0.2 0.2 {}
N 1120 -300 1120 -330 {lab=VDD}
N 1120 -330 1120 -350 {lab=VDD}
C {devices/vdd.sym} 1120 -350 0 0 {name=l18 sig_type=std_logic lab=VDD global=false}
N 1120 300 1120 330 {lab=VSS}
N 1120 330 1120 350 {lab=VSS}
C {devices/gnd.sym} 1120 350 0 0 {name=l19 sig_type=std_logic lab=VSS global=false}
N 1120 -270 1120 270 {lab=SECOND}
T {matches load for 1:1 copy} 1000 -410 0 0 0.2 0.2 {}
T {16 um2, long L for matching} 1160 360 0 0 0.2 0.2 {}
N 1200 -160 1200 -190 {lab=VDD}
N 1200 -190 1200 -210 {lab=VDD}
C {devices/vdd.sym} 1200 -210 0 0 {name=l20 sig_type=std_logic lab=VDD global=false}
N 1200 -130 1200 -110 {lab=SECOND}
N 1200 -110 1120 -110 {lab=SECOND}
T {L=0.75 limits leakage into SECOND} 940 -120 0 0 0.2 0.2 {}
N 1380 -340 1380 -370 {lab=VDD}
N 1380 -370 1380 -390 {lab=VDD}
C {devices/vdd.sym} 1380 -390 0 0 {name=l21 sig_type=std_logic lab=VDD global=false}
N 1380 -200 1380 -170 {lab=VSS}
N 1380 -170 1380 -150 {lab=VSS}
C {devices/gnd.sym} 1380 -150 0 0 {name=l22 sig_type=std_logic lab=VSS global=false}
N 1380 -310 1380 -230 {lab=PDB}
N 1420 -340 1420 -200 {lab=PD}
N 1380 -270 1240 -270 {lab=PDB}
N 1240 -270 1240 -160 {lab=PDB}
C {devices/lab_wire.sym} 1330 -270 0 0 {name=l23 sig_type=std_logic lab=PDB}
N 1420 -270 1500 -270 {lab=PD}
N 1500 -380 1500 -270 {lab=PD}
N 1500 -270 1560 -270 {lab=PD}
N 1560 -270 1560 -200 {lab=PD}
T {lvt leaks 0.27 uA/um at L=0.35 ff hot, 7 nA/um at L=0.75} 1440 -440 0 0 0.2 0.2 {}
N 1120 0 1260 0 {lab=SECOND}
C {devices/lab_wire.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=SECOND}
N 1300 -80 1300 -110 {lab=VDD}
N 1300 -110 1300 -130 {lab=VDD}
C {devices/vdd.sym} 1300 -130 0 0 {name=l25 sig_type=std_logic lab=VDD global=false}
N 1300 80 1300 110 {lab=VSS}
N 1300 110 1300 130 {lab=VSS}
C {devices/gnd.sym} 1300 130 0 0 {name=l26 sig_type=std_logic lab=VSS global=false}
N 1260 -80 1260 80 {lab=SECOND}
N 1300 -50 1300 50 {lab=ABOVE}
T {long L limits crowbar and leakage, L=0.5 on the n side} 1150 160 0 0 0.2 0.2 {}
N 1480 -80 1480 -110 {lab=VDD}
N 1480 -110 1480 -130 {lab=VDD}
C {devices/vdd.sym} 1480 -130 0 0 {name=l27 sig_type=std_logic lab=VDD global=false}
N 1480 80 1480 110 {lab=VSS}
N 1480 110 1480 130 {lab=VSS}
C {devices/gnd.sym} 1480 130 0 0 {name=l28 sig_type=std_logic lab=VSS global=false}
N 1440 -80 1440 80 {lab=ABOVE}
N 1480 -50 1480 50 {lab=BELOW}
N 1300 0 1440 0 {lab=ABOVE}
C {devices/lab_wire.sym} 1330 0 0 0 {name=l29 sig_type=std_logic lab=ABOVE}
T {L=0.75 for leakage, wider to keep edges} 1350 180 0 0 0.2 0.2 {}
N 1700 -320 1700 -350 {lab=VDD}
N 1700 -350 1700 -370 {lab=VDD}
C {devices/vdd.sym} 1700 -370 0 0 {name=l30 sig_type=std_logic lab=VDD global=false}
N 1700 -290 1700 -230 {lab=NOR1}
N 1700 -170 1700 -110 {lab=NOR2}
N 1700 -200 1820 -200 {lab=VDD}
N 1820 -200 1820 -80 {lab=VDD}
N 1820 -80 1700 -80 {lab=VDD}
N 1820 -200 1820 -230 {lab=VDD}
C {devices/vdd.sym} 1820 -230 0 0 {name=l31 sig_type=std_logic lab=VDD global=false}
N 1600 -300 1620 -300 {lab=RST}
N 1620 -300 1620 -320 {lab=RST}
N 1620 -320 1660 -320 {lab=RST}
N 1560 -200 1660 -200 {lab=PD}
N 1480 0 1640 0 {lab=BELOW}
C {devices/lab_wire.sym} 1530 0 0 0 {name=l32 sig_type=std_logic lab=BELOW}
N 1640 0 1640 -80 {lab=BELOW}
N 1640 -80 1660 -80 {lab=BELOW}
T {wide for three in series, L=0.75 for leakage} 1840 -380 0 0 0.2 0.2 {}
N 1700 100 1700 130 {lab=VSS}
N 1700 130 1700 150 {lab=VSS}
C {devices/gnd.sym} 1700 150 0 0 {name=l33 sig_type=std_logic lab=VSS global=false}
N 1850 100 1850 130 {lab=VSS}
N 1850 130 1850 150 {lab=VSS}
C {devices/gnd.sym} 1850 150 0 0 {name=l34 sig_type=std_logic lab=VSS global=false}
N 2000 100 2000 130 {lab=VSS}
N 2000 130 2000 150 {lab=VSS}
C {devices/gnd.sym} 2000 150 0 0 {name=l35 sig_type=std_logic lab=VSS global=false}
N 1640 0 1640 100 {lab=BELOW}
N 1640 100 1660 100 {lab=BELOW}
N 1700 -50 1700 50 {lab=GATED}
N 1700 50 2200 50 {lab=GATED}
N 1700 70 1700 50 {lab=GATED}
N 1850 70 1850 50 {lab=GATED}
N 2000 70 2000 50 {lab=GATED}
N 1790 100 1810 100 {lab=PD}
C {devices/lab_pin.sym} 1790 100 0 0 {name=l36 sig_type=std_logic lab=PD}
N 1940 100 1960 100 {lab=RST}
C {devices/lab_pin.sym} 1940 100 0 0 {name=l37 sig_type=std_logic lab=RST}
T {logic, minimum size} 1720 180 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2040 50 0 0 {name=l38 sig_type=std_logic lab=GATED}
N 2240 -80 2240 -110 {lab=VDD}
N 2240 -110 2240 -130 {lab=VDD}
C {devices/vdd.sym} 2240 -130 0 0 {name=l39 sig_type=std_logic lab=VDD global=false}
N 2240 80 2240 110 {lab=VSS}
N 2240 110 2240 130 {lab=VSS}
C {devices/gnd.sym} 2240 130 0 0 {name=l40 sig_type=std_logic lab=VSS global=false}
N 2200 -80 2200 80 {lab=GATED}
N 2240 -50 2240 50 {lab=HITB}
N 2400 -80 2400 -110 {lab=VDD}
N 2400 -110 2400 -130 {lab=VDD}
C {devices/vdd.sym} 2400 -130 0 0 {name=l41 sig_type=std_logic lab=VDD global=false}
N 2400 80 2400 110 {lab=VSS}
N 2400 110 2400 130 {lab=VSS}
C {devices/gnd.sym} 2400 130 0 0 {name=l42 sig_type=std_logic lab=VSS global=false}
N 2360 -80 2360 80 {lab=HITB}
N 2400 -50 2400 50 {lab=HIT}
N 2240 0 2360 0 {lab=HITB}
C {devices/lab_wire.sym} 2300 0 0 0 {name=l43 sig_type=std_logic lab=HITB}
N 2400 0 2520 0 {lab=HIT}
T {ns edges into flip-flop and route, L=0.75 for leakage} 2250 -220 0 0 0.2 0.2 {}
T {1 ns edges into flip-flop and route} 2250 160 0 0 0.2 0.2 {}
N 540 20 540 50 {lab=TAIL}
N 640 -230 640 -200 {lab=TA}
N 280 -200 280 -170 {lab=TB}
N 130 -60 130 -30 {lab=HYST}
N -320 -60 -280 -60 {lab=MIRROR}
N -280 -60 -280 -50 {lab=MIRROR}
N -210 40 -210 60 {lab=ICMP}
N 1160 0 1160 30 {lab=SECOND}
N 1360 0 1360 30 {lab=ABOVE}
N 1580 0 1580 30 {lab=BELOW}
N 1700 -260 1760 -260 {lab=NOR1}
N 1760 -260 1760 -260 {lab=NOR1}
C {devices/lab_wire.sym} 1730 -260 0 0 {name=l44 sig_type=std_logic lab=NOR1}
N 1700 -140 1760 -140 {lab=NOR2}
N 1760 -140 1760 -140 {lab=NOR2}
C {devices/lab_wire.sym} 1730 -140 0 0 {name=l45 sig_type=std_logic lab=NOR2}
N 2100 50 2100 60 {lab=GATED}
N 2300 0 2300 30 {lab=HITB}
N 1270 -270 1270 -240 {lab=PDB}
T {Comparator with trim inputs and hysteresis} -300 -520 0 0 0.3 0.3 {}
T {TA is the VTHR side of the input pair, so current pulled from TA raises the threshold.} -300 -485 0 0 0.2 0.2 {}
T {Hysteresis current is pulled from TB while ABOVE is high and steered to VDD otherwise.} -300 -460 0 0 0.2 0.2 {}
T {Supply symbols are local (global=false), so VDD and VSS stay pins of the subcircuit.} -300 -435 0 0 0.2 0.2 {}
