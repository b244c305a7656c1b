v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 30 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=SUM}
C {devices/iopin.sym} -400 90 0 0 {name=p3 lab=VBL}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -400 150 0 0 {name=p5 lab=ISH1}
T {Shaper 1, CR stage} -400 240 0 0 0.3 0.3 {}
T {Rs is split into ten segments so that the body capacitance of the resistor is distributed as in layout.} -400 265 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, 2 uA unit} 260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MT1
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
C {devices/lab_pin.sym} 180 160 0 0 {name=l6 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 220 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail, 3 units for 6 uA} 260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MT2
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
C {devices/lab_pin.sym} 180 320 0 0 {name=l10 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 220 350 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 320 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail unit} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MT3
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
C {devices/lab_pin.sym} 220 450 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 480 0 0 {name=l14 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 220 510 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {tail unit} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=M1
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
C {devices/lab_pin.sym} 220 610 0 1 {name=l17 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 180 640 0 0 {name=l18 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 220 670 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 640 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {40 um2 for 0.54 mV offset and low flicker} 260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M2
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
C {devices/lab_pin.sym} 220 770 0 1 {name=l21 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l22 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 220 830 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matches XM1} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 960 0 0 {name=M3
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
C {devices/lab_pin.sym} 220 990 0 1 {name=l25 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 180 960 0 0 {name=l26 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 220 930 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 960 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {20 um2, long L keeps its gm and offset share low} 260 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1120 0 0 {name=M4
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
C {devices/lab_pin.sym} 220 1150 0 1 {name=l29 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l30 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 220 1090 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {matches XM3} 260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 640 30 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 0 0 0 {name=l34 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {same Vsg as XM3 at 6 uA, no systematic offset} 680 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 160 0 0 {name=MS1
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
C {devices/lab_pin.sym} 640 130 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 160 0 0 {name=l38 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 640 190 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 160 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {output sink, 3 units for 6 uA} 680 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=MS2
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
C {devices/lab_pin.sym} 640 290 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 320 0 0 {name=l42 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 640 350 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {output sink unit} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=MS3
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
C {devices/lab_pin.sym} 640 450 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 480 0 0 {name=l46 sig_type=std_logic lab=ISH1}
C {devices/lab_pin.sym} 640 510 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {output sink unit} 680 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 640 0 0 {name=RZ
W=0.35
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 610 0 0 {name=l49 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 620 670 0 0 {name=l50 sig_type=std_logic lab=NZ}
C {devices/lab_pin.sym} 600 640 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {50 k, above 1/gm of XM6, zero in the left half plane} 650 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 800 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l52 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 830 0 0 {name=l53 sig_type=std_logic lab=NZ}
T {0.2 pF, loop crossing near 8 MHz} 650 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 960 0 0 {name=CS model=cap_mim_m3_1 W=10.2 L=10.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 0 {name=l54 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 990 0 0 {name=l55 sig_type=std_logic lab=SUM}
T {Cs 214 fF, 94 mV per 20 fC after the Rs body loss} 650 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 1120 0 0 {name=RS1
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l56 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l57 sig_type=std_logic lab=RS1}
C {devices/lab_pin.sym} 600 1120 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {Rs, 10 x 234 k = 2.34 M for tau1 0.5 us} 650 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 0 0 0 {name=RS2
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l59 sig_type=std_logic lab=RS1}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l60 sig_type=std_logic lab=RS2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {Rs segment} 1070 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 160 0 0 {name=RS3
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l62 sig_type=std_logic lab=RS2}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l63 sig_type=std_logic lab=RS3}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {Rs segment} 1070 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 320 0 0 {name=RS4
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l65 sig_type=std_logic lab=RS3}
C {devices/lab_pin.sym} 1040 350 0 0 {name=l66 sig_type=std_logic lab=RS4}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {Rs segment} 1070 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 480 0 0 {name=RS5
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l68 sig_type=std_logic lab=RS4}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l69 sig_type=std_logic lab=RS5}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {Rs segment} 1070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 640 0 0 {name=RS6
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 610 0 0 {name=l71 sig_type=std_logic lab=RS5}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l72 sig_type=std_logic lab=RS6}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {Rs segment} 1070 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 800 0 0 {name=RS7
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l74 sig_type=std_logic lab=RS6}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l75 sig_type=std_logic lab=RS7}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {Rs segment} 1070 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 960 0 0 {name=RS8
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 930 0 0 {name=l77 sig_type=std_logic lab=RS7}
C {devices/lab_pin.sym} 1040 990 0 0 {name=l78 sig_type=std_logic lab=RS8}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {Rs segment} 1070 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1120 0 0 {name=RS9
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1090 0 0 {name=l80 sig_type=std_logic lab=RS8}
C {devices/lab_pin.sym} 1040 1150 0 0 {name=l81 sig_type=std_logic lab=RS9}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {Rs segment} 1070 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 0 0 0 {name=RS10
W=0.35
L=233
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l83 sig_type=std_logic lab=RS9}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l84 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {Rs segment} 1490 -40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1460 160 0 0 {name=Cw_SUM gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1460 150 0 0 {name=l86 sig_type=std_logic lab=SUM}
C {devices/parax_cap.sym} 1460 320 0 0 {name=Cw_OUT gnd=VSS value=10f m=1}
C {devices/lab_pin.sym} 1460 310 0 0 {name=l87 sig_type=std_logic lab=OUT}
C {devices/parax_cap.sym} 1460 480 0 0 {name=Cw_N1 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1460 470 0 0 {name=l88 sig_type=std_logic lab=N1}
C {devices/parax_cap.sym} 1460 640 0 0 {name=Cw_NZ gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l89 sig_type=std_logic lab=NZ}
C {devices/parax_cap.sym} 1460 800 0 0 {name=Cw_DIODE gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1460 790 0 0 {name=l90 sig_type=std_logic lab=DIODE}
C {devices/parax_cap.sym} 1460 960 0 0 {name=Cw_TAIL gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1460 950 0 0 {name=l91 sig_type=std_logic lab=TAIL}
C {devices/parax_cap.sym} 1460 1120 0 0 {name=Cw_ISH1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1460 1110 0 0 {name=l92 sig_type=std_logic lab=ISH1}
C {devices/parax_cap.sym} 1880 0 0 0 {name=Cw_VBL gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1880 -10 0 0 {name=l93 sig_type=std_logic lab=VBL}
