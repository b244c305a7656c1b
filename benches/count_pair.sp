* Mitpix count pair: twenty 0.25 fC then twenty 1 fC test pulses at 100 kHz

.param ileak=60p
.param qfirst=0.25
.param qsecond=1.0
.param noise_sigma=0
.param noise_step=50n
.include $ROOT/benches/common.inc
.include $ROOT/benches/counter.inc

* staircase of forty rising steps, the small charge first, so that its train
* meets the operating point of the leakage alone
VTP tp_src 0 dc 0.1 ac 1 pwl(0 0.1 10u 0.1
+ {10u+tedge} {0.1+1*qfirst*1e-15/cinj} 20u {0.1+1*qfirst*1e-15/cinj}
+ {20u+tedge} {0.1+2*qfirst*1e-15/cinj} 30u {0.1+2*qfirst*1e-15/cinj}
+ {30u+tedge} {0.1+3*qfirst*1e-15/cinj} 40u {0.1+3*qfirst*1e-15/cinj}
+ {40u+tedge} {0.1+4*qfirst*1e-15/cinj} 50u {0.1+4*qfirst*1e-15/cinj}
+ {50u+tedge} {0.1+5*qfirst*1e-15/cinj} 60u {0.1+5*qfirst*1e-15/cinj}
+ {60u+tedge} {0.1+6*qfirst*1e-15/cinj} 70u {0.1+6*qfirst*1e-15/cinj}
+ {70u+tedge} {0.1+7*qfirst*1e-15/cinj} 80u {0.1+7*qfirst*1e-15/cinj}
+ {80u+tedge} {0.1+8*qfirst*1e-15/cinj} 90u {0.1+8*qfirst*1e-15/cinj}
+ {90u+tedge} {0.1+9*qfirst*1e-15/cinj} 100u {0.1+9*qfirst*1e-15/cinj}
+ {100u+tedge} {0.1+10*qfirst*1e-15/cinj} 110u {0.1+10*qfirst*1e-15/cinj}
+ {110u+tedge} {0.1+11*qfirst*1e-15/cinj} 120u {0.1+11*qfirst*1e-15/cinj}
+ {120u+tedge} {0.1+12*qfirst*1e-15/cinj} 130u {0.1+12*qfirst*1e-15/cinj}
+ {130u+tedge} {0.1+13*qfirst*1e-15/cinj} 140u {0.1+13*qfirst*1e-15/cinj}
+ {140u+tedge} {0.1+14*qfirst*1e-15/cinj} 150u {0.1+14*qfirst*1e-15/cinj}
+ {150u+tedge} {0.1+15*qfirst*1e-15/cinj} 160u {0.1+15*qfirst*1e-15/cinj}
+ {160u+tedge} {0.1+16*qfirst*1e-15/cinj} 170u {0.1+16*qfirst*1e-15/cinj}
+ {170u+tedge} {0.1+17*qfirst*1e-15/cinj} 180u {0.1+17*qfirst*1e-15/cinj}
+ {180u+tedge} {0.1+18*qfirst*1e-15/cinj} 190u {0.1+18*qfirst*1e-15/cinj}
+ {190u+tedge} {0.1+19*qfirst*1e-15/cinj} 200u {0.1+19*qfirst*1e-15/cinj}
+ {200u+tedge} {0.1+20*qfirst*1e-15/cinj} 210u {0.1+20*qfirst*1e-15/cinj}
+ {210u+tedge} {0.1+(20*qfirst+1*qsecond)*1e-15/cinj} 220u {0.1+(20*qfirst+1*qsecond)*1e-15/cinj}
+ {220u+tedge} {0.1+(20*qfirst+2*qsecond)*1e-15/cinj} 230u {0.1+(20*qfirst+2*qsecond)*1e-15/cinj}
+ {230u+tedge} {0.1+(20*qfirst+3*qsecond)*1e-15/cinj} 240u {0.1+(20*qfirst+3*qsecond)*1e-15/cinj}
+ {240u+tedge} {0.1+(20*qfirst+4*qsecond)*1e-15/cinj} 250u {0.1+(20*qfirst+4*qsecond)*1e-15/cinj}
+ {250u+tedge} {0.1+(20*qfirst+5*qsecond)*1e-15/cinj} 260u {0.1+(20*qfirst+5*qsecond)*1e-15/cinj}
+ {260u+tedge} {0.1+(20*qfirst+6*qsecond)*1e-15/cinj} 270u {0.1+(20*qfirst+6*qsecond)*1e-15/cinj}
+ {270u+tedge} {0.1+(20*qfirst+7*qsecond)*1e-15/cinj} 280u {0.1+(20*qfirst+7*qsecond)*1e-15/cinj}
+ {280u+tedge} {0.1+(20*qfirst+8*qsecond)*1e-15/cinj} 290u {0.1+(20*qfirst+8*qsecond)*1e-15/cinj}
+ {290u+tedge} {0.1+(20*qfirst+9*qsecond)*1e-15/cinj} 300u {0.1+(20*qfirst+9*qsecond)*1e-15/cinj}
+ {300u+tedge} {0.1+(20*qfirst+10*qsecond)*1e-15/cinj} 310u {0.1+(20*qfirst+10*qsecond)*1e-15/cinj}
+ {310u+tedge} {0.1+(20*qfirst+11*qsecond)*1e-15/cinj} 320u {0.1+(20*qfirst+11*qsecond)*1e-15/cinj}
+ {320u+tedge} {0.1+(20*qfirst+12*qsecond)*1e-15/cinj} 330u {0.1+(20*qfirst+12*qsecond)*1e-15/cinj}
+ {330u+tedge} {0.1+(20*qfirst+13*qsecond)*1e-15/cinj} 340u {0.1+(20*qfirst+13*qsecond)*1e-15/cinj}
+ {340u+tedge} {0.1+(20*qfirst+14*qsecond)*1e-15/cinj} 350u {0.1+(20*qfirst+14*qsecond)*1e-15/cinj}
+ {350u+tedge} {0.1+(20*qfirst+15*qsecond)*1e-15/cinj} 360u {0.1+(20*qfirst+15*qsecond)*1e-15/cinj}
+ {360u+tedge} {0.1+(20*qfirst+16*qsecond)*1e-15/cinj} 370u {0.1+(20*qfirst+16*qsecond)*1e-15/cinj}
+ {370u+tedge} {0.1+(20*qfirst+17*qsecond)*1e-15/cinj} 380u {0.1+(20*qfirst+17*qsecond)*1e-15/cinj}
+ {380u+tedge} {0.1+(20*qfirst+18*qsecond)*1e-15/cinj} 390u {0.1+(20*qfirst+18*qsecond)*1e-15/cinj}
+ {390u+tedge} {0.1+(20*qfirst+19*qsecond)*1e-15/cinj} 400u {0.1+(20*qfirst+19*qsecond)*1e-15/cinj}
+ {400u+tedge} {0.1+(20*qfirst+20*qsecond)*1e-15/cinj})
VPD pd_src 0 0
VRST rst_src 0 0

.include $ROOT/benches/count_noise.inc

.control
save v(hit)
tran 10n 405u 0 $&noise_step
wrdata hit.data v(hit)
.endc
.end
