* Mitpix core: charge amplifier and first shaper stage

.subckt core VDD VSS IN TP VBL PD RST ICSA ICAS IAON ISH1 SH1 CSAOUT SUM
xcsa VDD VSS IN TP CSAOUT SUM VBL PD RST ICSA ICAS IAON csa
xshaper1 VDD VSS SUM VBL SH1 ISH1 shaper1
.ends core
