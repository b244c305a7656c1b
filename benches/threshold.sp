* Mitpix threshold: smallest test charge that gives a hit

.param ileak=60p
.param qin=0.5
.include $ROOT/benches/common.inc
.include $ROOT/benches/counter.inc

* one test pulse at 2 us, channel active from the start
VTP tp_src 0 pwl(0 0.1 2u 0.1 {2u+tedge} {0.1+qin*1e-15/cinj})
VPD pd_src 0 0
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

* Bisect each code over 0.02 to 2 fC in 9 steps (0.004 fC). A result within
* one final step of a limit means the threshold lies outside the range, so
* the run stops with an error instead of printing it.
save v(hit) v(vdd)
set search_low = 0.02
set search_high = 2.0
foreach trim_code 32 0 63
  alterparam code = $trim_code
  set low = $search_low
  set high = $search_high
  repeat 9
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam qin = $middle
    reset
    tran 5n 6u 0 20n

    * a measure that fails would leave the sentinel in place
    let supply = -1
    let hit_before = -1
    let hit_peak = -1
    meas tran supply find v(vdd) at=1u
    meas tran hit_before max v(hit) from=1u to=1.9u
    meas tran hit_peak max v(hit) from=2u to=6u
    if supply le 0 or hit_before lt 0 or hit_peak lt 0
      echo "threshold: no HIT measure at code $trim_code, $middle fC"
      quit 1
    end
    if hit_before gt supply/2
      echo "threshold: HIT is high before the pulse at code $trim_code, so it has no threshold"
      quit 1
    end

    if hit_peak gt supply/2
      set high = $middle
    else
      set low = $middle
    end
    echo "bisection: code $trim_code, $middle fC, HIT peak $&hit_peak V"
  end

  let result = ($low + $high)/2
  let final_step = ($search_high - $search_low)/512
  if result - $search_low lt final_step or $search_high - result lt final_step
    echo "threshold: code $trim_code sits at a search limit ($&result fC)"
    quit 1
  end
  if $trim_code eq 32
    set threshold_mid = "$&result"
  end
  if $trim_code eq 0
    set threshold_low = "$&result"
  end
  if $trim_code eq 63
    set threshold_high = "$&result"
  end
end

let threshold_fc = $threshold_mid
let threshold_code0_fc = $threshold_low
let threshold_code63_fc = $threshold_high
print threshold_fc threshold_code0_fc threshold_code63_fc
.endc
.end
