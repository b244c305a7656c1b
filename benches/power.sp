* Mitpix power: active with test pulses, and in power-down

.param ileak=60p
.param asleep=0
.include $ROOT/benches/common.inc
.include $ROOT/benches/counter.inc

* 1 fC pulses at 100 kHz
VTP tp_src 0 pwl(0 0.1 10u {0.1+0*1e-15/cinj}
+ {10u+tedge} {0.1+1*1e-15/cinj} 20u {0.1+1*1e-15/cinj}
+ {20u+tedge} {0.1+2*1e-15/cinj} 30u {0.1+2*1e-15/cinj}
+ {30u+tedge} {0.1+3*1e-15/cinj} 40u {0.1+3*1e-15/cinj}
+ {40u+tedge} {0.1+4*1e-15/cinj} 50u {0.1+4*1e-15/cinj}
+ {50u+tedge} {0.1+5*1e-15/cinj}))
VPD pd_src 0 {vdd*asleep}
VRST rst_src 0 0

.control
set num_threads=1

* Test capacitance of the channel at this corner: the response at the
* comparator input to TP over that to a current into IN, at 100 kHz. The
* extracted test capacitor is larger than the kit's unit alone.
alter @VTP[acmag] = 1
alter @Icharge[acmag] = 0
ac lin 1 100k 100k
let from_tp = mag(v(xdut.sh2))
set from_tp = "$&from_tp"
alter @VTP[acmag] = 0
alter @Icharge[acmag] = 1
ac lin 1 100k 100k
let cinj_value = $from_tp/mag(v(xdut.sh2))/(2*pi*100k)
let cinj_ff = cinj_value*1e15
print cinj_ff
set cinj_value = "$&cinj_value"
alterparam cinj = $cinj_value
reset

save i(VDD) i(VBLS) i(VTHS) i(VTP) i(VPD) i(VRST) v(vdd) v(vbl_src) v(vthr_src) v(tp_src) v(pd_src) i(VT0) i(VT1) i(VT2) i(VT3) i(VT4) i(VT5) v(trim0_src) v(trim1_src) v(trim2_src) v(trim3_src) v(trim4_src) v(trim5_src)

* active: every source that feeds the channel, over five pulse periods
tran 10n 60u 0 50n
let power = -(v(vdd)*i(VDD) + v(vbl_src)*i(VBLS) + v(vthr_src)*i(VTHS) + v(tp_src)*i(VTP) + v(pd_src)*i(VPD) + v(trim0_src)*i(VT0) + v(trim1_src)*i(VT1) + v(trim2_src)*i(VT2) + v(trim3_src)*i(VT3) + v(trim4_src)*i(VT4) + v(trim5_src)*i(VT5))
meas tran active_w avg power from=10u to=60u
let active_mw = active_w*1000
set active = "$&active_mw"

* power-down: current drawn from every source
alterparam asleep = 1
reset
tran 10n 30u 0 50n
let current = abs(i(VDD)) + abs(i(VBLS)) + abs(i(VTHS)) + abs(i(VTP)) + abs(i(VPD)) + abs(i(VRST)) + abs(i(VT0)) + abs(i(VT1)) + abs(i(VT2)) + abs(i(VT3)) + abs(i(VT4)) + abs(i(VT5))
meas tran pd_a avg current from=15u to=30u
let pd_ua = pd_a*1e6
let active_mw = $active
print active_mw pd_ua
.endc
.end
