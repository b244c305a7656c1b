* Mitpix counter load on HIT

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* HIT into a counter flip-flop, as in the pixel
xcount hit count_d 0 0 vdd vdd count_q sky130_fd_sc_hd__dfxtp_1
xcountinv count_q 0 0 vdd vdd count_d sky130_fd_sc_hd__inv_1
