* Mitpix threshold: smallest test charge that gives a hit

.param ileak=60p
.param qin=0.5
.include $ROOT/benches/common.inc

* one test pulse at 2 us, channel active from the start
VTP tp_src 0 pwl(0 0.1 2u 0.1 {2u+tedge} {0.1+qin*1e-15/cinj})
VPD pd_src 0 0
VRST rst_src 0 0

.control
set num_threads=1
save v(hit) v(vdd)

* bisect between the charge that must never count and the one that must
set low = 0.25
set high = 1.0
repeat 8
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam qin = $middle
  reset
  tran 5n 6u 0 20n
  meas tran supply find v(vdd) at=1u
  meas tran hit_peak max v(hit) from=2u to=6u
  if hit_peak gt supply/2
    set high = $middle
  else
    set low = $middle
  end
  echo "bisection: $middle fC, HIT peak $&hit_peak V"
end

let threshold_fc = ($low + $high)/2
print threshold_fc
.endc
.end
