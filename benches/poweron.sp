* Mitpix power-on: always-on reference and feedback gate line after the supply ramps

.param ileak=60p
.include $ROOT/benches/common.inc

* supply ramps in 10 us with PD and RST held high, as at power-on
.param supply_start=0
.param supply_ramp=10u
VTP tp_src 0 0.1
VPD pd_src 0 pwl(0 0 {supply_ramp} {vdd})
VRST rst_src 0 pwl(0 0 {supply_ramp} {vdd})

.control
set num_threads=1
save v(xdut.xbody.iaon) v(xdut.xbody.vg)
tran 100n 5m 0 2u
wrdata settle.data v(xdut.xbody.iaon) v(xdut.xbody.vg)
.endc
.end
