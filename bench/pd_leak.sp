* Siemix supply current in power-down
.include bench/cells.sp
* en never rises. The bank code does not bear on leakage, since its pins only drive gates.
.param code=0 hgmode=1 rfamp=2m rfac=0 enstart=0 ten=1
.include bench/fixture.sp
.options reltol=1e-4 method=gear noopiter

.control
set wr_singlescale
set wr_vecnames
save v(en) i(vsupply)
foreach level 1 0
  alterparam hgmode=$level
  reset
  tran 3.1737568394e-11 1e-07 0 1.5868784197e-11
  linearize
  let idd = -i(vsupply)
  wrdata pd_{$level}.dat v(en) idd
end

* run time for the bench table
rusage totalcputime
.endc
.end
