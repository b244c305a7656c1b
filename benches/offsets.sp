* Mitpix offsets: DC levels of each block at the comparator input

.param ileak=1p
.include $ROOT/benches/common.inc

VTP tp_src 0 0.1
VPD pd_src 0 0
VRST rst_src 0 0

.control
set num_threads=1

* operating point at 1 pA, trim at mid-code
op
let shaper2_v = v(xdut.sh2)
let ramp_start = shaper2_v + 20m
let ramp_stop = shaper2_v - 20m
set ramp_start = "$&ramp_start"
set ramp_stop = "$&ramp_stop"

* The comparator is bistable over its hysteresis, and a .dc sweep of this
* channel restarts from a fresh operating point at every step, which loses the
* comparator state. VTHR is therefore lowered as a slow ramp in a transient,
* from 20 mV above the shaper2 output, where HIT is low, to 20 mV below. The
* input then rises against VTHR as it does under a pulse. At 0.05 mV/us the
* comparator delay moves the trip by about 0.015 mV (0.03 mV at twice the rate).
alter @VTHS[pwl] = [ 0 $ramp_start 5u $ramp_start 805u $ramp_stop ]
save v(hit) v(vthr) v(vdd) v(vbl) v(xdut.sh1) v(xdut.sh2)
tran 100n 805u 0 100n

* levels before the ramp; a measure that fails leaves its sentinel
let supply = -1
let vbl_v = -1
let shaper1_v = -1
let shaper2_v = -1
let hit_before = -1
let trip_time = -1
let trip_v = -1
meas tran supply avg v(vdd) from=3u to=5u
meas tran vbl_v avg v(vbl) from=3u to=5u
meas tran shaper1_v avg v(xdut.sh1) from=3u to=5u
meas tran shaper2_v avg v(xdut.sh2) from=3u to=5u
meas tran hit_before max v(hit) from=0 to=5u
if supply le 0 or vbl_v le 0 or shaper1_v le 0 or shaper2_v le 0 or hit_before lt 0
  echo "offsets: a level before the ramp was not measured"
  quit 1
end
if hit_before gt supply/2
  echo "offsets: HIT is high before the ramp ($&hit_before V)"
  quit 1
end

* first HIT rise on the ramp
let half_supply = supply/2
meas tran trip_time when v(hit)=$&half_supply rise=1
if trip_time le 5u
  echo "offsets: HIT never rose on the ramp from $ramp_start V to $ramp_stop V"
  quit 1
end
meas tran trip_v find v(vthr) at=$&trip_time

* levels referred to the block before
let shaper1_level_mv = (shaper1_v - vbl_v)*1000
let shaper2_step_mv = (shaper2_v - shaper1_v)*1000
let comparator_trip_mv = (trip_v - shaper2_v)*1000
let trip_level_mv = (trip_v - vbl_v)*1000
print shaper1_level_mv shaper2_step_mv comparator_trip_mv trip_level_mv
print shaper1_level_mv shaper2_step_mv comparator_trip_mv trip_level_mv > levels.txt
.endc
.end
