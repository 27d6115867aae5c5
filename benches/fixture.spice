* Testbench fixture

* next-stage input, diode-connected, with its route
.subckt tb_load OUT
xmload OUT OUT 0 0 sg13_lv_nmos w=2u l=1u ng=1
croute OUT 0 200f
.ends

* PD driver on the control supply, through its wiring
.subckt tb_pd_driver IN PD VCTL
xbuf drive IN VCTL 0 sg13g2_buf_1
rwire drive PD 1k
cwire PD 0 20f
.ends
