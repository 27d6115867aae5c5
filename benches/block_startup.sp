sbg_startup power-down release and kick release

* both blocks' start-up cells; signoff puts the configuration's extracted cell in place of its copy
.include circuits/sbg_startup.spice
.include circuits/sbg_startup_hv.spice

vdd vdd 0 {vdd}

* PD falls at 1 us with a 20 ns edge
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)

* VA follows the tap, 10 % above it until 4 us and 10 % below it after
* A conducting npn holds VA below the tap, which is what lets the kick go.
vratio ratio 0 pwl(0 1.1 4u 1.1 4.01u 0.9)
bva va 0 v = v(xdut.tap) * v(ratio)

.if (block_hv == 0)
* VG load, 5 uA at VDD toward its awake level, and the mirror gate's capacitance
vgl vgl 0 {vdd - 0.55}
rgl vg vgl 110k
cgl vg vdd 2p

* OTA tail diode fed from the mirror
iibn vdd ibn 5u
xmibn ibn ibn 0 0 sg13_lv_nmos w=8u l=2u ng=1

xdut pd vg va ibn vdd 0 sbg_startup
.else
* VG held at the rest of a unit like MA at 10 uA, as the loop's OTA holds it, with VG's capacitance
* The hold is 1 mS clamped at 20 uA either way, so the kick moves VG by 9 mV, the power-down
* pull-up still takes VG to VDD, and the pre-pull's 45 uA takes VG down until det trips.
* A resistor to a fixed level let the pre-pull take VG so far down that the copy lifted
* the tap out of the comparator's input range.
xref vref vref vdd vdd sg13_hv_pmos w=64u l=2u ng=8
iref vref 0 10u
bgl vg 0 i = min(max((v(vg) - v(vref)) * 1m, -20u), 20u)
cgl vg vdd 4.6p

xdut pd vg va vdd 0 sbg_startup_hv
.endif

.csparam vsupply={vdd}
.csparam hv_block={block_hv}

.option method=gear reltol=1e-4
.save v(pd) v(vg) v(va) v(xdut.tap) v(xdut.kick_g) v(xdut.sense)

.control
* Start the variant from the operating point with PD high, which resets the pre-pull's
* latch. From zero (uic) the latch starts undefined, and one drawing stopped on a time
* step of 0.6 ps.
if hv_block = 1
  tran 0.5n 6u
else
  tran 0.5n 6u uic
end

* PD falling through VDD/2 to VG leaving VDD by 50 mV
let vhalf = vsupply / 2
meas tran t_pd when v(pd)=vhalf fall=1
let vrel = vsupply - 0.05
meas tran t_vg when v(vg)=vrel fall=1 from=1u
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
