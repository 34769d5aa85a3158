* Siemix bias block mirror currents in both modes
.param hgmode=1
.options reltol=1e-4 method=gear noopiter

* SUPPLY, REFERENCE AND CONTROL LEVELS
vsupply vdd 0 {vdd}
vground vss 0 0
iref 0 iref 4u
vhg hg 0 {hgmode*vdd}
vhgb hgb 0 {(1-hgmode)*vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* BLOCK AS THE CHAIN LOADS IT
* vcas carries the balun's decoupling. The other lines only drive gates.
cvcas vcas vss 1.9p
xdut iref vb1 vcas vrf vtail hg hgb pd pdb vdd vss siemix_bias

* BLOCK WITH ITS OUTPUTS HELD AT VSS, ONE COPY IN EACH MODE
* Holding the outputs cuts off the diodes and replicas, so each source reads the current
* of its own mirror line, and the rest of the supply current is the pgate branch. The
* low-power copy gives the low-power devices, and the difference of the copies gives
* each high-gain device.
vhigh high 0 {vdd}
vsupply_hg vdd_hg 0 {vdd}
iref_hg 0 iref_hg 4u
vhold_vb1_hg vb1_hg 0 0
vhold_vcas_hg vcas_hg 0 0
vhold_vrf_hg vrf_hg 0 0
vhold_vtail_hg vtail_hg 0 0
xheld_hg iref_hg vb1_hg vcas_hg vrf_hg vtail_hg high vss vss high vdd_hg vss siemix_bias
vsupply_lp vdd_lp 0 {vdd}
iref_lp 0 iref_lp 4u
vhold_vb1_lp vb1_lp 0 0
vhold_vcas_lp vcas_lp 0 0
vhold_vrf_lp vrf_lp 0 0
vhold_vtail_lp vtail_lp 0 0
xheld_lp iref_lp vb1_lp vcas_lp vrf_lp vtail_lp vss high vss high vdd_lp vss siemix_bias

* Design currents in uA, from the schematic: pgate 8, and for vb1, vcas, vrf and vtail
* 41.7, 8.3, 40 and 25 in low power, with 58.3, 11.7, 22.5 and 25 added in high gain.
.control
foreach level 1 0
  alterparam hgmode=$level
  reset
  op
  if $level = 1
    set mode = hg
  else
    set mode = lp
  end

  * SUPPLY CURRENT AGAINST THE DESIGN SUM
  let idd_{$mode}_ua = -i(vsupply) * 1e6
  let idd_{$mode}_ratio = idd_{$mode}_ua / (123 + 117.5 * $level)
  print idd_{$mode}_ua idd_{$mode}_ratio

  * BIAS LINES
  let vb1_{$mode}_v = v(vb1)
  let vcas_{$mode}_v = v(vcas)
  let vrf_{$mode}_v = v(vrf)
  let vtail_{$mode}_v = v(vtail)
  print vb1_{$mode}_v vcas_{$mode}_v vrf_{$mode}_v vtail_{$mode}_v
end

* MIRROR DEVICES AGAINST THEIR DESIGN CURRENTS
let lines = i(vhold_vb1_lp) + i(vhold_vcas_lp) + i(vhold_vrf_lp) + i(vhold_vtail_lp)
let pgate_ratio = (-i(vsupply_lp) - lines) * 1e6 / 8
let b1_lp_ratio = i(vhold_vb1_lp) * 1e6 / 41.7
let b1_hg_ratio = (i(vhold_vb1_hg) - i(vhold_vb1_lp)) * 1e6 / 58.3
let cas_lp_ratio = i(vhold_vcas_lp) * 1e6 / 8.3
let cas_hg_ratio = (i(vhold_vcas_hg) - i(vhold_vcas_lp)) * 1e6 / 11.7
let rf_lp_ratio = i(vhold_vrf_lp) * 1e6 / 40
let rf_hg_ratio = (i(vhold_vrf_hg) - i(vhold_vrf_lp)) * 1e6 / 22.5
let tail_lp_ratio = i(vhold_vtail_lp) * 1e6 / 25
let tail_hg_ratio = (i(vhold_vtail_hg) - i(vhold_vtail_lp)) * 1e6 / 25
print pgate_ratio b1_lp_ratio b1_hg_ratio cas_lp_ratio cas_hg_ratio
print rf_lp_ratio rf_hg_ratio tail_lp_ratio tail_hg_ratio
let ratios = vector(9)
let ratios[0] = pgate_ratio
let ratios[1] = b1_lp_ratio
let ratios[2] = b1_hg_ratio
let ratios[3] = cas_lp_ratio
let ratios[4] = cas_hg_ratio
let ratios[5] = rf_lp_ratio
let ratios[6] = rf_hg_ratio
let ratios[7] = tail_lp_ratio
let ratios[8] = tail_hg_ratio
let branch_min = vecmin(ratios)
let branch_max = vecmax(ratios)
print branch_min branch_max

* run time for the bench table
rusage totalcputime
.endc
.end
