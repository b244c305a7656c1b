* Mitpix baseline: shaper output against leakage

.param ileak=1p
.include $ROOT/benches/common.inc

VTP tp_src 0 0.1
VPD pd_src 0 0
VRST rst_src 0 0

.control
set num_threads=1

* operating point at 1 pA
op
let baseline = v(xdut.sh2)
set baseline_1p = "$&baseline"
let headroom = (v(in) - v(xdut.csaout))*1000
set csa_headroom_mv = "$&headroom"
let headroom = (v(vbl) - v(xdut.csaout))*1000
set copy_headroom_mv = "$&headroom"

* operating point at 60 pA
alterparam ileak = 60p
reset
op
let baseline_1p = $baseline_1p
let baseline_60p = v(xdut.sh2)
let shift_mv = abs(baseline_60p - baseline_1p)*1000
let csa_headroom_mv = $csa_headroom_mv
let copy_headroom_mv = $copy_headroom_mv
print baseline_1p baseline_60p shift_mv csa_headroom_mv copy_headroom_mv

* Write the baseline against leakage, with three points between the two of
* the row. The extra operating points come after the print, so the printed
* figures keep their own.
set level_60p = "$&baseline_60p"
echo "1p $&baseline_1p" > baseline.data
foreach leak 3p 10p 30p
  alterparam ileak = $leak
  reset
  op
  let level = v(xdut.sh2)
  echo "$leak $&level" >> baseline.data
end
echo "60p $level_60p" >> baseline.data
.endc
.end
