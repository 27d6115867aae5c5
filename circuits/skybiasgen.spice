* skybiasgen top

.subckt skybiasgen VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3
xblock VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 VG VG skybiasgen_open
.ends

* the block with the loop open between the OTA output and VG
* skybiasgen closes it; the loop testbench puts its probe in the break.
.subckt skybiasgen_open VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 OUT VG

xcore VA VB VSS sbg_core
xota VB VA OUT IBN VDD VSS sbg_ota
xmirror VG VA VB IBN VDD sbg_mirror
xstartup PD VG VA IBN VDD VSS sbg_startup
xout VG IOUT0 IOUT1 IOUT2 IOUT3 VDD sbg_outbank

* estimated wire loads between the blocks, ideal
cwvg VG VSS 40f
cwva VA VSS 15f
cwvb VB VSS 15f
cwibn IBN VSS 10f
cwpd PD VSS 5f
.ends
