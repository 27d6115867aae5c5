* Output bank, thick oxide

.subckt sbg_outbank_hv VG IOUT0 IOUT1 IOUT2 IOUT3 VDD

* four units equal to MA
xmo0 IOUT0 VG VDD VDD sg13_hv_pmos w=64u l=2u ng=8
xmo1 IOUT1 VG VDD VDD sg13_hv_pmos w=64u l=2u ng=8
xmo2 IOUT2 VG VDD VDD sg13_hv_pmos w=64u l=2u ng=8
xmo3 IOUT3 VG VDD VDD sg13_hv_pmos w=64u l=2u ng=8

* end dummies, off, one finger of a unit each
xmdl VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1
xmdr VDD VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1

* estimated wire load, ideal
cwvg VG VDD 20f
.ends
