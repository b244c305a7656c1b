* Mitpix wake: single pulses after power-down

.param ileak=1p
.param asleep=1
.param trst=10u
.include $ROOT/benches/common.inc
.include $ROOT/benches/counter.inc

* PD falls at 20 us, RST trst later
VPD pd_src 0 pwl(0 {vdd*asleep} 20u {vdd*asleep} {20u+tedge} 0)
VRST rst_src 0 pwl(0 {vdd*asleep} {20u+trst} {vdd*asleep} {20u+trst+tedge} 0)

* one 1 fC pulse at 0.04, 0.25, 0.5 and 1 ms after PD falls, or at 5 us
* with the channel awake
.param qstep={1e-15/cinj}
VTP tp_src 0 pwl(0 0.1 {asleep*55u+5u} 0.1 {asleep*55u+5u+tedge} {0.1+qstep}
+ 270u {0.1+qstep} {270u+tedge} {0.1+2*qstep}
+ 520u {0.1+2*qstep} {520u+tedge} {0.1+3*qstep}
+ 1020u {0.1+3*qstep} {1020u+tedge} {0.1+4*qstep})

.include $ROOT/benches/wake_cinj.inc

.control
* height of one pulse with the channel awake
save v(xdut.sh2)
tran 10n 12u 0 50n
meas tran awake_base find v(xdut.sh2) at=5u
meas tran awake_peak max v(xdut.sh2) from=5u to=12u
let awake_mv = (awake_peak - awake_base)*1000
set awake_mv = "$&awake_mv"
print awake_mv

* Wake with single pulses. The steps stay at 0.2 us or below, so that the
* peak of each 1 us pulse is resolved, and HIT is written in full.
alterparam asleep = 1
reset
save v(hit) v(xdut.sh2) v(xdut.csaout)
tran 10n 1030u 0 0.2u
let awake_mv = $awake_mv
let worst = 1000
foreach start 60u 270u 520u 1020u
  meas tran base find v(xdut.sh2) at=$start
  meas tran peak max v(xdut.sh2) from=$start to={$start+7u}
  meas tran level find v(xdut.csaout) at=$start
  let height_pct = (peak - base)*1000/awake_mv*100
  echo "single pulse at $start: output $&level V, height $&height_pct % of $&awake_mv mV"
  if height_pct lt worst
    let worst = height_pct
  end
end
let wake_pulse_height = worst
print wake_pulse_height
wrdata hit.data v(hit)
.endc
.end
