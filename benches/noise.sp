* Mitpix noise: ENC at 1 us peaking and 5 pA

.param ileak=5p
.include $ROOT/benches/common.inc

* The blocks around the core, for a configuration that lists the core alone.
* Where these blocks are listed, their listed netlists take the place of these.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/shaper2.spice
.include $ROOT/build/netlist/comparator.spice
.include $ROOT/build/netlist/trim_dac.spice

* one 1 fC test pulse at 2 us
VTP tp_src 0 dc 0.1 ac 1 pwl(0 0.1 2u 0.1 {2u+tedge} {0.1+1e-15/cinj})
VPD pd_src 0 0
VRST rst_src 0 0

* The leakage source is noiseless, so its shot noise (2qI) comes from a
* resistor of 2kT/(qI) at IN. tc1 keeps R proportional to the absolute
* temperature, and the 1 F capacitor keeps its DC current at zero.
Rshot in shot_ac {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} tc1={1/300.15}
Cshot shot_ac 0 1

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

* integrated output noise at the comparator input, each device on its own
noise v(xdut.sh2) VTP dec 20 100 100meg 1
let output_rms = onoise_total
set output_rms = "$&output_rms"
print all > noise_devices.txt

* transient gain for 1 fC and the charge collected on Cf
save v(xdut.sh2) v(xdut.csaout)
tran 5n 8u 0 20n
meas tran baseline avg v(xdut.sh2) from=1u to=1.9u
meas tran peak max v(xdut.sh2) from=2u to=8u
meas tran peak_time max_at v(xdut.sh2) from=2u to=8u
meas tran csa_before avg v(xdut.csaout) from=1u to=1.9u
meas tran csa_after avg v(xdut.csaout) from=2.2u to=2.4u
let gain_mv = (peak - baseline)*1000
let peaking_us = (peak_time - 2u - 2.5n)*1e6
let output_rms = $output_rms
let enc_e = output_rms/(peak - baseline)*6241.5
let collected_pct = (csa_before - csa_after)*$cinj_value/1e-15*100
print output_rms gain_mv peaking_us enc_e collected_pct
print gain_mv >> noise_devices.txt

* write the shaped pulse for the datasheet
wrdata pulse.data v(xdut.sh2)
.endc
.end
