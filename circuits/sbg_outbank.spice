* Output bank

.subckt sbg_outbank VG IOUT0 IOUT1 IOUT2 IOUT3 VDD

* four units at 15.1/16 of MA, which takes back the 5 % that the OTA's built-in offset adds to the branch
xmo0 IOUT0 VG VDD VDD sg13_lv_pmos w=15.1u l=2u ng=1
xmo1 IOUT1 VG VDD VDD sg13_lv_pmos w=15.1u l=2u ng=1
xmo2 IOUT2 VG VDD VDD sg13_lv_pmos w=15.1u l=2u ng=1
xmo3 IOUT3 VG VDD VDD sg13_lv_pmos w=15.1u l=2u ng=1

* end dummies, off
xmdl VDD VDD VDD VDD sg13_lv_pmos w=7.55u l=2u ng=1
xmdr VDD VDD VDD VDD sg13_lv_pmos w=7.55u l=2u ng=1
.ends
