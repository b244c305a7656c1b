* Mitpix core: charge amplifier and first shaper stage

* Every net that a bench reads inside the core is a port, so that the
* extracted core, which is flat, keeps it.
.subckt core VDD VSS IN TP VBL PD RST ICSA ICAS IAON ISH1 SH1 CSAOUT SUM VG VLG VCG VNC
xcsa VDD VSS IN TP CSAOUT SUM VBL PD RST ICSA ICAS IAON SH1 VG VLG VCG VNC csa
xshaper1 VDD VSS SUM VBL SH1 ISH1 shaper1
.ends core
