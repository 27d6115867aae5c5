* skybiasgen_hv top

.subckt skybiasgen_hv VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3
xblock VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 VG VG skybiasgen_hv_open
.ends

* the block with the loop open between the OTA output and VG
* skybiasgen_hv closes it; the loop testbench puts its probe in the break.
.subckt skybiasgen_hv_open VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 OUT VG

xcore VA VB VSS sbg_core
xota VB VA OUT TAIL VDD VSS sbg_ota_hv
xmirror VG VA VB TAIL VDD sbg_mirror_hv
xstartup PD VG VA VDD VSS sbg_startup_hv
xout VG IOUT0 IOUT1 IOUT2 IOUT3 VDD sbg_outbank_hv

* estimated wire loads between the blocks, ideal
cwvg VG VSS 40f
cwva VA VSS 15f
cwvb VB VSS 15f
cwtail TAIL VSS 10f
cwpd PD VSS 5f
.ends
