* Mitpix bench environment

* channel
.include $ROOT/design/core.spice
.include $ROOT/design/channel.spice

* global threshold, set once at tt for 0.5 fC and held everywhere
.param vthr_level=0.9144
.param vbl_level=0.9

* test capacitance, the typical value until a bench measures its own corner
.param cinj=25.2f

* pin drive
.param rpin=1k
.param tedge=5n
.param code=32
.param supply_start=1
.param supply_ramp=1n

* supply and references through their source impedance
VDD vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
VBLS vbl_src 0 {vbl_level}
RVBL vbl_src vbl 1k
VTHS vthr_src 0 {vthr_level}
RVTH vthr_src vthr 1k

* detector: pixel, bond and pad, leakage
Cpix in 0 700f
Cpad in 0 200f
Ileak 0 in dc {ileak}

* trim code held on pins
VT5 trim5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
VT4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 trim0_src 0 {vdd*(code-2*floor(code/2))}
RT5 trim5_src trim5 {rpin}
RT4 trim4_src trim4 {rpin}
RT3 trim3_src trim3 {rpin}
RT2 trim2_src trim2 {rpin}
RT1 trim1_src trim1 {rpin}
RT0 trim0_src trim0 {rpin}

* test pulse, power-down and reset drivers
RTP tp_src tp 50
RPD pd_src pd {rpin}
RRST rst_src rst {rpin}

* Spare test capacitor unit. A charge bench reads its charge from i(Vcal)
* and sets cinj to it. The 100 ns ramp keeps the integration error below
* 0.01 %, where a 1 ns step reads 0.45 % high.
Vcal cal_src 0 pwl(0 0 10n 0 110n 1)
xcal cal_src 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4

* the channel
xdut in tp hit vthr vbl trim5 trim4 trim3 trim2 trim1 trim0 pd rst vdd 0 channel
