sbg_startup power-down release and kick release

vdd vdd 0 {vdd}

* PD falls at 1 us with a 20 ns edge
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)

* VA follows the tap, 10 % above it until 4 us and 10 % below it after
* A conducting npn holds VA below the tap, which is what lets the kick go.
vratio ratio 0 pwl(0 1.1 4u 1.1 4.01u 0.9)
bva va 0 v = v(xdut.tap) * v(ratio)

* VG load, 5 uA at VDD toward its awake level, and the mirror gate's capacitance
vgl vgl 0 {vdd - 0.55}
rgl vg vgl 110k
cgl vg vdd 2p

* OTA tail diode fed from the mirror
iibn vdd ibn 5u
xmibn ibn ibn 0 0 sg13_lv_nmos w=8u l=2u ng=1

xdut pd vg va ibn vdd 0 sbg_startup

.csparam vsupply={vdd}

.option method=gear reltol=1e-4
.save v(pd) v(vg) v(va) v(xdut.tap) v(xdut.kick_g) v(xdut.sense)

.control
tran 0.5n 6u uic

* PD falling through VDD/2 to VG leaving VDD by 50 mV
let vhalf = vsupply / 2
meas tran t_pd when v(pd)=vhalf fall=1
let vrel = vsupply - 0.05
meas tran t_vg when v(vg)=vrel fall=1
let pd_release_ns = (t_vg - t_pd) * 1e9
echo "pd_release_ns = $&pd_release_ns"

* VA falling through the tap to kick_g falling through VDD/2
meas tran t_trip when v(va)=v(xdut.tap) fall=1 from=3.9u
meas tran t_kick when v(xdut.kick_g)=vhalf fall=1 from=3.9u
let kick_release_ns = (t_kick - t_trip) * 1e9
echo "kick_release_ns = $&kick_release_ns"

meas tran tap_v find v(xdut.tap) at=3.9u
meas tran vg_v find v(vg) at=3.9u
meas tran kick_v find v(xdut.kick_g) at=3.9u
.endc

.end
