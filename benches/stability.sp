* Mitpix stability: loop gains of the charge amplifier and the two shaper stages

.param ileak=60p
.param drive=1
.param reset_level=0
.param r_in=1e15
.param r_csa=1e15
.param r_sh1=1e15
.param in_ac=0
.param out_ac=1
.include $ROOT/benches/common.inc

* A second channel body, with the charge amplifier output, the summing node
* and the shaper output as nets, so that a source can hold an amplifier output
* and both ends of each loop can be read. The channel of the environment stays
* idle beside it.
xloop in_loop tp hit_loop vthr vbl trim5 trim4 trim3 trim2 trim1 trim0 pd rst vdd 0 csaout sum sh1 sh2 channel_body
Cpix_loop in_loop 0 700f
Cpad_loop in_loop 0 200f
Ileak_loop 0 in_loop dc {ileak} ac {drive}

VTP tp_src 0 0.1
VPD pd_src 0 0
VRST rst_src 0 {vdd*reset_level}

* Each loop gain is the forward gain, taken in the closed loop, times the
* feedback ratio, taken with the amplifier output held for AC by a source
* through 1 F, so the operating point stays that of the closed loop. A
* holding source is open (1e15 ohm) unless its run uses it.
Vhold_in hold_in_node 0 dc 0 ac {in_ac}
Chold_in hold_in_node hold_in_series 1
Rhold_in hold_in_series in_loop {r_in}
Vhold_csa hold_csa_node 0 dc 0 ac {out_ac}
Chold_csa hold_csa_node hold_csa_series 1
Rhold_csa hold_csa_series csaout {r_csa}
Vhold_sh1 hold_sh1_node 0 dc 0 ac 1
Chold_sh1 hold_sh1_node hold_sh1_series 1
Rhold_sh1 hold_sh1_series sh1 {r_sh1}

.control
set num_threads=1

* closed loop, reset released, driven by a current at IN: forward gains
ac dec 20 10 1g
set forward_plot = $curplot
let forward_csa = v(csaout)/v(in_loop)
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
let loop = -{$forward_plot}.forward_csa*v(in_loop)/v(csaout)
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
let loop = {$forward_plot}.forward_shaper1*v(sum)/v(sh1)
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
set reset_plot = $curplot
let forward_reset = v(csaout)/v(in_loop)
alterparam drive = 0
alterparam r_csa = 1e-3
reset
ac dec 20 10 1g
let loop = -{$reset_plot}.forward_reset*v(in_loop)/v(csaout)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cross_reset when loop_mag=1 fall=1
meas ac phase_reset find loop_phase at=cross_reset
let margin = 180 + phase_reset
set csa_pm_reset = "$&margin"

* Open-loop gain at 1 kHz with IN and the output both held. The feedback
* network (Cf, Mf and the reset switch) adds the same admittance to Y12 and
* Y21, so the amplifier alone has A = -(Y21 - Y12)/(Y22 + Y12). This also
* holds with the reset switch closed. The reset point holds RST high, where
* the current into the reset resistor sets the output at its reset level,
* which Cf keeps as RST falls: it is the first level that the output passes
* on its walk to the working level after a wake.
set point_names = ( low high reset )
set point_leakages = ( 1p 160p 1p )
set point_resets = ( 0 0 1 )
alterparam r_in = 1e-3
alterparam r_csa = 1e-3
foreach index 1 2 3
  alterparam ileak = $point_leakages[$index]
  alterparam reset_level = $point_resets[$index]

  * drive IN, output held at AC ground
  alterparam in_ac = 1
  alterparam out_ac = 0
  reset
  op
  echo "open-loop gain at $point_names[$index]: IN $&v(in_loop) V, output $&v(csaout) V"
  ac lin 1 1k 1k
  set in_plot = $curplot

  * drive the output, IN held at AC ground
  alterparam in_ac = 0
  alterparam out_ac = 1
  reset
  ac lin 1 1k 1k
  let y21 = -{$in_plot}.vhold_csa#branch
  let y12 = -vhold_in#branch
  let y22 = -vhold_csa#branch
  let gain = (y21 - y12)/(y22 + y12)
  let gain_db = db(gain)
  let gain_phase = 180/pi*cph(gain)
  echo "open-loop gain at $point_names[$index]: $&gain_db dB, phase $&gain_phase deg"
  set gain_$point_names[$index] = "$&gain_db"
end

* worst of the three gains and of the two reset states
let csa_gain_1p_db = $gain_low
let csa_gain_160p_db = $gain_high
let csa_gain_reset_db = $gain_reset
let csa_gain_db = csa_gain_1p_db
if csa_gain_160p_db lt csa_gain_db
  let csa_gain_db = csa_gain_160p_db
end
if csa_gain_reset_db lt csa_gain_db
  let csa_gain_db = csa_gain_reset_db
end
let csa_pm_running = $csa_pm_run
let csa_pm_reset = $csa_pm_reset
let csa_pm_deg = csa_pm_running
if csa_pm_reset lt csa_pm_running
  let csa_pm_deg = csa_pm_reset
end
let shaper1_pm_deg = $shaper1_pm
let shaper2_pm_deg = $shaper2_pm
print csa_gain_1p_db csa_gain_160p_db csa_gain_reset_db csa_gain_db
print csa_pm_running csa_pm_reset csa_pm_deg shaper1_pm_deg shaper2_pm_deg
.endc
.end
