* Mitpix startup: bias start-up after a supply ramp and after PD falls

* supply ramp with PD low, then power-down, then PD falls again
VDD vdd 0 pwl(0 0 10u {vdd} 40u {vdd})
VPD pd_src 0 pwl(0 0 20u 0 20.005u {vdd} 30u {vdd} 30.005u 0)
RPD pd_src pd 1k

* bias loaded by diodes like the blocks that it feeds
xbias vdd 0 pd icsa icas ish1 ish2 icmp idac iaon bias
Vmcsa icsa icsa_d 0
xdcsa icsa_d icsa_d 0 0 sky130_fd_pr__nfet_01v8 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vmcas icas_d icas 0
xdcas icas_d icas_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.55 L=10 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
Vmsh1 ish1 ish1_d 0
xdsh1 ish1_d ish1_d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsh2 ish2 ish2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdcmp icmp icmp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddac idac idac 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdaon iaon iaon 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(Vmcsa)
tran 2n 40u 0 20n

wrdata icsa.data i(Vmcsa)
.endc
.end
