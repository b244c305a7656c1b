v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -80 -800 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -80 -760 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=SUM}
C {devices/iopin.sym} 680 0 0 0 {name=p3 lab=VBL}
C {devices/iopin.sym} 1300 20 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 760 120 0 0 {name=p5 lab=ISH1}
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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 1 {name=M2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -220 0 1 {name=M3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -220 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 180 0 0 {name=MS[1:3]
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
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -120 0 0 {name=RZ
W=0.35
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -120 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -620 1 0 {name=CS model=cap_mim_m3_1 W=10.2 L=10.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 -440 1 1 {name=RS1
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -440 1 1 {name=RS2
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 -440 1 1 {name=RS3
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 850 -440 1 1 {name=RS4
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 -440 1 1 {name=RS5
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 -440 1 1 {name=RS6
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 550 -440 1 1 {name=RS7
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -440 1 1 {name=RS8
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 350 -440 1 1 {name=RS9
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 -440 1 1 {name=RS10
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/parax_cap.sym} 60 40 0 0 {name=Cw_SUM gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 1140 60 0 0 {name=Cw_OUT gnd=VSS value=10f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 610 -60 0 0 {name=Cw_N1 gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 760 -20 0 0 {name=Cw_NZ gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 380 -70 0 0 {name=Cw_DIODE gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 360 100 0 0 {name=Cw_TAIL gnd=VSS value=3f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 860 220 0 0 {name=Cw_ISH1 gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/parax_cap.sym} 650 40 0 0 {name=Cw_VBL gnd=VSS value=3f m=1 lvs_ignore=open}
N 320 0 430 0 {lab=VSS}
N 430 0 540 0 {lab=VSS}
C {devices/gnd.sym} 430 0 0 0 {name=l1 sig_type=std_logic lab=VSS global=false}
N 320 30 320 60 {lab=TAIL}
N 320 60 430 60 {lab=TAIL}
N 430 60 540 60 {lab=TAIL}
N 540 60 540 30 {lab=TAIL}
C {devices/lab_wire.sym} 380 60 0 0 {name=l2 sig_type=std_logic lab=TAIL}
N 430 60 430 150 {lab=TAIL}
N 580 0 680 0 {lab=VBL}
T {40 um2 for 0.54 mV offset and low flicker} 105 70 0 0 0.2 0.2 {}
T {matches XM1} 560 70 0 0 0.2 0.2 {}
N 320 -220 320 -250 {lab=VDD}
N 320 -250 320 -270 {lab=VDD}
C {devices/vdd.sym} 320 -270 0 0 {name=l3 sig_type=std_logic lab=VDD global=false}
N 540 -220 540 -250 {lab=VDD}
N 540 -250 540 -270 {lab=VDD}
C {devices/vdd.sym} 540 -270 0 0 {name=l4 sig_type=std_logic lab=VDD global=false}
N 360 -220 430 -220 {lab=DIODE}
N 430 -220 500 -220 {lab=DIODE}
N 320 -190 320 -30 {lab=DIODE}
N 320 -120 430 -120 {lab=DIODE}
N 430 -120 430 -220 {lab=DIODE}
C {devices/lab_wire.sym} 380 -120 0 0 {name=l5 sig_type=std_logic lab=DIODE}
N 540 -190 540 -30 {lab=N1}
T {20 um2, long L keeps its gm and offset share low} 150 -320 0 0 0.2 0.2 {}
T {matches XM3} 580 -320 0 0 0.2 0.2 {}
N 430 180 430 210 {lab=VSS}
N 430 210 430 230 {lab=VSS}
C {devices/gnd.sym} 430 230 0 0 {name=l6 sig_type=std_logic lab=VSS global=false}
N 620 180 620 210 {lab=VSS}
N 620 210 620 230 {lab=VSS}
C {devices/gnd.sym} 620 230 0 0 {name=l7 sig_type=std_logic lab=VSS global=false}
N 470 180 580 180 {lab=ISH1}
N 530 180 530 120 {lab=ISH1}
N 530 120 620 120 {lab=ISH1}
N 620 150 620 120 {lab=ISH1}
N 620 120 680 120 {lab=ISH1}
N 680 120 680 180 {lab=ISH1}
N 680 120 760 120 {lab=ISH1}
T {tail, 3 units for 6 uA} 250 215 0 0 0.2 0.2 {}
T {bias diode, 2 uA unit} 700 200 0 0 0.2 0.2 {}
N 1040 -250 1040 -280 {lab=VDD}
N 1040 -280 1040 -300 {lab=VDD}
C {devices/vdd.sym} 1040 -300 0 0 {name=l8 sig_type=std_logic lab=VDD global=false}
N 1040 180 1040 210 {lab=VSS}
N 1040 210 1040 230 {lab=VSS}
C {devices/gnd.sym} 1040 230 0 0 {name=l9 sig_type=std_logic lab=VSS global=false}
N 680 180 1000 180 {lab=ISH1}
N 1040 -220 1040 150 {lab=OUT}
T {same Vsg as XM3 at 6 uA, no systematic offset} 1080 -300 0 0 0.2 0.2 {}
T {output sink, 3 units for 6 uA} 1080 215 0 0 0.2 0.2 {}
N 540 -100 640 -100 {lab=N1}
N 640 -100 640 -250 {lab=N1}
N 640 -250 1000 -250 {lab=N1}
C {devices/lab_wire.sym} 600 -100 0 0 {name=l10 sig_type=std_logic lab=N1}
N 640 -180 700 -180 {lab=N1}
N 700 -180 700 -150 {lab=N1}
N 680 -120 660 -120 {lab=VSS}
C {devices/gnd.sym} 660 -120 0 0 {name=l11 sig_type=std_logic lab=VSS global=false}
N 700 -90 700 -60 {lab=NZ}
N 700 -60 920 -60 {lab=NZ}
N 920 -60 920 -90 {lab=NZ}
C {devices/lab_wire.sym} 850 -60 0 0 {name=l12 sig_type=std_logic lab=NZ}
N 920 -150 920 -180 {lab=OUT}
N 920 -180 1040 -180 {lab=OUT}
T {50 k, above 1/gm of XM6, zero in the left half plane} 660 -230 0 0 0.2 0.2 {}
T {0.2 pF, loop crossing near 8 MHz} 880 -40 0 0 0.2 0.2 {}
N 1040 20 1300 20 {lab=OUT}
N 1220 20 1220 -620 {lab=OUT}
N 120 -620 630 -620 {lab=SUM}
N 690 -620 1220 -620 {lab=OUT}
T {Cs 214 fF, 94 mV per 20 fC after the Rs body loss} 700 -660 0 0 0.2 0.2 {}
N 1220 -440 1180 -440 {lab=OUT}
N 1120 -440 1080 -440 {lab=RS1}
C {devices/lab_wire.sym} 1100 -440 0 0 {name=l13 sig_type=std_logic lab=RS1}
N 1020 -440 980 -440 {lab=RS2}
C {devices/lab_wire.sym} 1000 -440 0 0 {name=l14 sig_type=std_logic lab=RS2}
N 920 -440 880 -440 {lab=RS3}
C {devices/lab_wire.sym} 900 -440 0 0 {name=l15 sig_type=std_logic lab=RS3}
N 820 -440 780 -440 {lab=RS4}
C {devices/lab_wire.sym} 800 -440 0 0 {name=l16 sig_type=std_logic lab=RS4}
N 720 -440 680 -440 {lab=RS5}
C {devices/lab_wire.sym} 700 -440 0 0 {name=l17 sig_type=std_logic lab=RS5}
N 620 -440 580 -440 {lab=RS6}
C {devices/lab_wire.sym} 600 -440 0 0 {name=l18 sig_type=std_logic lab=RS6}
N 520 -440 480 -440 {lab=RS7}
C {devices/lab_wire.sym} 500 -440 0 0 {name=l19 sig_type=std_logic lab=RS7}
N 420 -440 380 -440 {lab=RS8}
C {devices/lab_wire.sym} 400 -440 0 0 {name=l20 sig_type=std_logic lab=RS8}
N 320 -440 280 -440 {lab=RS9}
C {devices/lab_wire.sym} 300 -440 0 0 {name=l21 sig_type=std_logic lab=RS9}
N 220 -440 120 -440 {lab=SUM}
N 1150 -420 250 -420 {lab=VSS}
C {devices/gnd.sym} 250 -420 0 0 {name=l22 sig_type=std_logic lab=VSS global=false}
T {Rs, 10 x 234 k = 2.34 M for tau1 0.5 us, split so that its body capacitance is distributed as in layout} 200 -390 0 0 0.2 0.2 {}
N 280 0 120 0 {lab=SUM}
N 0 0 120 0 {lab=SUM}
N 120 0 120 -440 {lab=SUM}
N 120 -440 120 -620 {lab=SUM}
N 60 0 60 30 {lab=SUM}
N 360 60 360 90 {lab=TAIL}
N 380 -120 380 -80 {lab=DIODE}
N 610 -100 610 -70 {lab=N1}
N 760 -60 760 -30 {lab=NZ}
N 1140 20 1140 50 {lab=OUT}
N 860 180 860 210 {lab=ISH1}
N 650 0 650 30 {lab=VBL}
T {Shaper 1, CR stage} 0 -790 0 0 0.3 0.3 {}
T {Supply symbols are local (global=false), so VDD and VSS stay pins of the subcircuit.} 0 -755 0 0 0.2 0.2 {}
