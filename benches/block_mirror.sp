sbg_mirror gate slew under the OTA's full output current

* both blocks' mirrors; signoff puts the configuration's extracted cell in place of its copy
.include circuits/sbg_mirror.spice
.include circuits/sbg_mirror_hv.spice

* levels of the block under test
* VG rests 0.55 V below VDD in the 1.2 V block and 0.8 V in the variant. The 1.2 V OTA can
* sink its 5 uA tail from VG; the variant's sinks 8 uA, its whole tail on one side through
* its 1.6 mirror.
.param vg_drop = {ternary_fcn(block_hv, 0.8, 0.55)}
.param pull = {ternary_fcn(block_hv, 8u, 5u)}

* supply, drains held at the core's operating point
vdd vdd 0 {vdd}
va va 0 0.64
vb vb 0 0.64

* VG held at its operating point until 20 ns, then pulled down
vhold hold 0 {vdd - vg_drop}
vopen open 0 pwl(0 1 20n 1 20.01n 0)
shold vg hold open 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
ipull vg 0 pwl(0 0 20n 0 20.01n {pull})

* MC into the OTA's tail diode, or at the variant's tail level
.if (block_hv == 0)
xload ibn ibn 0 0 sg13_lv_nmos w=8u l=2u ng=1
xdut vg va vb ibn vdd sbg_mirror
.else
vtail ibn 0 {vdd - 1.2}
xdut vg va vb ibn vdd sbg_mirror_hv
.endif

.option method=gear reltol=1e-4
.save v(vg) v(hold) v(ibn)

.control
tran 0.1n 1u

* time from the release for VG to fall by 100 mV
let start = v(hold)[0]
let target = start - 0.1
echo "mirror slew: VG released from $&start V"
meas tran t_fall when v(vg)=$&target fall=1
let t_ns = (t_fall - 20n) * 1e9
echo "t_ns = $&t_ns"
.endc

.end
