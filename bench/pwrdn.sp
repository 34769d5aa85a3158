* Siemix power-down block, bias clamps and mixer supply header
.options reltol=1e-4 method=gear noopiter

xdut en mode pd pdb hg hgb vb1 vcas vrf vtail vmix vdd vss siemix_pwrdn

* SUPPLY AND PINS
* en starts to fall at 20 ns. The chain must be powered down well inside a microsecond,
* so every clamped node is read 0.1 us later and counts as down within 20 mV of vss.
vsupply vdd 0 {vdd}
vground vss 0 0
ven en_drive 0 pwl(0 {vdd} 20n {vdd} 21n 0)
ren en_drive en 1k
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k

* BIAS NODE LOADS
* Taken from the node admittance of the schematic chain at tt in high gain, at 100 MHz for
* the node itself and at 1 MHz for what hangs behind a bias resistor. vb1 carries the M1
* replica and the mirror drains, and reaches CB and the M1 gate through the 5 kohm bias
* resistor. vcas carries the 1.9 pF cmim and the cascode replica gates. vrf carries its
* diodes and the bleed copy, and reaches the RF pair gates and input caps through two
* 5.6 kohm bias resistors. vtail carries the tail (256/0.26 um) and its two copies.
cvb1 vb1 vss 70f
rlgin vb1 lgin 5k
clgin lgin vss 6.2p
cvcas vcas vss 2.05p
cvrf vrf vss 0.2p
rrfgate vrf rfgate 2.8k
crfgate rfgate vss 2.45p
cvtail vtail vss 0.65p
.ic v(vb1)=0.6 v(lgin)=0.6 v(vcas)=0.96 v(vrf)=0.7 v(rfgate)=0.7 v(vtail)=0.45

* MIXER LOAD
* 0.88 mA, the high-gain mixer current, fading out over the last 0.1 V so that the rail
* can fall to vss once the header opens.
bmixer vmix vss i = 0.88m * tanh(max(v(vmix), 0) / 0.1)

.control
save v(vb1) v(vcas) v(vrf) v(vtail) v(vmix) v(vdd)
tran 0.1n 125n 0 50p
linearize

* FIGURES
* Samples lie 0.1 ns apart: the drop at 19 ns with en high, the rest at 120 ns.
let on = 190
let off = 1200
let header_drop_mv = (v(vdd)[on] - v(vmix)[on]) * 1000
let vb1_off_mv = v(vb1)[off] * 1000
let vcas_off_mv = v(vcas)[off] * 1000
let vrf_off_mv = v(vrf)[off] * 1000
let vtail_off_mv = v(vtail)[off] * 1000
let vmix_off_mv = v(vmix)[off] * 1000
print header_drop_mv vb1_off_mv vcas_off_mv vrf_off_mv vtail_off_mv vmix_off_mv

* run time for the bench table
rusage totalcputime
.endc
.end
