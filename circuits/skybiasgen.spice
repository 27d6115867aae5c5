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

* estimated wire loads between the blocks, ideal, until the top is drawn
* Each is its route's length in the floorplan of doc/datasheet.md at 0.11 fF/um, which is
* Metal2 0.3 um wide by the kit's extraction coefficients with half again for vias.
cwvg VG VSS 17f
cwva VA VSS 17f
cwvb VB VSS 8f
cwibn IBN VSS 12f
cwpd PD VSS 3f
.ends
