skybiasgen kick release point against the final branch current

.include benches/fixture.spice
.include devices.spice

* supplies
vdd vdd 0 {vdd}
vctl vctl 0 {vdd_ctl}

* whole block with its driver and loads, woken at 1 us, for the final branch current
vin in 0 pwl(0 {vdd_ctl} 1u {vdd_ctl} 1.02u 0)
xdut in vctl vdd pd iout0 iout1 iout2 iout3 iout0 iout1 iout2 iout3 tb_block

* start-up cell on its own core, with VG ramped slowly through the release
vpd_start pd_start 0 0
vg vg 0 pwl(0 {vdd} 1u {vdd})
xrig vg va va_core pd_start vdd tb_release_rig
vpa va va_core 0

.option method=gear reltol=1e-4
.csparam vsupply={vdd}
.csparam vcontrol={vdd_ctl}

.control
* The fixture gives the three-sigma shifts, devices.spice every finger of each shifted device.
save i(vpa) v(xrig.xstart.kick_g) v(xdut.xtop.vg) $ma_ids
let low = 1000
let high = 0
let trip = vector(3)
let final = vector(3)
let vg_final = 0

foreach temp_c 0 85
  option temp = $temp_c

  * final branch current of the whole block, nominal, OTA shifted, MB shifted
  alter @vg[pwl] = [ 0 $&vsupply 1u $&vsupply ]
  alter @vin[pwl] = [ 0 $&vcontrol 1u $&vcontrol 1.02u 0 ]
  let run = 0
  while run < 3
    let shift_a = (run = 1) * shift_ota
    let shift_b = (run = 2) * shift_mb
    foreach device $ota_vto
      alter $device = $&shift_a
    end
    foreach device $mb_vto
      alter $device = $&shift_b
    end
    tran 2n 5u uic
    let ma_current = $ma_sum
    meas tran ifinal avg ma_current from=4u to=5u
    meas tran vgfinal avg v(xdut.xtop.vg) from=4u to=5u
    let const.final[const.run] = ifinal
    if run = 0
      let const.vg_final = vgfinal
    end
    setplot const
    let run = run + 1
  end
  foreach device $ota_vto $mb_vto
    alter $device = 0
  end

  * branch current where the kick lets go, nominal, copy shifted, comparator shifted
  * The ramp runs from 120 mV above the final VG to 20 mV below it in 40 us, slowly
  * enough that the comparator's delay moves the release by less than 0.5 %.
  let vg_start = vg_final + 0.12
  let vg_stop = vg_final - 0.02
  alter @vin[pwl] = [ 0 $&vcontrol 1u $&vcontrol ]
  alter @vg[pwl] = [ 0 $&vg_start 2u $&vg_start 42u $&vg_stop ]
  let run = 0
  while run < 3
    let shift_a = (run = 1) * shift_copy
    let shift_b = (run = 2) * shift_comparator
    foreach device $copy_vto
      alter $device = $&shift_a
    end
    foreach device $comparator_vto
      alter $device = $&shift_b
    end
    * Look for the release only on the ramp. From zero (uic) the kick gate can dip through
    * kick_level in the first picoseconds, which the variant's extracted cell did at 0 C at tt.
    tran 10n 42u uic
    meas tran itrip find i(vpa) when v(xrig.xstart.kick_g)=$&kick_level fall=1 from=2u
    let const.trip[const.run] = itrip
    setplot const
    let run = run + 1
  end
  foreach device $copy_vto $comparator_vto
    alter $device = 0
  end

  * worst release point, the linear sum of the shifts
  let dcopy = abs(trip[1] - trip[0])
  let dcomp = abs(trip[2] - trip[0])
  let dfinal = abs(final[1] - final[0]) + abs(final[2] - final[0])
  let nominal = trip[0] / final[0] * 100
  let early = (trip[0] - dcopy - dcomp) / (final[0] + dfinal) * 100
  let late = (trip[0] + dcopy + dcomp) / (final[0] - dfinal) * 100
  echo "release at $temp_c C: nominal $&nominal %, three-sigma $&early to $&late %"
  if early lt low
    let low = early
  end
  if late gt high
    let high = late
  end
end

let low_pct = low
let high_pct = high
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
.endc

.end
