* Mitpix channel

* The body brings the charge amplifier output, the summing node and the
* shaper outputs out as ports, so that a bench can hold or read them. The
* macro is the channel below, with the ports of the port table.
.subckt channel_body IN TP HIT VTHR VBL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD RST VDD VSS CSAOUT SUM SH1 SH2
* Keep the bias, comparator and trim DAC first and in this order. Mismatch is
* drawn instance by instance, so a block run of these three with the same
* seed, after the same devices ahead of the channel, then carries the
* channel's own draws (trim bench).
xbias VDD VSS PD ICSA ICAS ISH1 ISH2 ICMP IDAC IAON bias
xcomparator VDD VSS SH2 VTHR HIT TA TB ICMP PD RST comparator
xtrim VDD VSS IDAC TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TA TB trim_dac
xcore VDD VSS IN TP VBL PD RST ICSA ICAS IAON ISH1 SH1 CSAOUT SUM VG VLG VCG VNC core
xshaper2 VDD VSS SH1 SH2 ISH2 shaper2

* bias lines run the length of the channel
Cw_icsa ICSA VSS 10f
Cw_icas ICAS VSS 10f
Cw_iaon IAON VSS 10f
Cw_ish1 ISH1 VSS 8f
Cw_ish2 ISH2 VSS 8f
Cw_icmp ICMP VSS 8f
Cw_idac IDAC VSS 8f

* signal path between blocks
Cw_sh1 SH1 VSS 8f
Cw_sh2 SH2 VSS 8f
Cw_ta TA VSS 5f
Cw_tb TB VSS 5f
.ends channel_body

.subckt channel IN TP HIT VTHR VBL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD RST VDD VSS
xbody IN TP HIT VTHR VBL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD RST VDD VSS CSAOUT SUM SH1 SH2 channel_body
.ends channel
