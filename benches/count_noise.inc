* Mitpix count: test capacitance and seeded input noise

* seeded input noise current, sized below from .noise
Inoise 0 in dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

* AC current at IN for the transimpedance
Iac 0 in dc 0 ac 1

.control
set num_threads=1

* The noise value is held for 50 ns, and the transient's largest step must
* not exceed it: with a hold longer than the step, every breakpoint of the
* test pulse staircase took a random kick of a few millivolts at SH2.
let noise_step = 50e-9
alterparam noise_step = $&noise_step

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

* Output noise of the channel at the comparator input. The noise analysis
* gets an operating point of its own first: without it, the noise run at tt
* fell back to a transient operating point and gave half the noise. Where the
* noise run still falls back (one mismatch sample of twelve), the transient
* operating point runs 20 ms instead of ngspice's 10 us, long against the
* millisecond filters of the bias lines, so that it lands on the settled point.
optran 1 1 1 10u 20m 0
op
noise v(xdut.sh2) VTP dec 20 1k 100meg
let output_rms = onoise_total
set output_rms = "$&output_rms"

* transimpedance from IN to the comparator input, Icharge being the only
* AC source left on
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
let sigma = sqrt(density/(2*noise_step))
echo "noise: output $output_rms V rms, input current $&density A2/Hz, sigma $&sigma A"

* Both parameters are set before one reset. The operating point after a
* reset of the whole channel can fail to converge and fall back to a
* transient one, so every small-signal run comes before it.
alterparam cinj = $cinj_value
alterparam noise_sigma = $&sigma
reset
setplot const
.endc
