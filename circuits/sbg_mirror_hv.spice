* Branch mirror, thick oxide

.subckt sbg_mirror_hv VG VA VB TAIL VDD

* unit PMOS: W/L 32 in eight fingers gives gm/Id 10 to 11.7 at 10 uA (VSG 0.66 to 0.85 V)
* 128 um2 keeps the threshold sigma near 0.4 mV with the thick oxide's 4.5 mV um
xma VA VG VDD VDD sg13_hv_pmos w=64u l=2u ng=8
xmb VB VG VDD VDD sg13_hv_pmos w=64u l=2u ng=8

* half unit, 5 uA into the OTA's tail
* VG at VDD in power-down turns the OTA off with the branches.
xmc TAIL VG VDD VDD sg13_hv_pmos w=32u l=2u ng=4

* loop compensation, 1 pF on VG, the dominant pole
xcc VG VDD cap_cmim w=25.8u l=25.8u

* end dummies, off
xmdl VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xmdr VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1
.ends
