* Mitpix wake: baseline and hits after power-down

.param ileak=60p
.param asleep=1
.include $ROOT/benches/common.inc
.include $ROOT/benches/counter.inc

* PD high for 100 us, RST falls 10 us after PD
VPD pd_src 0 pwl(0 {vdd*asleep} 100u {vdd*asleep} {100u+tedge} 0)
VRST rst_src 0 pwl(0 {vdd*asleep} 110u {vdd*asleep} {110u+tedge} 0)

* twenty 1 fC pulses from 40 us after PD falls
VTP tp_src 0 pwl(0 0.1 140u {0.1+0*1e-15/cinj}
+ {140u+tedge} {0.1+1*1e-15/cinj} 150u {0.1+1*1e-15/cinj}
+ {150u+tedge} {0.1+2*1e-15/cinj} 160u {0.1+2*1e-15/cinj}
+ {160u+tedge} {0.1+3*1e-15/cinj} 170u {0.1+3*1e-15/cinj}
+ {170u+tedge} {0.1+4*1e-15/cinj} 180u {0.1+4*1e-15/cinj}
+ {180u+tedge} {0.1+5*1e-15/cinj} 190u {0.1+5*1e-15/cinj}
+ {190u+tedge} {0.1+6*1e-15/cinj} 200u {0.1+6*1e-15/cinj}
+ {200u+tedge} {0.1+7*1e-15/cinj} 210u {0.1+7*1e-15/cinj}
+ {210u+tedge} {0.1+8*1e-15/cinj} 220u {0.1+8*1e-15/cinj}
+ {220u+tedge} {0.1+9*1e-15/cinj} 230u {0.1+9*1e-15/cinj}
+ {230u+tedge} {0.1+10*1e-15/cinj} 240u {0.1+10*1e-15/cinj}
+ {240u+tedge} {0.1+11*1e-15/cinj} 250u {0.1+11*1e-15/cinj}
+ {250u+tedge} {0.1+12*1e-15/cinj} 260u {0.1+12*1e-15/cinj}
+ {260u+tedge} {0.1+13*1e-15/cinj} 270u {0.1+13*1e-15/cinj}
+ {270u+tedge} {0.1+14*1e-15/cinj} 280u {0.1+14*1e-15/cinj}
+ {280u+tedge} {0.1+15*1e-15/cinj} 290u {0.1+15*1e-15/cinj}
+ {290u+tedge} {0.1+16*1e-15/cinj} 300u {0.1+16*1e-15/cinj}
+ {300u+tedge} {0.1+17*1e-15/cinj} 310u {0.1+17*1e-15/cinj}
+ {310u+tedge} {0.1+18*1e-15/cinj} 320u {0.1+18*1e-15/cinj}
+ {320u+tedge} {0.1+19*1e-15/cinj} 330u {0.1+19*1e-15/cinj}
+ {330u+tedge} {0.1+20*1e-15/cinj}))

.include $ROOT/benches/wake_cinj.inc

.control
* settled baseline, input and bias lines with the channel awake
op
let baseline = v(xdut.sh2)
set settled = "$&baseline"
let level = v(in)
set in_awake = "$&level"
let level = v(xdut.xbody.vlg)
set awake_vlg = "$&level"
let level = v(xdut.xbody.vcg)
set awake_vcg = "$&level"
let level = v(xdut.xbody.vnc)
set awake_vnc = "$&level"
let level = v(xdut.xbody.vg)
set awake_vg = "$&level"

* wake sequence
alterparam asleep = 1
reset
save v(hit) v(vdd) v(xdut.sh2) v(pd) v(rst) v(in) v(xdut.xbody.vlg) v(xdut.xbody.vcg) v(xdut.xbody.vnc) v(xdut.xbody.vg)
tran 10n 335u 0 50n
meas tran supply find v(vdd) at=50u
meas tran baseline_20us find v(xdut.sh2) at=120u
let settled = $settled
let settle_error_mv = abs(baseline_20us - settled)*1000

* IN held in power-down against IN awake
meas tran in_asleep find v(in) at=99u
let input_hold_mv = (in_asleep - $in_awake)*1000

* Error of each bias line against its awake level at the middle of the
* RST edge
meas tran release_vlg find v(xdut.xbody.vlg) at=110.0025u
meas tran release_vcg find v(xdut.xbody.vcg) at=110.0025u
meas tran release_vnc find v(xdut.xbody.vnc) at=110.0025u
meas tran release_vg find v(xdut.xbody.vg) at=110.0025u
let error_vlg = 1000*abs(release_vlg - $awake_vlg)
let error_vcg = 1000*abs(release_vcg - $awake_vcg)
let error_vnc = 1000*abs(release_vnc - $awake_vnc)
let error_vg = 1000*abs(release_vg - $awake_vg)
print error_vlg error_vcg error_vnc error_vg
let bias_lines_at_release_mv = max(max(error_vlg, error_vcg), max(error_vnc, error_vg))

print settled baseline_20us settle_error_mv input_hold_mv bias_lines_at_release_mv
wrdata hit.data v(hit)

* Write PD, RST, the shaper output and HIT from 90 us on, resampled to
* 0.1 us, because the raw steps would make a file of over a megabyte
set wake_plot = $curplot
setplot new
let time = 90u + vector(2451)*0.1u
setscale time
let pd = interpolate({$wake_plot}.v(pd))
let rst = interpolate({$wake_plot}.v(rst))
let sh2 = interpolate({$wake_plot}.v(xdut.sh2))
let hit = interpolate({$wake_plot}.v(hit))
set wr_singlescale
set wr_vecnames
wrdata wake.data pd rst sh2 hit
.endc
.end
