* Mitpix count: twenty test pulses at 100 kHz

.param ileak=60p
.param qin=1.0
.param noise_sigma=0
.param noise_step=50n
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

.include $ROOT/benches/count_noise.inc

.control
save v(hit)
tran 10n 205u 0 $&noise_step
wrdata hit.data v(hit)
.endc
.end
