* Core loop OTA

.subckt sbg_ota INP INN OUT IBN VDD VSS

* input pair: 80 um2 each keeps the offset sigma near 0.7 mV
* xm2 is 6 % wider on purpose. Its offset raises the branch current by 5 % and tilts it up
* with temperature, which cancels the output units' loss against MA as VA falls 120 mV
* from 0 to 85 C.
xm1 dp INP tail VSS sg13_lv_nmos w=10u l=8u ng=1
xm2 OUT INN tail VSS sg13_lv_nmos w=10.6u l=8u ng=1

* load at the branch mirror's current density (W/L 2 at 2.5 uA), so OUT rests at VG
xm3 dp dp VDD VDD sg13_lv_pmos w=8u l=4u ng=1
xm4 OUT dp VDD VDD sg13_lv_pmos w=8u l=4u ng=1

* tail, 5 uA mirrored 1:1 from MC through the IBN diode
xm5 IBN IBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1
xm6 tail IBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1

* end dummies, off
xm7 VDD VDD VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xm8 VDD VDD VDD VDD sg13_lv_pmos w=4u l=4u ng=1
xm9 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xm10 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
.ends
