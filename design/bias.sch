v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -640 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -420 -600 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} 1280 -370 0 0 {name=p2 lab=PD}
C {devices/iopin.sym} 1500 -250 0 0 {name=p3 lab=ICSA}
C {devices/iopin.sym} -280 -40 0 1 {name=p4 lab=ICAS}
C {devices/iopin.sym} 1660 -250 0 0 {name=p5 lab=ISH1}
C {devices/iopin.sym} 1820 -250 0 0 {name=p6 lab=ISH2}
C {devices/iopin.sym} 1980 -250 0 0 {name=p7 lab=ICMP}
C {devices/iopin.sym} 2140 -250 0 0 {name=p8 lab=IDAC}
C {devices/iopin.sym} 2540 -250 0 0 {name=p9 lab=IAON}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -440 0 1 {name=MPINV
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 -290 0 1 {name=MNINV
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
C {sky130_fd_pr/nfet_01v8.sym} 20 200 0 1 {name=MN1[1:2]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 200 0 0 {name=MN2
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
C {sky130_fd_pr/res_high_po_0p35.sym} 800 290 0 0 {name=R1
W=0.35
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -300 0 1 {name=MP1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -300 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -40 0 0 {name=MSTART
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -90 0 0 {name=MSTPU1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -200 0 0 {name=MSTPU2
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
C {sky130_fd_pr/nfet_01v8.sym} 180 80 0 0 {name=MSTOFF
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
C {sky130_fd_pr/nfet_01v8.sym} 340 80 0 0 {name=MSTPD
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -300 0 1 {name=MPPD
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
C {sky130_fd_pr/nfet_01v8.sym} -180 -130 0 0 {name=MNPD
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -350 0 0 {name=MICSA[1:5]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -350 0 0 {name=MISH1[1:2]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -350 0 0 {name=MISH2[1:2]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -350 0 0 {name=MICMP[1:2]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -350 0 0 {name=MIDAC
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
C {sky130_fd_pr/nfet_01v8.sym} -140 60 0 1 {name=MICAS[1:12]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -350 0 1 {name=MPA1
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
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -120 0 0 {name=RA1
W=0.35
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 -20 0 0 {name=RA2
W=0.35
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 80 0 0 {name=RA3
W=0.35
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 180 0 0 {name=RA4
W=0.35
L=3000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -350 0 0 {name=MIAON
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
C {devices/parax_cap.sym} 1140 -160 0 0 {name=Cw_pg gnd=VSS value=20f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} -60 90 0 0 {name=Cw_ng gnd=VSS value=10f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 740 255 0 0 {name=Cw_ns gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 260 -20 0 0 {name=Cw_st gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 240 -135 0 0 {name=Cw_pu gnd=VSS value=1f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1090 -340 0 0 {name=Cw_pdb gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2400 -260 0 0 {name=Cw_pa gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2280 -60 0 0 {name=Cw_ra1 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2280 40 0 0 {name=Cw_ra2 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 2280 140 0 0 {name=Cw_ra3 gnd=VSS value=2f m=1 lvs_ignore=open}
N 0 -300 0 -330 {lab=VDD}
N 0 -330 0 -350 {lab=VDD}
C {devices/vdd.sym} 0 -350 0 0 {name=l1 sig_type=std_logic lab=VDD global=false}
N 800 -300 800 -330 {lab=VDD}
N 800 -330 800 -350 {lab=VDD}
C {devices/vdd.sym} 800 -350 0 0 {name=l2 sig_type=std_logic lab=VDD global=false}
N 40 -300 760 -300 {lab=pg}
N 800 -230 700 -230 {lab=pg}
N 700 -230 700 -300 {lab=pg}
N 0 200 0 230 {lab=VSS}
N 0 230 0 250 {lab=VSS}
C {devices/gnd.sym} 0 250 0 0 {name=l3 sig_type=std_logic lab=VSS global=false}
N 0 -270 0 170 {lab=ng}
N 40 200 760 200 {lab=ng}
N 0 140 100 140 {lab=ng}
N 100 140 100 200 {lab=ng}
N 800 -270 800 170 {lab=pg}
C {devices/lab_wire.sym} 0 -200 1 0 {name=l4 sig_type=std_logic lab=ng}
C {devices/lab_wire.sym} 800 -120 1 0 {name=l5 sig_type=std_logic lab=pg}
N 800 200 900 200 {lab=VSS}
C {devices/gnd.sym} 900 200 0 0 {name=l6 sig_type=std_logic lab=VSS global=false}
N 800 230 800 260 {lab=ns}
C {devices/lab_wire.sym} 800 245 1 0 {name=l7 sig_type=std_logic lab=ns}
N 800 320 800 340 {lab=VSS}
C {devices/gnd.sym} 800 340 0 0 {name=l8 sig_type=std_logic lab=VSS global=false}
N 780 290 760 290 {lab=VSS}
C {devices/gnd.sym} 760 290 0 0 {name=l9 sig_type=std_logic lab=VSS global=false}
T {mirror unit, 1 uA} -250 -300 0 0 0.2 0.2 {}
T {mirror unit, 1 uA} 840 -360 0 0 0.2 0.2 {}
T {two diode units, K = 1/2,
long L for matching and noise} -250 240 0 0 0.2 0.2 {}
T {same unit in lvt, about 60 mV offset} 840 150 0 0 0.2 0.2 {}
T {56k sets 1 uA per branch} 830 345 0 0 0.2 0.2 {}
N 500 -70 500 -300 {lab=pg}
N 500 -10 500 200 {lab=ng}
N 500 -40 610 -40 {lab=VSS}
C {devices/gnd.sym} 610 -40 0 0 {name=l10 sig_type=std_logic lab=VSS global=false}
T {start-up device,
a few uA while ST is high} 530 -110 0 0 0.2 0.2 {}
N 200 -200 200 -230 {lab=VDD}
N 200 -230 200 -250 {lab=VDD}
C {devices/vdd.sym} 200 -250 0 0 {name=l11 sig_type=std_logic lab=VDD global=false}
N 200 -170 200 -120 {lab=pu}
C {devices/lab_wire.sym} 200 -160 1 0 {name=l12 sig_type=std_logic lab=pu}
N 200 -90 310 -90 {lab=VDD}
C {devices/vdd.sym} 310 -90 0 0 {name=l13 sig_type=std_logic lab=VDD global=false}
N 160 -200 160 -90 {lab=PD}
N 160 -145 120 -145 {lab=PD}
C {devices/lab_pin.sym} 120 -145 0 0 {name=l14 sig_type=std_logic lab=PD}
T {weak pull-up, about 0.6 uA in two halves} 230 -250 0 0 0.2 0.2 {}
N 200 -60 200 -40 {lab=st}
N 200 -40 460 -40 {lab=st}
C {devices/lab_wire.sym} 300 -40 0 0 {name=l15 sig_type=std_logic lab=st}
N 200 80 200 110 {lab=VSS}
N 200 110 200 130 {lab=VSS}
C {devices/gnd.sym} 200 130 0 0 {name=l16 sig_type=std_logic lab=VSS global=false}
N 360 80 360 110 {lab=VSS}
N 360 110 360 130 {lab=VSS}
C {devices/gnd.sym} 360 130 0 0 {name=l17 sig_type=std_logic lab=VSS global=false}
N 200 -40 200 50 {lab=st}
N 200 20 360 20 {lab=st}
N 360 20 360 50 {lab=st}
N 0 80 160 80 {lab=ng}
N 320 80 300 80 {lab=PD}
C {devices/lab_pin.sym} 300 80 0 0 {name=l18 sig_type=std_logic lab=PD}
T {overpowers the pull-up once NG is up} 60 160 0 0 0.2 0.2 {}
T {holds the start-up off in power-down} 380 160 0 0 0.2 0.2 {}
N -160 -130 -160 -100 {lab=VSS}
N -160 -100 -160 -80 {lab=VSS}
C {devices/gnd.sym} -160 -80 0 0 {name=l19 sig_type=std_logic lab=VSS global=false}
N -160 -160 0 -160 {lab=ng}
N -200 -130 -240 -130 {lab=PD}
C {devices/lab_pin.sym} -240 -130 0 0 {name=l20 sig_type=std_logic lab=PD}
T {parks NG at VSS} -330 -200 0 0 0.2 0.2 {}
N 1000 -300 1000 -330 {lab=VDD}
N 1000 -330 1000 -350 {lab=VDD}
C {devices/vdd.sym} 1000 -350 0 0 {name=l21 sig_type=std_logic lab=VDD global=false}
N 1000 -270 1000 -200 {lab=pg}
T {parks PG at VDD} 1040 -250 0 0 0.2 0.2 {}
N 1160 -440 1160 -470 {lab=VDD}
N 1160 -470 1160 -490 {lab=VDD}
C {devices/vdd.sym} 1160 -490 0 0 {name=l22 sig_type=std_logic lab=VDD global=false}
N 1160 -290 1160 -260 {lab=VSS}
N 1160 -260 1160 -240 {lab=VSS}
C {devices/gnd.sym} 1160 -240 0 0 {name=l23 sig_type=std_logic lab=VSS global=false}
N 1160 -410 1160 -320 {lab=pdb}
N 1200 -440 1200 -290 {lab=PD}
N 1160 -370 1060 -370 {lab=pdb}
N 1060 -370 1060 -300 {lab=pdb}
N 1060 -300 1040 -300 {lab=pdb}
C {devices/lab_wire.sym} 1110 -370 0 0 {name=l24 sig_type=std_logic lab=pdb}
N 1200 -370 1280 -370 {lab=PD}
T {long L cuts leakage while PD is high} 1220 -490 0 0 0.2 0.2 {}
T {minimum width, speed not needed} 1220 -280 0 0 0.2 0.2 {}
N -160 60 -160 90 {lab=VSS}
N -160 90 -160 110 {lab=VSS}
C {devices/gnd.sym} -160 110 0 0 {name=l25 sig_type=std_logic lab=VSS global=false}
N -120 60 0 60 {lab=ng}
N -160 30 -160 -40 {lab=ICAS}
N -160 -40 -280 -40 {lab=ICAS}
T {copies of the MN1 unit, 0.5 uA each} -330 150 0 0 0.2 0.2 {}
N 800 -200 1420 -200 {lab=pg}
N 1500 -350 1500 -380 {lab=VDD}
N 1500 -380 1500 -400 {lab=VDD}
C {devices/vdd.sym} 1500 -400 0 0 {name=l26 sig_type=std_logic lab=VDD global=false}
N 1500 -320 1500 -250 {lab=ICSA}
N 1440 -200 1440 -350 {lab=pg}
N 1440 -350 1460 -350 {lab=pg}
T {unit of 1 uA, five for ICSA} 1470 -470 0 0 0.2 0.2 {}
N 1660 -350 1660 -380 {lab=VDD}
N 1660 -380 1660 -400 {lab=VDD}
C {devices/vdd.sym} 1660 -400 0 0 {name=l27 sig_type=std_logic lab=VDD global=false}
N 1660 -320 1660 -250 {lab=ISH1}
N 1600 -200 1600 -350 {lab=pg}
N 1600 -350 1620 -350 {lab=pg}
T {two units for ISH1} 1630 -470 0 0 0.2 0.2 {}
N 1820 -350 1820 -380 {lab=VDD}
N 1820 -380 1820 -400 {lab=VDD}
C {devices/vdd.sym} 1820 -400 0 0 {name=l28 sig_type=std_logic lab=VDD global=false}
N 1820 -320 1820 -250 {lab=ISH2}
N 1760 -200 1760 -350 {lab=pg}
N 1760 -350 1780 -350 {lab=pg}
T {two units for ISH2} 1790 -470 0 0 0.2 0.2 {}
N 1980 -350 1980 -380 {lab=VDD}
N 1980 -380 1980 -400 {lab=VDD}
C {devices/vdd.sym} 1980 -400 0 0 {name=l29 sig_type=std_logic lab=VDD global=false}
N 1980 -320 1980 -250 {lab=ICMP}
N 1920 -200 1920 -350 {lab=pg}
N 1920 -350 1940 -350 {lab=pg}
T {two units for ICMP} 1950 -470 0 0 0.2 0.2 {}
N 2140 -350 2140 -380 {lab=VDD}
N 2140 -380 2140 -400 {lab=VDD}
C {devices/vdd.sym} 2140 -400 0 0 {name=l30 sig_type=std_logic lab=VDD global=false}
N 2140 -320 2140 -250 {lab=IDAC}
N 2080 -200 2080 -350 {lab=pg}
N 2080 -350 2100 -350 {lab=pg}
T {one unit} 2110 -470 0 0 0.2 0.2 {}
N 1420 -200 2080 -200 {lab=pg}
T {long run to every output mirror} 1190 -165 0 0 0.2 0.2 {}
N 2340 -350 2340 -380 {lab=VDD}
N 2340 -380 2340 -400 {lab=VDD}
C {devices/vdd.sym} 2340 -400 0 0 {name=l31 sig_type=std_logic lab=VDD global=false}
N 2540 -350 2540 -380 {lab=VDD}
N 2540 -380 2540 -400 {lab=VDD}
C {devices/vdd.sym} 2540 -400 0 0 {name=l32 sig_type=std_logic lab=VDD global=false}
N 2380 -350 2500 -350 {lab=pa}
N 2340 -290 2440 -290 {lab=pa}
N 2440 -290 2440 -350 {lab=pa}
N 2540 -320 2540 -250 {lab=IAON}
T {diode at 0.1 uA, long L for output match} 2200 -480 0 0 0.2 0.2 {}
T {copy of MPA1, 0.1 uA} 2480 -450 0 0 0.2 0.2 {}
N 2340 -320 2340 -150 {lab=pa}
N 2320 -120 2300 -120 {lab=VSS}
C {devices/gnd.sym} 2300 -120 0 0 {name=l33 sig_type=std_logic lab=VSS global=false}
N 2340 -90 2340 -50 {lab=ra1}
N 2320 -20 2300 -20 {lab=VSS}
C {devices/gnd.sym} 2300 -20 0 0 {name=l34 sig_type=std_logic lab=VSS global=false}
C {devices/lab_wire.sym} 2340 -60 1 0 {name=l35 sig_type=std_logic lab=ra1}
N 2340 -70 2280 -70 {lab=ra1}
N 2280 -70 2280 -70 {lab=ra1}
N 2340 10 2340 50 {lab=ra2}
N 2320 80 2300 80 {lab=VSS}
C {devices/gnd.sym} 2300 80 0 0 {name=l36 sig_type=std_logic lab=VSS global=false}
C {devices/lab_wire.sym} 2340 40 1 0 {name=l37 sig_type=std_logic lab=ra2}
N 2340 30 2280 30 {lab=ra2}
N 2280 30 2280 30 {lab=ra2}
N 2340 110 2340 150 {lab=ra3}
N 2320 180 2300 180 {lab=VSS}
C {devices/gnd.sym} 2300 180 0 0 {name=l38 sig_type=std_logic lab=VSS global=false}
C {devices/lab_wire.sym} 2340 140 1 0 {name=l39 sig_type=std_logic lab=ra3}
N 2340 130 2280 130 {lab=ra3}
N 2280 130 2280 130 {lab=ra3}
C {devices/lab_wire.sym} 2340 -200 1 0 {name=l40 sig_type=std_logic lab=pa}
N 2340 210 2340 240 {lab=VSS}
C {devices/gnd.sym} 2340 240 0 0 {name=l41 sig_type=std_logic lab=VSS global=false}
T {RA, four segments, 11M in all} 2370 225 0 0 0.2 0.2 {}
N 1140 -200 1140 -170 {lab=pg}
N -60 60 -60 80 {lab=ng}
T {6 uA to the cascode bias} -150 132 0 0 0.2 0.2 {}
N 800 245 740 245 {lab=ns}
N 740 245 740 245 {lab=ns}
N 260 -40 260 -30 {lab=st}
N 200 -145 240 -145 {lab=pu}
N 240 -145 240 -145 {lab=pu}
N 1090 -370 1090 -350 {lab=pdb}
N 2400 -290 2400 -270 {lab=pa}
T {Bias reference and mirrors} -300 -640 0 0 0.3 0.3 {}
T {Core: MN2 is an lvt unit against two standard diode units, so the current is set by the threshold offset and the PTAT term across R1. The mix holds the current within a few percent over the corners, where a plain beta multiplier drifts by 25 percent.} -300 -605 0 0 0.2 0.2 {}
T {Start-up: XMSTART injects from PG into NG until NG turns XMSTOFF on. Without it the core stays off after PD falls.} -300 -580 0 0 0.2 0.2 {}
T {Always-on: the RA chain feeds MPA1 from VDD and needs no start-up. IAON tracks VDD and the resistor corner (about 70 to 130 nA).} -300 -555 0 0 0.2 0.2 {}
T {Supply symbols are local (global=false), so VDD and VSS stay pins of the subcircuit.} -300 -530 0 0 0.2 0.2 {}
