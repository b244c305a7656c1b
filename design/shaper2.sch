v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -420 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 -380 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} -340 0 0 1 {name=p2 lab=IN}
C {devices/iopin.sym} 1640 0 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 760 120 0 0 {name=p4 lab=ISH2}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 0 {name=MB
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
C {sky130_fd_pr/nfet_01v8.sym} 450 180 0 1 {name=MT[1:3]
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
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 1 {name=M1
L=2
W=20
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=2
W=20
nf=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -220 0 0 {name=M3
L=4
W=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -220 0 1 {name=M4
L=4
W=5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -250 0 0 {name=M6
L=1
W=1.35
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 180 0 0 {name=MS[1:2]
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
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -140 0 0 {name=RZ
W=0.35
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -140 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -240 0 3 0 {name=R1A
W=0.35
L=57
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 0 3 0 {name=R1B
W=0.35
L=57
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 60 0 0 {name=C1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 0 3 0 {name=R2A
W=0.35
L=57
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 0 3 0 {name=R2B
W=0.35
L=57
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 60 0 0 {name=C2 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/parax_cap.sym} 1570 40 0 0 {name=Cw_OUT gnd=VSS value=10f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 880 40 0 0 {name=Cw_BUF gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 190 40 0 0 {name=Cw_MID gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} -180 40 0 0 {name=Cw_R1 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1220 40 0 0 {name=Cw_R2 gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 600 -40 0 0 {name=Cw_N1 gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 760 -50 0 0 {name=Cw_NZ gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 470 -180 0 0 {name=Cw_DIODE gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 360 100 0 0 {name=Cw_TAIL gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 860 220 0 0 {name=Cw_ISH2 gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} -290 40 0 0 {name=Cw_IN gnd=VSS value=5f m=1 lvs_ignore=open}
N -340 0 -270 0 {lab=IN}
N -210 0 -130 0 {lab=R1}
C {devices/lab_wire.sym} -180 0 0 0 {name=l1 sig_type=std_logic lab=R1}
C {devices/gnd.sym} -240 20 0 0 {name=l2 sig_type=std_logic lab=VSS global=false}
C {devices/gnd.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=VSS global=false}
N -70 0 40 0 {lab=MID}
C {devices/lab_wire.sym} 0 0 0 0 {name=l4 sig_type=std_logic lab=MID}
N 40 0 40 30 {lab=MID}
C {devices/gnd.sym} 40 90 0 0 {name=l5 sig_type=std_logic lab=VSS global=false}
T {first pole, 2 x 58 k = 116 k} -300 90 0 0 0.2 0.2 {}
T {4.1 pF for tau2 0.5 us and low kT/C noise} 0 125 0 0 0.2 0.2 {}
N 40 0 280 0 {lab=MID}
N 320 0 430 0 {lab=VSS}
N 430 0 540 0 {lab=VSS}
C {devices/gnd.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=VSS global=false}
N 320 30 320 60 {lab=TAIL}
N 320 60 430 60 {lab=TAIL}
N 430 60 540 60 {lab=TAIL}
N 540 60 540 30 {lab=TAIL}
C {devices/lab_wire.sym} 380 60 0 0 {name=l7 sig_type=std_logic lab=TAIL}
N 430 60 430 150 {lab=TAIL}
T {matches XM1} 150 70 0 0 0.2 0.2 {}
T {40 um2 for 0.54 mV offset and low flicker} 560 70 0 0 0.2 0.2 {}
N 320 -220 320 -250 {lab=VDD}
N 320 -250 320 -270 {lab=VDD}
C {devices/vdd.sym} 320 -270 0 0 {name=l8 sig_type=std_logic lab=VDD global=false}
N 540 -220 540 -250 {lab=VDD}
N 540 -250 540 -270 {lab=VDD}
C {devices/vdd.sym} 540 -270 0 0 {name=l9 sig_type=std_logic lab=VDD global=false}
N 360 -220 430 -220 {lab=DIODE}
N 430 -220 500 -220 {lab=DIODE}
N 540 -190 540 -30 {lab=DIODE}
N 540 -120 430 -120 {lab=DIODE}
N 430 -120 430 -220 {lab=DIODE}
C {devices/lab_wire.sym} 480 -120 0 0 {name=l10 sig_type=std_logic lab=DIODE}
N 320 -190 320 -30 {lab=N1}
T {matches XM3} 100 -320 0 0 0.2 0.2 {}
T {20 um2, long L keeps its gm and offset share low} 480 -320 0 0 0.2 0.2 {}
N 430 180 430 210 {lab=VSS}
N 430 210 430 230 {lab=VSS}
C {devices/gnd.sym} 430 230 0 0 {name=l11 sig_type=std_logic lab=VSS global=false}
N 620 180 620 210 {lab=VSS}
N 620 210 620 230 {lab=VSS}
C {devices/gnd.sym} 620 230 0 0 {name=l12 sig_type=std_logic lab=VSS global=false}
N 470 180 580 180 {lab=ISH2}
N 530 180 530 120 {lab=ISH2}
N 530 120 620 120 {lab=ISH2}
N 620 150 620 120 {lab=ISH2}
N 620 120 680 120 {lab=ISH2}
N 680 120 680 180 {lab=ISH2}
N 680 120 760 120 {lab=ISH2}
T {tail, 3 units for 6 uA, sets buffer noise} 160 215 0 0 0.2 0.2 {}
T {bias diode, 2 uA unit} 700 200 0 0 0.2 0.2 {}
N 1040 -250 1040 -280 {lab=VDD}
N 1040 -280 1040 -300 {lab=VDD}
C {devices/vdd.sym} 1040 -300 0 0 {name=l13 sig_type=std_logic lab=VDD global=false}
N 1040 180 1040 210 {lab=VSS}
N 1040 210 1040 230 {lab=VSS}
C {devices/gnd.sym} 1040 230 0 0 {name=l14 sig_type=std_logic lab=VSS global=false}
N 680 180 1000 180 {lab=ISH2}
N 1040 -220 1040 150 {lab=BUF}
T {same Vsg as XM3 at 4 uA, no systematic offset} 1080 -300 0 0 0.2 0.2 {}
T {output sink, 2 units for 4 uA} 1080 215 0 0 0.2 0.2 {}
N 320 -80 640 -80 {lab=N1}
C {devices/lab_wire.sym} 380 -80 0 0 {name=l15 sig_type=std_logic lab=N1}
N 640 -80 640 -250 {lab=N1}
N 640 -250 1000 -250 {lab=N1}
N 640 -200 700 -200 {lab=N1}
N 700 -200 700 -170 {lab=N1}
N 680 -140 660 -140 {lab=VSS}
C {devices/gnd.sym} 660 -140 0 0 {name=l16 sig_type=std_logic lab=VSS global=false}
N 700 -110 700 -90 {lab=NZ}
N 700 -90 920 -90 {lab=NZ}
N 920 -90 920 -110 {lab=NZ}
C {devices/lab_wire.sym} 850 -90 0 0 {name=l17 sig_type=std_logic lab=NZ}
N 920 -170 920 -200 {lab=BUF}
N 920 -200 1040 -200 {lab=BUF}
T {50 k, above 1/gm of XM6, zero in the left half plane} 660 -235 0 0 0.2 0.2 {}
T {1 pF, loop crossing near 7 MHz} 880 -40 0 0 0.2 0.2 {}
N 580 0 1040 0 {lab=BUF}
C {devices/lab_wire.sym} 760 0 0 0 {name=l18 sig_type=std_logic lab=BUF}
N 1040 0 1110 0 {lab=BUF}
N 1170 0 1250 0 {lab=R2}
C {devices/lab_wire.sym} 1200 0 0 0 {name=l19 sig_type=std_logic lab=R2}
C {devices/gnd.sym} 1140 20 0 0 {name=l20 sig_type=std_logic lab=VSS global=false}
C {devices/gnd.sym} 1280 20 0 0 {name=l21 sig_type=std_logic lab=VSS global=false}
N 1310 0 1640 0 {lab=OUT}
N 1420 0 1420 30 {lab=OUT}
C {devices/gnd.sym} 1420 90 0 0 {name=l22 sig_type=std_logic lab=VSS global=false}
T {second pole, equal to the first} 1100 90 0 0 0.2 0.2 {}
T {equal to XC1} 1380 125 0 0 0.2 0.2 {}
N -290 0 -290 30 {lab=IN}
N -180 0 -180 30 {lab=R1}
N 190 0 190 30 {lab=MID}
N 360 60 360 90 {lab=TAIL}
N 470 -220 470 -190 {lab=DIODE}
N 600 -80 600 -50 {lab=N1}
N 760 -90 760 -60 {lab=NZ}
N 880 0 880 30 {lab=BUF}
N 1220 0 1220 30 {lab=R2}
N 1570 0 1570 30 {lab=OUT}
N 860 180 860 210 {lab=ISH2}
T {Shaper 2, RC-RC low-pass} -200 -410 0 0 0.3 0.3 {}
T {The poles are built as buffered RC-RC rather than Sallen-Key, because the buffer noise then passes R2 C2 instead of reaching the comparator unfiltered.} -200 -375 0 0 0.2 0.2 {}
T {Supply symbols are local (global=false), so VDD and VSS stay pins of the subcircuit.} -200 -350 0 0 0.2 0.2 {}
