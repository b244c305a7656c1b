* Mitpix startup: bias start-up after a supply ramp and after PD falls

.include $ROOT/design/core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param ileak=60p
.param vbl_level=0.9
.param vthr_level=0.91410
.param rpin=1k
.param tedge=5n

* supply ramp with PD low, then power-down, then PD falls again
VDD vdd 0 pwl(0 0 10u {vdd} 40u {vdd})
VPD pd_src 0 pwl(0 0 20u 0 {20u+tedge} {vdd} 30u {vdd} {30u+tedge} 0)
RPD pd_src pd {rpin}
VRST rst_src 0 0
RRST rst_src rst {rpin}

* references, test input and detector
VBLS vbl_src 0 {vbl_level}
RVBL vbl_src vbl 1k
VTHS vthr_src 0 {vthr_level}
RVTH vthr_src vthr 1k
VTP tp_src 0 0.1
RTP tp_src tp 50
Cpix in 0 700f
Cpad in 0 200f
Ileak 0 in dc {ileak}

* trim at mid-code, the high pin tied to the supply so it ramps with it
RT5 vdd trim5 {rpin}
RT4 0 trim4 {rpin}
RT3 0 trim3 {rpin}
RT2 0 trim2 {rpin}
RT1 0 trim1 {rpin}
RT0 0 trim0 {rpin}

* bias with an ammeter in each line it drives
xbias vdd 0 pd icsa icas ish1 ish2 icmp idac iaon bias
Vmcsa icsa icsa_load 0
Vmcas icas_load icas 0
Vmsh1 ish1 ish1_load 0
Vmsh2 ish2 ish2_load 0
Vmcmp icmp icmp_load 0
Vmdac idac idac_load 0
Vmaon iaon iaon_load 0

* the blocks that the bias feeds, wired as in the channel
xcore vdd 0 in tp vbl pd rst icsa_load icas_load iaon_load ish1_load sh1 csaout sum vg vlg vcg vnc core
xshaper2 vdd 0 sh1 sh2 ish2_load shaper2
xcomparator vdd 0 sh2 vthr hit ta tb icmp_load pd rst comparator
xtrim vdd 0 idac_load trim0 trim1 trim2 trim3 trim4 trim5 ta tb trim_dac
xcount hit count_d 0 0 vdd vdd count_q sky130_fd_sc_hd__dfxtp_1
xcountinv count_q 0 0 vdd vdd count_d sky130_fd_sc_hd__inv_1

* wire loads of the channel
Cw_icsa icsa_load 0 10f
Cw_icas icas_load 0 10f
Cw_iaon iaon_load 0 10f
Cw_ish1 ish1_load 0 8f
Cw_ish2 ish2_load 0 8f
Cw_icmp icmp_load 0 8f
Cw_idac idac_load 0 8f
Cw_sh1 sh1 0 8f
Cw_sh2 sh2 0 8f
Cw_ta ta 0 5f
Cw_tb tb 0 5f

.control
set num_threads=1
save i(Vmcsa) i(Vmcas) i(Vmsh1) i(Vmsh2) i(Vmcmp) i(Vmdac) i(Vmaon) v(vdd)
tran 2n 40u 0 20n

* every bias line, then the supply for the clock of the ramp
wrdata startup.data i(Vmcsa) i(Vmcas) i(Vmsh1) i(Vmsh2) i(Vmcmp) i(Vmdac) i(Vmaon) v(vdd)
meas tran icsa_final avg i(Vmcsa) from=38u to=40u
meas tran icas_final avg i(Vmcas) from=38u to=40u
meas tran ish1_final avg i(Vmsh1) from=38u to=40u
meas tran ish2_final avg i(Vmsh2) from=38u to=40u
meas tran icmp_final avg i(Vmcmp) from=38u to=40u
meas tran idac_final avg i(Vmdac) from=38u to=40u
meas tran iaon_final avg i(Vmaon) from=38u to=40u
.endc
.end
