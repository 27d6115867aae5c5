* Branch mirror

.subckt sbg_mirror VG VA VB IBN VDD

* unit PMOS: W/L 8 gives gm/Id near 10 at 10 uA, VSG about 0.52 V, 32 um2 for 0.4 % sigma
xma VA VG VDD VDD sg13_lv_pmos w=16u l=2u ng=1
xmb VB VG VDD VDD sg13_lv_pmos w=16u l=2u ng=1

* half unit, 5 uA into the OTA tail diode
xmc IBN VG VDD VDD sg13_lv_pmos w=8u l=2u ng=1

* loop compensation, 1 pF on VG
* It damps the ring after the kick lets go, which otherwise falls back below the release point.
xcc VG VDD cap_cmim w=25.8u l=25.8u

* end dummies, off
xmdl VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
xmdr VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
.ends
