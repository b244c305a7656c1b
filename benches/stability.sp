* Mitpix stability: loop gains of the charge amplifier and the two shaper stages

.param ileak=60p
.param drive=1
.param reset_level=0
.param r_csa=1e15
.param r_sh1=1e15
.include $ROOT/benches/common.inc

* keep the channel of the environment quiet in AC
.param ileak_ac=0

* A second channel body, with the charge amplifier output, the summing node
* and the shaper output as nets, so that a source can hold an amplifier output
* and both ends of each loop can be read. The channel of the environment stays
* idle beside it.
xloop in_loop tp hit_loop vthr vbl trim5 trim4 trim3 trim2 trim1 trim0 pd rst vdd 0 csaout sum sh1 sh2 channel_body
Cpix_loop in_loop 0 700f
Cpad_loop in_loop 0 200f
Ileak_loop 0 in_loop dc {ileak} ac {drive}
xcount_loop hit_loop count_loop_d 0 0 vdd vdd count_loop_q sky130_fd_sc_hd__dfxtp_1
xcountinv_loop count_loop_q 0 0 vdd vdd count_loop_d sky130_fd_sc_hd__inv_1

VTP tp_src 0 0.1
VPD pd_src 0 0
VRST rst_src 0 {vdd*reset_level}

* Each loop gain is the forward gain, taken in the closed loop, times the
* feedback ratio, taken with the amplifier output held for AC by a source
* through 1 F, so the operating point stays that of the closed loop. A
* holding source is open (1e15 ohm) unless its run uses it.
Vhold_csa hold_csa_node 0 dc 0 ac 1
Chold_csa hold_csa_node hold_csa_series 1
Rhold_csa hold_csa_series csaout {r_csa}
Vhold_sh1 hold_sh1_node 0 dc 0 ac 1
Chold_sh1 hold_sh1_node hold_sh1_series 1
Rhold_sh1 hold_sh1_series sh1 {r_sh1}

.control
set num_threads=1

* closed loop, reset released, driven by a current at IN: forward gains
ac dec 20 10 1g
let forward_csa = v(csaout)/v(in_loop)
let forward_db = db(forward_csa)
meas ac gain_1k find forward_db at=1e3
set csa_gain = "$&gain_1k"
let forward_shaper1 = -v(sh1)/v(sum)

* second shaper stage: a follower, so its loop gain is the amplifier gain
let loop = v(xloop.xshaper2.buf)/(v(xloop.xshaper2.mid) - v(xloop.xshaper2.buf))
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cross_shaper2 when loop_mag=1 fall=1
meas ac phase_shaper2 find loop_phase at=cross_shaper2
let margin = 180 + phase_shaper2
set shaper2_pm = "$&margin"

* charge amplifier feedback ratio, output held
alterparam drive = 0
alterparam r_csa = 1e-3
reset
ac dec 20 10 1g
let loop = -ac1.forward_csa*v(in_loop)/v(csaout)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cross_csa when loop_mag=1 fall=1
meas ac phase_csa find loop_phase at=cross_csa
let margin = 180 + phase_csa
set csa_pm_run = "$&margin"

* first shaper stage feedback ratio, output held
alterparam r_csa = 1e15
alterparam r_sh1 = 1e-3
reset
ac dec 20 10 1g
let loop = ac1.forward_shaper1*v(sum)/v(sh1)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cross_shaper1 when loop_mag=1 fall=1
meas ac phase_shaper1 find loop_phase at=cross_shaper1
let margin = 180 + phase_shaper1
set shaper1_pm = "$&margin"

* charge amplifier with the reset switch closed
alterparam r_sh1 = 1e15
alterparam reset_level = 1
alterparam drive = 1
reset
ac dec 20 10 1g
let forward_reset = v(csaout)/v(in_loop)
alterparam drive = 0
alterparam r_csa = 1e-3
reset
ac dec 20 10 1g
let loop = -ac4.forward_reset*v(in_loop)/v(csaout)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cross_reset when loop_mag=1 fall=1
meas ac phase_reset find loop_phase at=cross_reset
let margin = 180 + phase_reset
set csa_pm_reset = "$&margin"

* worse of the two reset states
let csa_gain_db = $csa_gain
let csa_pm_running = $csa_pm_run
let csa_pm_reset = $csa_pm_reset
let csa_pm_deg = csa_pm_running
if csa_pm_reset lt csa_pm_running
  let csa_pm_deg = csa_pm_reset
end
let shaper1_pm_deg = $shaper1_pm
let shaper2_pm_deg = $shaper2_pm
print csa_gain_db csa_pm_running csa_pm_reset csa_pm_deg shaper1_pm_deg shaper2_pm_deg
.endc
.end
