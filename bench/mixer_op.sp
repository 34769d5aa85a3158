* Siemix mixer headroom at the operating point
.include bench/cells.sp
.param code=9 hgmode=1 rfamp=0 rfac=0 enstart=1 ten=0
.include bench/fixture.sp
.options reltol=1e-4 method=gear

.control
* The LO sits at its common mode, so the quad is at balance.
foreach level 1 0
  set mode = lp
  if $level = 1
    set mode = hg
  end
  alterparam hgmode=$level
  reset
  op
  let worst = 1e3
  foreach device xm_rfp xm_rfn xm_tail xm_sw1 xm_sw2 xm_sw3 xm_sw4 xm_bleed_rf xm_bleed_tail
    let vds = abs(@n.xdut.xmixer.{$device}.nsg13_lv_nmos[vds])
    let vdsat = abs(@n.xdut.xmixer.{$device}.nsg13_lv_nmos[vdss])
    let margin = 1e3 * (vds - vdsat)
    echo "$mode $device vds $&vds vdsat $&vdsat margin $&margin mV"
    if margin < worst
      let worst = margin
    end
  end
  foreach device xm_bleed_ref xm_bleedp xm_bleedn
    let vds = abs(@n.xdut.xmixer.{$device}.nsg13_lv_pmos[vds])
    let vdsat = abs(@n.xdut.xmixer.{$device}.nsg13_lv_pmos[vdss])
    let margin = 1e3 * (vds - vdsat)
    echo "$mode $device vds $&vds vdsat $&vdsat margin $&margin mV"
    if margin < worst
      let worst = margin
    end
  end
  let cm = (v(ifp) + v(ifn)) / 2
  let switch_vds = v(ifp) - v(xdut.xmixer.drainp)
  echo "margin_min_{$mode}_mv = $&worst"
  echo "if_cm_{$mode}_v = $&cm"
  echo "switch_vds_{$mode}_v = $&switch_vds"
end

* run time for the bench table
rusage totalcputime
.endc
.end
