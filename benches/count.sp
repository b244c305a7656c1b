* Mitpix count: twenty test pulses at 100 kHz

.param ileak=60p
.param qin=1.0
.param noise_sigma=0
.param noise_step=10n
.include $ROOT/benches/common.inc
.include $ROOT/benches/counter.inc

* staircase of twenty rising steps, so the pulses carry a net current
VTP tp_src 0 dc 0.1 ac 1 pwl(0 0.1 10u {0.1+0*qin*1e-15/cinj}
+ {10u+tedge} {0.1+1*qin*1e-15/cinj} 20u {0.1+1*qin*1e-15/cinj}
+ {20u+tedge} {0.1+2*qin*1e-15/cinj} 30u {0.1+2*qin*1e-15/cinj}
+ {30u+tedge} {0.1+3*qin*1e-15/cinj} 40u {0.1+3*qin*1e-15/cinj}
+ {40u+tedge} {0.1+4*qin*1e-15/cinj} 50u {0.1+4*qin*1e-15/cinj}
+ {50u+tedge} {0.1+5*qin*1e-15/cinj} 60u {0.1+5*qin*1e-15/cinj}
+ {60u+tedge} {0.1+6*qin*1e-15/cinj} 70u {0.1+6*qin*1e-15/cinj}
+ {70u+tedge} {0.1+7*qin*1e-15/cinj} 80u {0.1+7*qin*1e-15/cinj}
+ {80u+tedge} {0.1+8*qin*1e-15/cinj} 90u {0.1+8*qin*1e-15/cinj}
+ {90u+tedge} {0.1+9*qin*1e-15/cinj} 100u {0.1+9*qin*1e-15/cinj}
+ {100u+tedge} {0.1+10*qin*1e-15/cinj} 110u {0.1+10*qin*1e-15/cinj}
+ {110u+tedge} {0.1+11*qin*1e-15/cinj} 120u {0.1+11*qin*1e-15/cinj}
+ {120u+tedge} {0.1+12*qin*1e-15/cinj} 130u {0.1+12*qin*1e-15/cinj}
+ {130u+tedge} {0.1+13*qin*1e-15/cinj} 140u {0.1+13*qin*1e-15/cinj}
+ {140u+tedge} {0.1+14*qin*1e-15/cinj} 150u {0.1+14*qin*1e-15/cinj}
+ {150u+tedge} {0.1+15*qin*1e-15/cinj} 160u {0.1+15*qin*1e-15/cinj}
+ {160u+tedge} {0.1+16*qin*1e-15/cinj} 170u {0.1+16*qin*1e-15/cinj}
+ {170u+tedge} {0.1+17*qin*1e-15/cinj} 180u {0.1+17*qin*1e-15/cinj}
+ {180u+tedge} {0.1+18*qin*1e-15/cinj} 190u {0.1+18*qin*1e-15/cinj}
+ {190u+tedge} {0.1+19*qin*1e-15/cinj} 200u {0.1+19*qin*1e-15/cinj}
+ {200u+tedge} {0.1+20*qin*1e-15/cinj}))
VPD pd_src 0 0
VRST rst_src 0 0

* seeded input noise current, sized below from .noise
Inoise 0 in dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

* AC current at IN for the transimpedance
Iac 0 in dc 0 ac 1

.control
set num_threads=1

* Test capacitance of the channel at this corner: the response at the
* comparator input to TP over that to a current into IN, at 100 kHz. The
* extracted test capacitor is larger than the kit's unit alone.
alter @Iac[acmag] = 0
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

* output noise of the channel at the comparator input
noise v(xdut.sh2) VTP dec 20 1k 100meg
let output_rms = onoise_total
set output_rms = "$&output_rms"

* transimpedance from IN to the comparator input
ac dec 20 1k 100meg
let z2 = mag(v(xdut.sh2))^2
let f = real(frequency)
let points = length(f)
let area = 0
let index = 1
while index < points
  let area = area + 0.5*(z2[index] + z2[index-1])*(f[index] - f[index-1])
  let index = index + 1
end

* white current at IN that gives the same output noise
let density = $output_rms^2/area
let sigma = sqrt(density/(2*10e-9))
echo "noise: output $output_rms V rms, input current $&density A2/Hz, sigma $&sigma A"
alterparam noise_sigma = $&sigma
reset

save v(hit)
tran 10n 205u 0 20n
wrdata hit.data v(hit)
.endc
.end
