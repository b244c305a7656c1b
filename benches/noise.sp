* Mitpix noise: ENC at 1 us peaking and 5 pA

.param ileak=5p
.include $ROOT/benches/common.inc

* one 1 fC test pulse at 2 us
VTP tp_src 0 dc 0.1 ac 1 pwl(0 0.1 2u 0.1 {2u+tedge} {0.1+1e-15/cinj})
VPD pd_src 0 0
VRST rst_src 0 0

.control
set num_threads=1

* integrated output noise at the comparator input
noise v(xdut.sh2) VTP dec 20 100 100meg
setplot noise2
let output_rms = onoise_total
set output_rms = "$&output_rms"

* transient gain for 1 fC
save v(xdut.sh2)
tran 5n 8u 0 20n
meas tran baseline avg v(xdut.sh2) from=1u to=1.9u
meas tran peak max v(xdut.sh2) from=2u to=8u
meas tran peak_time max_at v(xdut.sh2) from=2u to=8u
let gain_mv = (peak - baseline)*1000
let peaking_us = (peak_time - 2u - 2.5n)*1e6
let output_rms = $output_rms
let enc_e = output_rms/(peak - baseline)*6241.5
print output_rms gain_mv peaking_us enc_e
.endc
.end
