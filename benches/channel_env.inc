* Mitpix channel with its detector and pin drive

* global threshold, set once at tt for 0.5 fC and held everywhere
.param vthr_level=0.91410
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
RVTH vthr_src vthr 1k

* detector: pixel, bond and pad, leakage
Cpix in 0 700f
Cpad in 0 200f
Ileak 0 in dc {ileak}

* AC current into IN, against which the benches read the test charge
Icharge 0 in dc 0 ac 0

* trim pins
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

* Spare test capacitor unit, the kit's device alone. The model bench prints
* its value beside the channel's own test capacitance, which the extraction
* makes larger. It draws mismatch ahead of the channel, so the comparator
* block of the trim bench carries the same unit first. Moving it after the
* channel made the operating point of the count bench's noise run fall back
* to a transient one.
Vcal cal_src 0 pwl(0 0 10n 0 110n 1)
xcal cal_src 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4

* the channel
xdut in tp hit vthr vbl trim5 trim4 trim3 trim2 trim1 trim0 pd rst vdd 0 channel
